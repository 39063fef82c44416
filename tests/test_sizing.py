"""The CFDDA sizing script: its I0 against ngspice, its comparison's tolerances, and its
refusals of missing or garbled inputs."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design", "cfdda"))
import sizing  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def corner(name):
    return dict(sizing.load_corners()[name], name=name)


@pytest.mark.parametrize("name", ["tt_27_3v3", "ff_85_3v6_rclow", "ss_m40_3v0_rchigh"])
def test_i0_from_the_script_is_within_10_percent_of_ngspice(name):
    c = corner(name)
    hand, _, _ = sizing.hand_i0(c, sizing.load_sizes())
    sim = sizing.ngspice_i0(c)
    assert abs(hand - sim) <= 0.10 * sim, (hand, sim)


SIM = {"id": 1.0e-6, "vgs": 1.0, "gm": 10e-6}


@pytest.mark.parametrize("key, inside, outside", [
    ("id", 0.149e-6, 0.151e-6),
    ("vgs", 0.059, 0.061),
    ("gm", 2.49e-6, 2.51e-6),
])
@pytest.mark.parametrize("sense", [1, -1])
def test_comparison_fails_just_past_each_tolerance_in_both_senses(key, inside, outside, sense):
    good = dict(SIM, **{key: SIM[key] + sense * inside})
    bad = dict(SIM, **{key: SIM[key] + sense * outside})
    assert sizing.compare(good, SIM) == []
    assert sizing.compare(bad, SIM) == [key]


def test_comparison_skips_gm_only_where_told():
    hand = dict(SIM, gm=None)
    assert sizing.compare(hand, dict(SIM, gm=1.0)) == []


def test_missing_model_file_fails():
    with pytest.raises(sizing.SizingError, match="model file .* is missing"):
        sizing.model_header(corner("tt_27_3v3"), pdk_root="/nonexistent")


def test_unparsed_op_line_fails():
    with pytest.raises(sizing.SizingError, match="cannot parse"):
        sizing.parse_values("mp1_id = 1.2e-6x\n", ["mp1_id"])
    with pytest.raises(sizing.SizingError, match="0 lines"):
        sizing.parse_values("mp2_id = 1.2e-6\n", ["mp1_id"])
    with pytest.raises(sizing.SizingError, match="not finite"):
        sizing.parse_values("mp1_id = nan\n", ["mp1_id"])


def test_ngspice_error_fails():
    with pytest.raises(sizing.SizingError, match="ngspice failed"):
        sizing.ngspice("* broken\nX1 a b nosuchmodel\n.control\nop\n.endc\n.end\n")


@pytest.mark.parametrize("case, message", [
    ("sizes_garbled.toml", "garbled"),
    ("sizes_bool_width.toml", "MP1.w"),
    ("no_such_sizes.toml", "missing"),
])
def test_garbled_or_missing_sizes_file_fails(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_sizes(os.path.join(CASES, case))


def test_sizes_file_lacking_a_key_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    text = open(sizing.SIZES).read().replace("rf_kohm = 20.0", "")
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="lacks 'rf_kohm'"):
        sizing.load_sizes(str(path))


def instances(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S).group(0)
    return [l.split() for l in body.splitlines() if l.startswith("X")]


def test_the_netlist_carries_the_sizes_file():
    sizes = sizing.load_sizes()["device"]
    text = open(sizing.NETLIST).read()
    fe = instances(text, "cfdda_fe")
    unit = instances(text, "cfdda_punit")

    def wl(line):
        return (float(line[-2].split("=")[1]), float(line[-1].split("=")[1]))

    for name in ("MP1", "MP2", "MP3", "MP4", "MN7"):
        found = [l for l in fe if re.fullmatch(rf"X{name}_\d+", l[0])]
        dev = sizes[name]
        assert len(found) == dev["fingers"], name
        assert all(wl(l) == (dev["w"], dev["l"]) for l in found), name
    for name in ("MN5", "MN6"):
        found = [l for l in fe if re.fullmatch(rf"X{name}[AB]", l[0])]
        dev = sizes[name]
        assert len(found) == dev["series"] and all(wl(l) == (dev["w"], dev["l"]) for l in found)
    assert [wl(l) for l in fe if l[0] == "XMN8"] == [(sizes["MN8"]["w"], sizes["MN8"]["l"])]
    tail = sizes["MPTAIL"]
    assert len(unit) == tail["series"] and all(wl(l) == (tail["w"], tail["l"]) for l in unit)
    assert len([l for l in fe if re.fullmatch(r"XUTA\d+", l[0])]) == 10


def test_ekv_inverse_is_continuous_where_it_switches_to_its_strong_form():
    below, above = sizing.ekv_finv(29.999 ** 2), sizing.ekv_finv(30.001 ** 2)
    assert abs(above - below) < 0.01
    assert sizing.ekv_finv(1e10) == pytest.approx(2e5)
    # weak inversion: ln(IC), here within sqrt(IC) = 1e-3 of it
    assert sizing.ekv_finv(1e-6) == pytest.approx(2 * __import__("math").log(1e-3), abs=2e-3)


def test_log_bisect_finds_a_root_and_refuses_a_bracket_without_one():
    assert sizing.log_bisect(lambda x: x - 3e-7, 1e-10, 1e-4) == pytest.approx(3e-7, rel=1e-9)
    with pytest.raises(sizing.SizingError, match="no root"):
        sizing.log_bisect(lambda x: x + 1, 1e-10, 1e-4)


def test_supply_budget_counts_the_trim_code_and_the_widened_source():
    sizes = sizing.load_sizes()
    i0 = 0.5e-6
    clean = sizing.supply_hand(sizes, i0)
    # code 4: I_SB = 4 I0 = 2 uA; the stacks draw I_SB and the output pair I_SB
    assert clean == pytest.approx(36.25 * i0)
    assert sizing.supply_hand(sizes, i0, code=7) - clean == pytest.approx(2 * 1.5 * i0)
    assert sizing.supply_hand(sizes, i0, widen=4) - clean == pytest.approx(3 * 2 * 4 * i0)


def test_supply_current_from_the_budget_is_within_10_percent_of_ngspice_at_tt():
    c = corner("tt_27_3v3")
    sizes = sizing.load_sizes()
    hand = sizing.supply_hand(sizes, sizing.hand_i0(c, sizes)[0])
    sim = sizing.ngspice_iq(c)
    assert abs(hand - sim) <= 0.10 * sim, (hand, sim)


def test_hand_offset_coefficients_match_1_mv_injected_at_each_gate():
    """1 mV in series with each group's gates (quad, mirror, tails, X-stage copies) moves the
    follower's output by the script's hand coefficient, within 35 %: a factor of 2 fails"""
    c = corner("tt_27_3v3")
    sizes = sizing.load_sizes()
    i0 = sizing.hand_i0(c, sizes)[0]
    hand = sizing.offset_hand(c, sizes, i0)
    injected = sizing.offset_sensitivities(c)
    assert set(hand) == set(injected) == {g[0] for g in sizing.OFFSET_GROUPS}
    for name in hand:
        ratio = abs(injected[name]) / hand[name]
        assert 0.65 < ratio < 1.35, (name, hand[name], injected[name])


def test_injection_needs_exactly_one_gate_net():
    text = open(sizing.NETLIST).read()
    assert "VINJ D2_INJ D2 0.001" in sizing.inject(text, r"XMN6[AB]", 0.001)
    with pytest.raises(sizing.SizingError, match="0 gate nets"):
        sizing.inject(text, r"XNOSUCH\d+", 0.001)
    with pytest.raises(sizing.SizingError, match="2 gate nets"):
        sizing.inject(text, r"XMP[12]_\d+", 0.001)


def test_missing_or_garbled_corners_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="corners file .* is missing"):
        sizing.load_corners(str(tmp_path / "none.toml"))
    bad = tmp_path / "bad.toml"
    bad.write_text("[[corner]\nname =\n")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.load_corners(str(bad))


def test_offset_areas_come_from_the_sizes_file():
    sizes = sizing.load_sizes()
    areas = {name: sizing.gate_area(sizes, dev, n) for name, _, dev, n in sizing.OFFSET_GROUPS}
    d = sizes["device"]
    assert areas["MP1"] == d["MP1"]["w"] * d["MP1"]["l"] * d["MP1"]["fingers"]
    assert areas["tail A"] == 10 * areas["MP13"] / 2
