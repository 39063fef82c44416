"""Refusals of malformed arguments: each names its parameter and value before any cell exists."""

import pytest

from aucor import (Cell, cascode_stack, mirror_array, mos, nwell_ring, pair_common_centroid,
                   pair_interdigitated, ptap_ring, quad_common_centroid)
from aucor import inputs

NAN, INF = float("nan"), float("inf")

# (what, call, parameter, value as the message shows it)
REFUSALS = [
    # the calls that wrote a broken cell or failed without naming the parameter
    ("source on drain A", lambda: pair_interdigitated("nfet", 1, 1, 8, source="DA"), "source", "'DA'"),
    ("body on drain B", lambda: pair_interdigitated("nfet", 1, 1, 8, source="S", body="DB"), "body", "'DB'"),
    ("source on gate A", lambda: pair_interdigitated("nfet", 1, 1, 8, source="GA"), "source", "'GA'"),
    ("empty source", lambda: pair_interdigitated("nfet", 1, 1, 8, source=""), "source", "''"),
    ("source with a space", lambda: pair_interdigitated("nfet", 1, 1, 8, source="a b"), "source", "'a b'"),
    ("inverted ring box", lambda: nwell_ring((0, 0, -1, 1), 0.29, "VDD"), "inner", "(0, 0, -1, 1)"),
    ("bool width", lambda: mos("nfet", True, 0.5), "w", "True"),
    ("string width", lambda: mos("nfet", "2", 0.5), "w", "'2'"),
    ("NaN width", lambda: mos("nfet", NAN, 0.5), "w", "nan"),
    ("infinite width", lambda: mos("nfet", INF, 0.5), "w", "inf"),

    # more of the same kinds, on every primitive
    ("source on drain A in another case", lambda: pair_interdigitated("nfet", 1, 1, 8, source="da"),
     "source", "'da'"),
    ("body and source differing only in case",
     lambda: pair_interdigitated("nfet", 1, 1, 8, source="S", body="s"), "body", "'s'"),
    ("source starting with a digit", lambda: pair_interdigitated("pfet", 1, 1, 8, source="1S"),
     "source", "'1S'"),
    ("source as a bus bit", lambda: pair_interdigitated("pfet", 1, 1, 8, source="S[0]"),
     "source", "'S[0]'"),
    ("source not a string", lambda: pair_interdigitated("pfet", 1, 1, 8, source=5), "source", "5"),
    ("common-centroid source on gate B", lambda: pair_common_centroid("nfet", 1, 1, 8, source="GB"),
     "source", "'GB'"),
    ("common-centroid body on drain A",
     lambda: pair_common_centroid("pfet", 1, 1, 8, source="S", body="DA"), "body", "'DA'"),
    ("common-centroid NaN length", lambda: pair_common_centroid("nfet", 1, NAN, 8), "l", "nan"),
    ("mirror source on its gate", lambda: mirror_array("nfet", 2, 1, [1, 4], source="G"), "source", "'G'"),
    ("mirror body on an output", lambda: mirror_array("pfet", 2, 1, [1, 4], body="D1"), "body", "'D1'"),
    ("mirror source on the reference drain",
     lambda: mirror_array("nfet", 2, 1, [1, 4], diode=False, source="D0"), "source", "'D0'"),
    ("mirror ratio step of True", lambda: mirror_array("nfet", 2, 1, [1, True]), "ratio[1]", "True"),
    ("mirror ratio step of 2.0", lambda: mirror_array("nfet", 2, 1, [1, 2.0]), "ratio[1]", "2.0"),
    ("mirror units of True", lambda: mirror_array("nfet", 2, 1, [1, 4], units=True), "units", "True"),
    ("mirror diode as a string", lambda: mirror_array("nfet", 2, 1, [1, 4], diode="no"), "diode", "'no'"),
    ("mirror infinite width", lambda: mirror_array("nfet", INF, 1, [1, 4]), "w", "inf"),
    ("quad string length", lambda: quad_common_centroid(1, "1", 8), "l", "'1'"),
    ("quad fingers of True", lambda: quad_common_centroid(1, 1, True), "fingers", "True"),
    ("stack level of infinity", lambda: cascode_stack("nfet", 2, [1, INF]), "lengths[1]", "inf"),
    ("stack level as a string", lambda: cascode_stack("nfet", 2, ["1", 1]), "lengths[0]", "'1'"),
    ("stack fingers of 2.0", lambda: cascode_stack("pfet", 2, [1, 1], 2.0), "fingers", "2.0"),
    ("device fingers of True", lambda: mos("pfet", 2, 0.5, True), "fingers", "True"),
    ("pair without a ring on its own body",
     lambda: pair_interdigitated("nfet", 1, 1, 8, body="B", ring=False), "ring", "False"),
    ("pair fingers that fill no repeat", lambda: pair_interdigitated("nfet", 1, 1, 6), "fingers", "6"),
    ("pair pattern of one side", lambda: pair_interdigitated("nfet", 1, 1, 8, pattern="AA"),
     "pattern", "'AA'"),
    ("ring narrower than a tap", lambda: ptap_ring((0, 0, 5, 5), width=0.285), "width", "0.285"),
    ("device ring as a number", lambda: mos("pfet", 2, 0.5, 1, ring=1), "ring", "1"),
    ("device type not a string", lambda: mos(["nfet"], 2, 0.5), "type", "['nfet']"),
    ("ring box inverted in y", lambda: ptap_ring((0, 0, 1, -1)), "inner", "(0, 0, 1, -1)"),
    ("ring box of three sides", lambda: ptap_ring((0, 0, 1)), "inner", "(0, 0, 1)"),
    ("ring box side of NaN", lambda: ptap_ring((0, 0, NAN, 1)), "inner[2]", "nan"),
    ("ring width as a string", lambda: nwell_ring((0, 0, 5, 5), width="0.29"), "width", "'0.29'"),
    ("ring on an empty net", lambda: ptap_ring((0, 0, 5, 5), net=""), "net", "''"),
    ("ring on a net with a dot", lambda: nwell_ring((0, 0, 5, 5), net="VDD.1"), "net", "'VDD.1'"),
    ("ring around something not a cell", lambda: ptap_ring((0, 0, 5, 5), around="M1"), "around", "'M1'"),
    ("cell name with a space", lambda: mos("nfet", 2, 0.5, name="my fet"), "name", "'my fet'"),
]


