import collections
import os
import re

import klayout.db as db
import pytest

from aucor import (cascode_stack, mirror_array, mos, nwell_ring, pair_common_centroid,
                   pair_interdigitated, ptap_ring, quad_common_centroid, tech)
from cells.library import CELLS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INSTANCE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


def instances(text):
    """(name, drain, gate, source, body, model, w, l) of every X line of a subcircuit."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            match = INSTANCE.match(line)
            assert match, f"unparsed line: {line}"
            name, *nets, model, w, l = match.groups()
            found.append((name, *nets, model, float(w), float(l)))
    return found


def ports(text):
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError("no .subckt line")


@pytest.fixture(scope="module", params=sorted(CELLS))
def cell(request):
    return CELLS[request.param]()


# device list against the subcircuit

def test_devices_match_subcircuit(cell):
    lines = instances(cell.subcircuit())
    expected = collections.Counter()
    for device in cell.devices:
        if device.shorted:
            continue
        key = (device.drain, device.gate, device.source, device.body, tech.DEVICES[device.type],
               device.w * tech.DBU, device.l * tech.DBU)
        expected[key] += device.fingers
    written = collections.Counter(
        (d, g, s, b, model, round(w, 3), round(l, 3)) for _, d, g, s, b, model, w, l in lines)
    expected = collections.Counter({(*k[:5], round(k[5], 3), round(k[6], 3)): n for k, n in expected.items()})
    assert written == expected


def test_hand_schematic_matches_generated(cell):
    with open(os.path.join(ROOT, "cells", f"{cell.name}.spice")) as handle:
        hand = handle.read()
    generated = cell.subcircuit()
    assert ports(hand) == ports(generated) == cell.ports
    strip = lambda text: collections.Counter(line[1:] for line in instances(text))
    assert strip(hand) == strip(generated)


def test_finger_positions_are_gates_over_diffusion(cell):
    gates = cell.region(tech.POLY) & cell.region(tech.DIFF)
    for device in cell.devices:
        assert len(device.finger_x) == len(device.finger_y) == device.fingers
        for x, y in zip(device.finger_x, device.finger_y):
            probe = db.Region(db.Box(x - 1, y - device.w // 2, x + 1, y + device.w - device.w // 2))
            channel = gates & probe
            assert not channel.is_empty(), f"{device.name} finger at {x} has no gate"
            assert channel.bbox().height() == device.w


# pins and grid

def test_every_port_is_labelled_on_metal(cell):
    labels = {}
    for layer in (tech.MET1, tech.MET2):
        index = cell.layout.find_layer(*tech.LABEL_OF[layer])
        if index is None:
            continue
        metal = cell.region(layer)
        for shape in cell.top.shapes(index).each():
            point = shape.text.trans.disp
            touching = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            assert not touching.is_empty(), f"label {shape.text.string} is off its metal"
            labels[shape.text.string] = layer
    assert set(cell.ports) <= set(labels)


def test_written_gds_is_on_the_grid(cell, tmp_path):
    cell.write(str(tmp_path))
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell.name}.gds"))
    assert layout.dbu == pytest.approx(tech.DBU)
    assert [top.name for top in layout.top_cells()] == [cell.name]
    assert sorted(os.listdir(tmp_path)) == [f"{cell.name}.gds", f"{cell.name}.spice"]


def test_thick_oxide_covers_every_device(cell):
    hvi = cell.region(tech.HVI)
    assert (cell.region(tech.DIFF) - hvi).is_empty()
    assert (cell.region(tech.POLY) - hvi).is_empty()


def test_off_grid_length_is_refused():
    assert tech.um(0.505) == 101
    with pytest.raises(ValueError, match="grid"):
        tech.um(0.5025)


# primitives

def test_mos_device_list():
    cell = mos("pfet", 2, 0.5, 4)
    [device] = cell.devices
    assert (device.type, device.w, device.l, device.fingers) == ("pfet", 400, 100, 4)
    assert device.model == "sky130_fd_pr__pfet_g5v0d10v5"
    assert device.finger_x == sorted(device.finger_x)
    assert len(set(device.finger_x)) == 4
    assert cell.ports == ["D", "G", "S", "B"]


def test_pair_dummies_sit_on_the_body_net():
    cell = pair_interdigitated("pfet", 1, 1, 8, source="S")
    dummies = [device for device in cell.devices if device.dummy]
    assert len(dummies) == 2
    for dummy in dummies:
        assert dummy.shorted and dummy.body == "S"
    left = min(dummies, key=lambda device: device.finger_x[0])
    every = sorted(x for device in cell.devices for x in device.finger_x)
    assert left.finger_x[0] == every[0]
    assert max(d.finger_x[0] for d in dummies) == every[-1]


def test_pair_sides_are_matched():
    cell = pair_interdigitated("nfet", 1, 1, 8)
    a, b = (next(d for d in cell.devices if d.name == n) for n in "AB")
    assert (a.w, a.l, a.fingers) == (b.w, b.l, b.fingers) == (200, 200, 8)
    centre = lambda device: sum(device.finger_x) / device.fingers
    assert centre(a) == centre(b)


def test_pair_with_other_body_keeps_its_dummies():
    cell = pair_interdigitated("pfet", 1, 1, 8, source="S", body="VDD")
    assert cell.ports == ["DA", "DB", "GA", "GB", "S", "VDD"]
    assert sum(line[0].startswith("DUMMY") for line in instances(cell.subcircuit())) == 2


@pytest.mark.parametrize("ring, kind", [(ptap_ring, "ptap"), (nwell_ring, "nwell")])
def test_ring_is_closed(ring, kind):
    cell = ring((0, 0, 5, 4), net="GUARD")
    for layer in (tech.TAP, tech.LI1, tech.MET1):
        merged = cell.region(layer).merged()
        assert merged.count() == 1
        [polygon] = list(merged.each())
        assert polygon.holes() == 1
        assert polygon.bbox() == db.Box(0, 0, tech.um(5), tech.um(4)).enlarged(tech.TAP_WIDTH, tech.TAP_WIDTH)
    assert cell.ports == ["GUARD"]
    if kind == "nwell":
        assert (cell.region(tech.TAP) - cell.region(tech.NWELL)).is_empty()


# refusals: each raises before a cell exists, so nothing can be written

REFUSALS = [
    ("L below 0.5 um", lambda: mos("nfet", 2, 0.45, 1), "L = 0.45"),
    ("W below the kit's minimum", lambda: mos("pfet", 0.4, 0.5, 1), "W = 0.4"),
    ("zero fingers", lambda: mos("nfet", 2, 0.5, 0), "fingers"),
    ("fractional fingers", lambda: mos("nfet", 2, 0.5, 2.5), "fingers"),
    ("off-grid W", lambda: mos("nfet", 2.0025, 0.5, 1), "grid"),
    ("off-grid L", lambda: pair_interdigitated("nfet", 1, 1.0025, 8), "grid"),
    ("unknown device type", lambda: mos("nokit", 2, 0.5, 1), "nokit"),
    ("unknown pair type", lambda: pair_interdigitated("nokit", 1, 1, 8), "nokit"),
    ("pair W below minimum", lambda: pair_interdigitated("nfet", 0.3, 1, 8), "W = 0.3"),
    ("pair zero fingers", lambda: pair_interdigitated("nfet", 1, 1, 0), "fingers"),
    ("pattern of one side", lambda: pair_interdigitated("nfet", 1, 1, 8, pattern="AAAA"), "pattern"),
    ("fingers that fill no repeat", lambda: pair_interdigitated("nfet", 1, 1, 6), "repeats"),
    ("ring box smaller than its contents",
     lambda: ptap_ring((0, 0, 1, 1), net="B", around=mos("nfet", 2, 0.5, 1, ring=False)), "smaller"),
    ("n-well ring box smaller than its contents",
     lambda: nwell_ring((0, 0, 3, 3), net="B", around=mos("pfet", 2, 0.5, 4, ring=False)), "smaller"),
    ("empty ring box", lambda: ptap_ring((0, 0, 0, 2)), "empty"),
    ("ring narrower than a tap", lambda: nwell_ring((0, 0, 5, 5), width=0.2), "width"),
    ("off-grid ring box", lambda: ptap_ring((0, 0, 5.0025, 5)), "grid"),
    ("common-centroid fingers that fill no repeat",
     lambda: pair_common_centroid("nfet", 1, 1, 6), "repeats"),
    ("common-centroid pattern of one side",
     lambda: pair_common_centroid("nfet", 1, 1, 8, pattern="AA"), "pattern"),
    ("mirror with two odd counts on one row", lambda: mirror_array("nfet", 2, 1, [1, 1]), "odd"),
    ("mirror with an odd count on two rows",
     lambda: mirror_array("nfet", 2, 1, [1, 2], rows=2), "even"),
    ("mirror on three rows", lambda: mirror_array("nfet", 2, 1, [1, 1], units=2, rows=3), "rows"),
    ("mirror of one device", lambda: mirror_array("nfet", 2, 1, [1]), "ratio"),
    ("mirror ratio of zero", lambda: mirror_array("nfet", 2, 1, [1, 0]), "ratio step"),
    ("mirror L below 0.5 um", lambda: mirror_array("pfet", 2, 0.4, [1, 4]), "L = 0.4"),
    ("stack of one", lambda: cascode_stack("nfet", 2, [1]), "two or more"),
    ("stack level below 0.5 um", lambda: cascode_stack("nfet", 2, [1, 0.45]), "L = 0.45"),
    ("stack of no fingers", lambda: cascode_stack("nfet", 2, [1, 1], 0), "fingers"),
    ("quad fingers that fill no repeat", lambda: quad_common_centroid(1, 1, 6), "repeats"),
    ("quad wells too short for their exits", lambda: quad_common_centroid(1, 0.5, 4, pattern="AB"),
     "too short"),
]


@pytest.mark.parametrize("what, build, message", REFUSALS, ids=[r[0] for r in REFUSALS])
def test_refusal(what, build, message, tmp_path):
    with pytest.raises(ValueError, match=re.escape(message)):
        build().write(str(tmp_path))
    assert os.listdir(tmp_path) == []


def test_ring_box_just_large_enough_is_accepted():
    device = mos("nfet", 2, 0.5, 1, ring=False)
    from aucor.rings import clearance
    needed = clearance(device, "ptap")
    box = tuple(v * tech.DBU for v in (needed.left, needed.bottom, needed.right, needed.top))
    ptap_ring(box, net="B", around=device)
    with pytest.raises(ValueError, match="smaller"):
        ptap_ring((box[0] + tech.DBU, *box[1:]), net="B", around=device)


# matched arrays

def centroid(device):
    return (sum(device.finger_x) / device.fingers, sum(device.finger_y) / device.fingers)


@pytest.mark.parametrize("build", [
    lambda: pair_common_centroid("nfet", 1, 1, 8, source="VSS"),
    lambda: pair_common_centroid("pfet", 1, 1, 8, pattern="ABBA"),
    lambda: quad_common_centroid(1, 1, 8),
    lambda: mirror_array("nfet", 2, 1, [1, 4]),
    lambda: mirror_array("pfet", 2, 1, [1, 2, 4]),
    lambda: mirror_array("nfet", 2, 1, [1, 2, 4], units=2, rows=2),
    lambda: mirror_array("pfet", 2, 1, [1, 1], units=2, rows=2),
])
def test_matched_devices_share_a_centroid(build):
    cell = build()
    active = [device for device in cell.devices if not device.dummy]
    assert len(active) >= 2
    assert len({centroid(device) for device in active}) == 1


def test_two_rows_put_each_device_on_both():
    cell = pair_common_centroid("nfet", 1, 1, 8, source="VSS")
    for device in cell.devices:
        if not device.dummy:
            assert len(set(device.finger_y)) == 2


def test_mirror_one_to_one_puts_the_diode_at_both_ends():
    cell = mirror_array("nfet", 2, 1, [1, 1], units=2)
    fingers = sorted((x, device.name) for device in cell.devices for x in device.finger_x)
    names = [name for _, name in fingers]
    assert names[0] == "DUMMY_L" and names[-1] == "DUMMY_R"
    assert names[1:-1] == ["M0"] * 2 + ["M1"] * 4 + ["M0"] * 2
    diode = next(device for device in cell.devices if device.name == "M0")
    assert diode.drain == diode.gate == "G"


def test_mirror_counts_follow_the_ratio():
    cell = mirror_array("nfet", 2, 1, [1, 2, 4], units=2, rows=2)
    fingers = {device.name: device.fingers for device in cell.devices if not device.dummy}
    assert fingers == {"M0": 4, "M1": 8, "M2": 16}
    assert cell.ports == ["G", "D1", "D2", "VSS"]
    assert mirror_array("pfet", 2, 1, [2, 1], diode=False).ports == ["D0", "G", "D1", "VDD"]


def test_stack_levels_keep_their_lengths():
    cell = cascode_stack("nfet", 2, [1, 0.5], 2)
    by_name = {device.name: device for device in cell.devices}
    assert (by_name["M1"].l, by_name["M2"].l) == (tech.um(1), tech.um(0.5))
    assert (by_name["M1"].source, by_name["M1"].drain) == ("S", "N1")
    assert (by_name["M2"].source, by_name["M2"].drain) == ("N1", "D")
    # the second stack is reversed, so the row reads S M1 N1 M2 D M2 N1 M1 S
    order = sorted((x, name) for name, device in by_name.items() for x in device.finger_x)
    assert [name for _, name in order] == ["M1", "M2", "M2", "M1"]


def test_quad_pairs_sit_on_the_diagonals():
    cell = quad_common_centroid(1, 1, 8)
    by_name = {device.name: device for device in cell.devices}
    centre_x, centre_y = centroid(by_name["MP1"])
    shifted = lambda name: {(x > centre_x, y > centre_y)
                            for x, y in zip(by_name[name].finger_x, by_name[name].finger_y)}
    assert shifted("MP1") == shifted("MP2") == {(False, True), (True, False)}
    assert shifted("MP3") == shifted("MP4") == {(True, True), (False, False)}
    assert by_name["MP1"].fingers == 16