@pytest.fixture
def no_cell(monkeypatch):
    """Fail any call that creates a cell, so a refusal is seen to come first. A cell's own
    name is checked first thing in its constructor, before its layout exists."""
    def refuse(self, name, *args, **kwargs):
        inputs.cell_name("name", name)
        raise AssertionError("a cell was created before the refusal")
    monkeypatch.setattr(Cell, "__init__", refuse)


@pytest.mark.parametrize("what, build, param, shown", REFUSALS, ids=[r[0] for r in REFUSALS])
def test_refusal_names_parameter_and_value(what, build, param, shown, no_cell):
    with pytest.raises(ValueError) as raised:
        build()
    assert str(raised.value).startswith(f"{param} = {shown}"), str(raised.value)


# names just inside the rules, and nets that a primitive means to be one
ACCEPTED = [
    ("source S_1 and body VDD", lambda: pair_interdigitated("pfet", 1, 1, 8, source="S_1", body="VDD")),
    ("body equal to source", lambda: pair_interdigitated("nfet", 1, 1, 8, source="VSS", body="VSS")),
    ("common-centroid source S_1", lambda: pair_common_centroid("nfet", 1, 1, 8, source="S_1")),
    ("mirror on VDD", lambda: mirror_array("pfet", 2, 1, [1, 1], units=2, source="VDD")),
    ("mirror body not its source", lambda: mirror_array("nfet", 2, 1, [1, 1], units=2, source="S_1",
                                                        body="VSS")),
    ("ring on VDD", lambda: nwell_ring((0, 0, 5, 4), net="VDD")),
    ("ring box of one grid step", lambda: ptap_ring((0, 0, 0.005, 0.005), net="S_1")),
    ("integral float width", lambda: mos("nfet", 2.0, 0.5)),
]


@pytest.mark.parametrize("what, build", ACCEPTED, ids=[a[0] for a in ACCEPTED])
def test_accepted(what, build, tmp_path):
    build().write(str(tmp_path))


def test_checks_refuse_just_past_each_edge():
    assert inputs.net("net", "A") == "A"
    assert inputs.count("fingers", 1) == 1
    assert inputs.length("w", 0.005) == 1
    assert inputs.box("inner", (0, 0, 0.005, 0.005)).width() == 1
    for call in (lambda: inputs.net("net", "_A"), lambda: inputs.count("fingers", 0),
                 lambda: inputs.length("w", 0.0051), lambda: inputs.box("inner", (0, 0, 0, 0.005)),
                 lambda: inputs.box("inner", (0, 0, 0.005, 0)), lambda: inputs.real("w", -INF)):
        with pytest.raises(ValueError):
            call()


def test_collision_is_found_in_either_order():
    for named in ({"source": "X", "body": "Y"}, {"body": "Y", "source": "X"}):
        inputs.ports(["A"], named, same=[("source", "body")])
    for named, blamed in (({"source": "A", "body": "B"}, "source"), ({"source": "B", "body": "A"}, "body")):
        with pytest.raises(ValueError, match=f"^{blamed} = 'A' collides with the port A"):
            inputs.ports(["A"], named, same=[("source", "body")])
    for named, blamed in (({"first": "N", "second": "N"}, "second"),
                          ({"second": "N", "first": "N"}, "first")):
        with pytest.raises(ValueError, match=f"^{blamed} = 'N' collides with"):
            inputs.ports([], named)
