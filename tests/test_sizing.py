"""The CFDDA sizing script: its I0 against ngspice, its comparison's tolerances, and its
refusals of missing or garbled inputs."""
import math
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
    assert not sizing.i0_past_tolerance(hand, sim), (hand, sim)


def test_the_hand_slope_of_i0_over_temperature_matches_ngspice_at_tt():
    """the reference's temperature slope, hand against a second simulation, at one pair"""
    names = ["tt_m40_3v0", "tt_85_3v0"]
    sizes = sizing.load_sizes()
    hand = {n: sizing.hand_i0(corner(n), sizes)[0] for n in names}
    sim = {n: sizing.ngspice_i0(corner(n)) for n in names}
    [(cold, hot, h, s, bad)] = sizing.slope_rows([tuple(names)], hand, sim)
    assert not bad, (h, s)
    # the design's slope: I0 rises from -40 C to 85 C, by much less than the PTAT 1.57 times
    assert 1.05 < s < 1.3


@pytest.mark.parametrize("name, ohms", [("tt_m40_3v0", 303.1e3), ("tt_85_3v0", 222.9e3)])
def test_the_hand_card_factor_gives_the_restored_segment(name, ohms):
    """the card by hand: one 82 um xhigh_po segment at tt, 258.7 kOhm flat"""
    assert sizing.xhigh_factor(corner(name)) * 258.7e3 == pytest.approx(ohms, rel=0.005)


def test_the_card_factor_follows_the_resistor_corner_and_is_one_at_25_c():
    c = corner("ss_m40_3v0_rchigh")
    # rs = 2300 at the high corner: tc1 = -1.47e-3 - 5e-7 * 2300
    assert sizing.xhigh_factor(c) == pytest.approx(1 + 2.62e-3 * 65 + 2.7e-6 * 65 ** 2)
    assert sizing.xhigh_factor(dict(c, temp=25)) == 1.0


def test_only_an_xhigh_po_resistor_takes_the_card_factor():
    c = corner("tt_85_3v0")
    assert sizing.restored(c, {"model": "sky130_fd_pr__res_xhigh_po_0p69"}, 1.0) < 0.87
    assert sizing.restored(c, {"model": "sky130_fd_pr__res_high_po_0p69"}, 1.0) == 1.0


def test_the_hand_i0_with_the_coefficient_matches_the_tempco_swap_on_an_xhigh_po_reference(tmp_path):
    """hand against a second simulation where the coefficient moves I0: the reference of
    tests/cases/bias_xhigh_po.spice, whose RB and RC are xhigh_po"""
    c = corner("tt_85_3v0")
    sizes = sizing.load_sizes()
    sizes["bias"]["rb"] = {"model": "sky130_fd_pr__res_xhigh_po_0p69", "w": 0.69, "l": 82.0,
                           "segments": 1}
    sizes["bias"]["rc"] = dict(sizes["bias"]["rb"], segments=17)
    _, _, p = sizing.hand_i0(c, sizes)
    old = sizing.NETLIST
    sizing.NETLIST = os.path.join(CASES, "bias_xhigh_po.spice")
    try:
        flat, sim = sizing.ngspice_i0(c), sizing.ngspice_i0(c, coefficient=True)
    finally:
        sizing.NETLIST = old
    assert not sizing.i0_past_tolerance(p["i0_coefficient"], sim), (p["i0_coefficient"], sim)
    # the coefficient raises the hot current by about a sixth, which the check must see
    assert sim / flat > 1.12


@pytest.mark.parametrize("hand, sim, past", [
    (1.0999, 1.0, False), (1.1001, 1.0, True), (0.9001, 1.0, False), (0.8999, 1.0, True),
    (2.0, 1.0, True), (0.5, 1.0, True), (-1.0, 1.0, True), (float("nan"), 1.0, True),
    (1.0, 0.0, True),
])
def test_i0_tolerance_catches_a_factor_of_two_and_holds_its_edges(hand, sim, past):
    assert sizing.i0_past_tolerance(hand * 1e-6, sim * 1e-6) == past


PAIR_CORNERS = {
    "tt_cold": {"process": "tt", "vdd": 3.0, "temp": -40},
    "tt_hot": {"process": "tt", "vdd": 3.0, "temp": 85},
    "ss_cold_low": {"process": "ss", "vdd": 3.0, "temp": -40, "res": "low", "cap": "low"},
    "ss_cold": {"process": "ss", "vdd": 3.0, "temp": -40},
    "ss_hot": {"process": "ss", "vdd": 3.0, "temp": 85},
    "ff_a": {"process": "ff", "vdd": 3.6, "temp": 85},
    "ff_b": {"process": "ff", "vdd": 3.6, "temp": 85},
    "ff_c": {"process": "ff", "vdd": 3.6, "temp": -40},
}


@pytest.mark.parametrize("reverse", [False, True])
def test_temperature_pairs_take_corners_that_differ_only_in_temperature(reverse):
    items = list(PAIR_CORNERS.items())
    corners = dict(reversed(items) if reverse else items)
    pairs = sorted(sizing.temperature_pairs(corners))
    # a lone resistor corner and a group of three give no pair; the colder comes first
    assert pairs == [("ss_cold", "ss_hot"), ("tt_cold", "tt_hot")]


SLOPE_SIM = {"tt_cold": 0.50e-6, "tt_hot": 0.58e-6}


def test_the_slope_check_passes_the_same_slope_and_holds_its_edges():
    pair = [("tt_cold", "tt_hot")]
    assert not sizing.slope_rows(pair, SLOPE_SIM, SLOPE_SIM)[0][4]
    slope = 0.58 / 0.50
    for factor, past in ((1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)):
        hand = {"tt_cold": 0.50e-6, "tt_hot": 0.50e-6 * slope * factor}
        assert sizing.slope_rows(pair, hand, SLOPE_SIM)[0][4] == past, factor


def test_the_slope_check_catches_a_swapped_temperature_slope():
    hand = {"tt_cold": SLOPE_SIM["tt_hot"], "tt_hot": SLOPE_SIM["tt_cold"]}
    [(_, _, h, s, bad)] = sizing.slope_rows([("tt_cold", "tt_hot")], hand, SLOPE_SIM)
    assert bad and h < 1 < s


def test_the_slope_check_catches_a_factor_of_two_at_one_end():
    hand = {"tt_cold": SLOPE_SIM["tt_cold"], "tt_hot": 2 * SLOPE_SIM["tt_hot"]}
    assert sizing.slope_rows([("tt_cold", "tt_hot")], hand, SLOPE_SIM)[0][4]


def test_chosen_corners_take_all_or_known_names_and_refuse_others():
    corners = {"a": {}, "b": {}}
    assert sizing.chosen_corners(corners, "all") == ["a", "b"]
    assert sizing.chosen_corners(corners, "b,a") == ["b", "a"]
    with pytest.raises(sizing.SizingError, match="no corner c"):
        sizing.chosen_corners(corners, "a,c")


def test_the_slope_check_refuses_corners_with_no_pair():
    with pytest.raises(sizing.SizingError, match="no pair"):
        sizing.slope_rows([], SLOPE_SIM, SLOPE_SIM)
    assert sizing.temperature_pairs({"tt_cold": PAIR_CORNERS["tt_cold"]}) == []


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


@pytest.mark.parametrize("line, words", [
    ("rc = {", "lacks 'rc'"), ("sense = {", "lacks 'sense'"), ("ib_series = 2", "lacks 'ib_series'"),
])
def test_sizes_file_lacking_the_ctat_branch_fails(tmp_path, line, words):
    text = open(sizing.SIZES).read()
    kept = [l for l in text.splitlines() if not l.startswith(line)]
    assert len(kept) == len(text.splitlines()) - 1
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(sizing.SizingError, match=words):
        sizing.load_sizes(str(path))


@pytest.mark.parametrize("value", ["0", "1.5", "true"])
def test_sizes_file_with_a_bad_series_count_fails(tmp_path, value):
    text = open(sizing.SIZES).read().replace("ib_series = 2", f"ib_series = {value}")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="ib_series"):
        sizing.load_sizes(str(path))


def test_the_netlist_carries_the_bias_reference_s_and_the_ok_detector_s_sizes():
    bias = sizing.load_sizes()["bias"]
    lines = instances(open(sizing.NETLIST).read(), "cfdda_bias")

    def size(line, key):
        return float(next(p for p in line if p.startswith(key + "=")).split("=")[1])

    for name, res in (("XRB", bias["rb"]), ("XRC", bias["rc"])):
        found = [l for l in lines if re.fullmatch(rf"{name}\d+", l[0])]
        assert len(found) == res["segments"], name
        assert all(l[4] == res["model"] and size(l, "l") == res["l"] for l in found), name
    ok = sizing.load_sizes()["ok"]
    detector = instances(open(sizing.NETLIST).read(), "cfdda_ok")
    source = [l for l in detector if re.fullmatch(r"XOVS\d+", l[0])]
    assert len(source) == ok["vx_source"]
    assert all(l[2] == "PB" and (size(l, "w"), size(l, "l")) == (4.0, 4.0) for l in source)
    diode = [l for l in detector if re.fullmatch(r"XOVD\d+", l[0])]
    assert len(diode) == ok["vx_diode"]
    assert all(l[2] == "VX" and (size(l, "w"), size(l, "l")) == (1.0, 20.0) for l in diode)
    [mct1] = [l for l in lines if l[0] == "XMCT1"]
    assert (size(mct1, "w"), size(mct1, "l")) == (bias["sense"]["w"], bias["sense"]["l"])
    assert mct1[5].endswith(bias["sense"]["type"] + "_g5v0d10v5")
    # MCT1's feed: the series stack of p-units on PB from VDD down to GC
    stack = [l for l in lines if re.fullmatch(r"XMCTB\d+", l[0])]
    assert len(stack) == bias["ib_series"]
    assert all(l[2] == "PB" and (size(l, "w"), size(l, "l")) == (4.0, 4.0) for l in stack)
    assert [l[1] for l in stack if l[1] == "GC"] == ["GC"]
    [mnb1] = [l for l in lines if l[0] == "XMNB1"]
    assert len([l for l in lines if re.fullmatch(r"XMNB2_\d+", l[0])]) == bias["k_ratio"]
    assert (size(mnb1, "w"), size(mnb1, "l")) == (bias["unit"]["w"], bias["unit"]["l"])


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
    cascodes = sizing.load_sizes()["cascode"]
    for name, where in (("MN6C", ["XMN6C"]), ("MPTAC", ["XMPTAC", "XMPTBC"]),
                        ("MCP", ["XMCP"]), ("MCN", ["XMCN"])):
        dev = cascodes[name]
        assert [wl(l) for l in fe if l[0] in where] == [(dev["w"], dev["l"])] * len(where), name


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
    # code 4: I_SB = 4 I0 = 2 uA; the stacks draw I_SB and the output pair I_SB; the reference
    # 2.5 I0 (its two branches and the CTAT branch's sense device, I0/2); OK's detector 0.3 I0
    assert clean == pytest.approx(37.05 * i0)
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


TOLERANCE_CASES = [(kind, tol) for kind, tol in sizing.CHECK_TOL.items()]


@pytest.mark.parametrize("kind, tol", TOLERANCE_CASES)
@pytest.mark.parametrize("sense", [1, -1])
def test_each_new_figure_fails_just_past_its_tolerance_in_both_senses(kind, tol, sense):
    sim = 2.0
    step = tol * sim if kind in sizing.RELATIVE else tol
    assert not sizing.past_tolerance(kind, sim + sense * 0.99 * step, sim)
    assert sizing.past_tolerance(kind, sim + sense * 1.01 * step, sim)


def test_a_factor_of_two_or_a_swapped_sign_fails_every_relative_figure():
    for kind in sizing.RELATIVE:
        assert sizing.past_tolerance(kind, 2.0, 1.0)
        assert sizing.past_tolerance(kind, 0.5, 1.0)
        assert sizing.past_tolerance(kind, -1.0, 1.0)


def test_a_figure_that_is_not_finite_or_a_zero_reference_fails():
    assert sizing.past_tolerance("pm", float("nan"), 60.0)
    assert sizing.past_tolerance("ca", 1e-13, float("inf"))
    assert sizing.past_tolerance("loss", 0.0, 0.0)


def test_rx_rule_is_met_up_to_a_quarter_of_rf_and_missed_just_past_it():
    # Rf = 20 kOhm: 8 |rx(fc)| may reach 5 kOhm, so |rx(fc)| 625 Ohm
    assert sizing.rx_rule_met(625.0, 20e3)
    assert sizing.rx_rule_met(624.9, 20e3)
    assert not sizing.rx_rule_met(625.1, 20e3)
    assert not sizing.rx_rule_met(1250.0, 20e3)


@pytest.mark.parametrize("rx, rf", [(float("nan"), 20e3), (600.0, float("inf")), (600.0, 0.0)])
def test_rx_rule_refuses_a_figure_it_cannot_judge(rx, rf):
    with pytest.raises(sizing.SizingError, match="rx rule"):
        sizing.rx_rule_met(rx, rf)


def rx_front_end(rx):
    return {"ca": 136e-15, "cx": 173e-15, "fc": 131e3, "gm_in": 2.4e-6, "gm7": 36e-6, "rx": rx,
            "square7": 1.0, "ic7": 0.1}


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_rx_table_names_the_corners_past_the_rule_as_information_in_either_order(order, capsys):
    figures = {"low": 600.0, "high": 1300.0}
    front_ends = {name: rx_front_end(figures[name]) for name in order}
    missed = sizing.print_rx_table(front_ends, {name: 15e-12 for name in order}, 20e3)
    out = capsys.readouterr().out
    assert missed == ["high"]
    assert "information only" in out
    assert "missed at 1 of 2 corners" in out
    assert "MISSES" not in out and "target" not in out


def test_tail_loss_takes_the_larger_loss_in_either_order():
    small, large = (2.0, 1.99), (2.0, 1.96)
    assert sizing.tail_loss({"A": small, "B": large}) == pytest.approx(0.02)
    assert sizing.tail_loss({"A": large, "B": small}) == pytest.approx(0.02)


def test_mp3_margin_takes_the_least_finger_in_either_order():
    wide, thin = (1.30, 0.30), (1.20, 0.35)
    for fingers in ([wide, thin], [thin, wide]):
        got = sizing.least_margin(fingers)
        assert got["margin"] == pytest.approx(1.20 - 0.35 - 0.05)
        assert (got["vds"], got["vdsat"]) == thin


def test_crossover_reads_a_known_two_pole_loop():
    # T = 1000/((1 + s/p1)(1 + s/p2)), p1 = 1 kHz, p2 = 1 MHz: |T| = 1 and the margin solved
    def gain(f):
        return 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))
    f_u, pm = sizing.crossover(gain, start=1, stop=1e9)
    assert abs(gain(f_u)) == pytest.approx(1, abs=1e-6)
    # well above p1, |T| = 1 gives y (1 + y) = 1 for y = (f/p2)^2
    assert f_u == pytest.approx(1e6 * math.sqrt((math.sqrt(5) - 1) / 2), rel=2e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(f_u / 1e3) + math.atan(f_u / 1e6)),
                               abs=0.01)


def test_crossover_takes_the_last_falling_crossing_and_refuses_a_loop_without_one():
    # falls through unity near 10 kHz, rises through it near 1 MHz, falls again near 100 MHz
    def gain(f):
        s = 1j * f
        return 1e4 / s * ((1 + s / 1e5) / (1 + s / 1e7)) ** 2
    f_u, _ = sizing.crossover(gain)
    assert 5e7 < f_u < 2e8
    with pytest.raises(sizing.SizingError, match="never crosses unity"):
        sizing.crossover(lambda f: 0.5 + 0j)


def test_ekv_forward_current_inverts_the_script_s_inverse():
    for ic in (1e-4, 0.03, 1.0, 22.7, 1e3, 1e5):
        assert sizing.ekv_f(sizing.ekv_finv(ic)) == pytest.approx(ic, rel=1e-9)


def test_pair_split_is_even_at_balance_and_mirrors_with_the_sign_of_the_drive():
    p = {"vt0": 1.0, "n": 1.5, "is": 2e-8}
    c = corner("tt_27_3v3")
    a, b = sizing.pair_split(p, c, 2e-6, 2, 0.0)
    assert a == pytest.approx(1e-6, rel=1e-6) and b == pytest.approx(1e-6, rel=1e-6)
    up = sizing.pair_split(p, c, 2e-6, 2, 0.2)
    down = sizing.pair_split(p, c, 2e-6, 2, -0.2)
    assert up[0] > up[1] and up == pytest.approx(down[::-1], rel=1e-6)
    with pytest.raises(sizing.SizingError, match="cannot take"):
        sizing.pair_split(p, c, 2e-6, 2, 50.0)


def test_overlap_capacitance_runs_from_cgdo_to_cgdo_plus_cgdl():
    c0, cl = 2.75e-10, 4.5e-11
    # depleted under the overlap (gate below the diffusion) it falls towards cgdo alone
    assert c0 < sizing.overlap_cap(c0, cl, 0.6, -3.0) < c0 + 0.25 * cl
    assert sizing.overlap_cap(c0, cl, 0.6, 3.0) == pytest.approx(c0 + cl, rel=1e-3)


def fake_device(nets, **op):
    values = {q: 0.0 for q in sizing.CAPS + ["vgs", "vds"]}
    values.update(op)
    dev = {"path": "x", "model": sizing.MODEL["nfet"], "type": "nfet", "w": 1.0, "l": 1.0,
           "nets": dict(zip(sizing.TERMS, nets)), "op": values,
           "ov": dict({q: 0.0 for q in sizing.OVERLAP}, ckappas=0.6, ckappad=0.6)}
    dev["cap"] = sizing.cap_matrix(dev)
    return dev


def test_net_capacitance_adds_a_gate_s_own_value_its_overlaps_and_a_drain_s_junction():
    gate = fake_device(["x", "a", "0", "0"], cgg=20e-15, cgs=-15e-15, cgd=-1e-15, cgb=-4e-15)
    gate["ov"].update(cgdo=1e-10, cgso=1e-10)
    gate["cap"] = sizing.cap_matrix(gate)
    drain = fake_device(["a", "g", "s", "0"], cdd=0.5e-15, capbd=0.4e-15)
    assert sizing.net_cap([gate, drain], "a") == pytest.approx(20e-15 + 2e-16 + 0.9e-15)
    # the coupling to the other net: the intrinsic cgd and the gate-drain overlap
    assert sizing.net_cap([gate], "a", "x") == pytest.approx(-1e-15 - 1e-16)
    cap = {"path": "c", "model": sizing.MIM, "nets": {"a": "a", "b": "0"}, "c": 1e-12}
    assert sizing.net_cap([cap], "a") == 1e-12 and sizing.net_cap([cap], "a", "0") == -1e-12


NETLIST_WITH_A_RESISTOR_ON_A = """
.subckt cfdda_fe VDD VSS A X
XM1 X A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XR1 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends cfdda_fe
"""


def test_node_a_refuses_what_it_cannot_count_and_finds_devices_inside_subcircuits():
    with pytest.raises(sizing.SizingError, match="xr1 on a is neither"):
        sizing.node_devices(NETLIST_WITH_A_RESISTOR_ON_A, ["A"])
    assert [d["path"] for d in sizing.node_devices(NETLIST_WITH_A_RESISTOR_ON_A, ["X"])] == \
        ["xdut.xfe.xm1"]
    with pytest.raises(sizing.SizingError, match="not one plain transistor"):
        sizing.node_devices(NETLIST_WITH_A_RESISTOR_ON_A.replace("l=2", "l=2 m=2"), ["X"])
    with pytest.raises(sizing.SizingError, match="no cfdda_fe subcircuit"):
        sizing.node_devices(".subckt other A\n.ends other\n", ["A"])
    text = open(sizing.NETLIST).read()
    on_x = sizing.node_devices(text, ["X"])
    assert len([d for d in on_x if d["path"].startswith("xdut.xfe.xu12_")]) == 8
    on_a = {d["path"] for d in sizing.node_devices(text, ["A"])}
    assert {"xdut.xfe.xmn9", "xdut.xfe.xmn6c", "xdut.xfe.xmp3_1", "xdut.xfe.xmn8"} <= on_a


def test_overlap_values_that_are_missing_or_garbled_fail():
    good = "overlap 0\n" + "".join(f"   {q}   1e-10\n" for q in sizing.OVERLAP)
    assert sizing.parse_overlaps(good, 1)[0]["cgso"] == 1e-10
    with pytest.raises(sizing.SizingError, match="device 1 lacks or garbles"):
        sizing.parse_overlaps(good, 2)
    with pytest.raises(sizing.SizingError, match="lacks or garbles"):
        sizing.parse_overlaps(good.replace("cgdo   1e-10", "cgdo   ?????????"), 1)
    with pytest.raises(sizing.SizingError, match="not finite"):
        sizing.parse_overlaps(good.replace("cgdo   1e-10", "cgdo   nan"), 1)


def test_sizes_file_lacking_the_cascodes_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    text = open(sizing.SIZES).read()
    path.write_text(text[:text.index("[cascode.MN6C]")] + text[text.index("[supply]"):])
    with pytest.raises(sizing.SizingError, match="lacks 'cascode'"):
        sizing.load_sizes(str(path))


def test_the_batched_injections_agree_with_one_run_each():
    """the script's one deck a corner moves each group's gates in turn; the older path runs a
    deck for each group"""
    c = corner("tt_27_3v3")
    batched = sizing.corner_run(c)["injected"]
    single = sizing.offset_sensitivities(c)
    for name in single:
        assert batched[name] == pytest.approx(single[name], abs=2e-3), name


def test_a_netlist_without_cz_or_the_miller_capacitors_fails_before_any_run():
    text = open(sizing.NETLIST).read()
    no_cz = "\n".join(l for l in text.splitlines() if not l.startswith("XCZ "))
    with pytest.raises(sizing.SizingError, match="0 MIM capacitors on Z"):
        sizing.corner_run(corner("tt_27_3v3"), no_cz)
    no_cc = "\n".join(l for l in text.splitlines() if not l.startswith("XCC2 "))
    with pytest.raises(sizing.SizingError, match="1 in the buffer"):
        sizing.corner_run(corner("tt_27_3v3"), no_cc)


def test_trip_window_holds_inside_and_misses_just_past_either_edge():
    assert sizing.trip_window(2.90, 2.9001, 2.9999) == []
    below = sizing.trip_window(2.90, 2.8999, 2.95)
    assert len(below) == 1 and "below the working minimum" in below[0]
    above = sizing.trip_window(2.90, 2.95, 3.0001)
    assert len(above) == 1 and "above 3 V" in above[0]
    assert len(sizing.trip_window(2.99, 2.95, 3.05)) == 2


@pytest.mark.parametrize("values", [(math.nan, 2.9, 2.9), (2.9, math.inf, 2.9), (2.9, 2.9, math.nan)])
def test_trip_window_misses_a_figure_that_is_not_finite(values):
    assert sizing.trip_window(*values) == ["not finite"]


def test_the_supply_bench_s_working_minimum_matches_a_dc_sweep():
    """the ramp's working minimum against DC operating points of the same criterion, at one
    corner: a tail with the inputs at 1.1 V carrying 1 % less than at VREF"""
    c = corner("tt_27_3v3")
    ramp = sizing.supply_run(c)["working_min_v"]
    tails = ("@m.xdut.xfe.xmptac.msky130_fd_pr__pfet_g5v0d10v5[id]",
             "@m.xdut.xfe.xmptbc.msky130_fd_pr__pfet_g5v0d10v5[id]")
    # 11 points 10 mV apart about the ramp's figure, so that the sizes can move it
    start = round(ramp, 2) - 0.05
    rows = {}
    for vcm in (0.9, 1.1):
        deck = ("* supply dc\n" + sizing.model_header(c) + f".include {sizing.NETLIST}\n"
                "Vdd VDD 0 3.3\nVpd PD 0 0\n"
                f"Vcm CM 0 {vcm}\nVref REF 0 0.9\nBT2 T2 0 V = v(VDD)\nVt1 T1 0 0\nVt0 T0 0 0\n"
                "Xdut VDD 0 CM CM CM X OUT PD T2 T1 T0 OK cfdda\n"
                "Rf OUT X 20k\nCL OUT 0 10p\nRL OUT REF 100k\n"
                f".control\nsave all {' '.join(tails)}\n"
                f"dc Vdd {start:.2f} {start + 0.1:.2f} 0.01\nset width=200\n"
                f"let ita = abs({tails[0]})\nlet itb = abs({tails[1]})\nprint ita itb\n"
                ".endc\n.end\n")
        rows[vcm] = sizing.parse_table(sizing.ngspice(deck, timeout=600), 4)
    vdd = [start + 0.01 * k for k in range(11)]
    loss = [100 * max(1 - b[2] / a[2], 1 - b[3] / a[3]) for a, b in zip(rows[0.9], rows[1.1])]
    assert len(loss) == 11
    # the highest VDD at which the loss is still past 1 %, and the next point up
    k = max(i for i, x in enumerate(loss) if x > 1.0)
    assert 0 < k < 10
    dc = vdd[k] + (loss[k] - 1.0) / (loss[k] - loss[k + 1]) * 0.01
    assert abs(ramp - dc) < 0.01, (ramp, dc)


def trip_figures(working_min, over, hysteresis):
    return {"working_min_v": working_min, "ok_trip_down_v": working_min + over,
            "ok_trip_up_v": working_min + over + hysteresis}


@pytest.mark.parametrize("hysteresis, fits", [(0.109, True), (0.111, False)])
def test_trip_spread_fits_1_mv_under_the_window_and_misses_1_mv_over(hysteresis, fits):
    # window 3.0 - 2.85 = 150 mV; spread 90 - 50 = 40 mV
    figures = {"low": trip_figures(2.80, 0.050, hysteresis),
               "high": trip_figures(2.85, 0.090, 0.010)}
    got = sizing.trip_spread(figures)
    assert got["spread"] == pytest.approx(0.040)
    assert got["hysteresis"] == pytest.approx(hysteresis)
    assert got["window"] == pytest.approx(0.150)
    assert got["fits"] == fits and got["unjudged"] == []


@pytest.mark.parametrize("reverse", [False, True])
def test_trip_spread_takes_the_largest_and_least_in_either_order(reverse):
    items = [("a", trip_figures(2.70, 0.120, 0.011)), ("b", trip_figures(2.78, 0.030, 0.013)),
             ("c", trip_figures(2.60, 0.075, 0.009))]
    got = sizing.trip_spread(dict(reversed(items) if reverse else items))
    assert (got["least"], got["largest"], got["widest"], got["highest"]) == ("b", "a", "b", "b")
    assert got["spread"] == pytest.approx(0.090)
    assert got["hysteresis"] == pytest.approx(0.013)
    assert got["window"] == pytest.approx(0.220)
    assert got["fits"]


@pytest.mark.parametrize("key, value", [
    ("working_min_v", math.nan), ("ok_trip_down_v", math.inf), ("ok_trip_up_v", -math.inf),
    ("ok_trip_up_v", None), ("ok_trip_down_v", "2.8"), ("working_min_v", True),
])
def test_trip_spread_misses_on_a_figure_that_is_not_finite(key, value):
    bad = dict(trip_figures(2.70, 0.050, 0.010), **{key: value})
    got = sizing.trip_spread({"good": trip_figures(2.70, 0.060, 0.010), "bad": bad})
    assert not got["fits"] and got["unjudged"] == ["bad"]
    assert math.isnan(got["spread"]) and math.isnan(got["window"])


def test_trip_spread_misses_on_a_missing_figure_or_no_corner():
    short = trip_figures(2.70, 0.050, 0.010)
    del short["ok_trip_up_v"]
    assert sizing.trip_spread({"short": short})["unjudged"] == ["short"]
    assert not sizing.trip_spread({"short": short})["fits"]
    assert not sizing.trip_spread({})["fits"]


SUPPLY_OUT = """ok_trip_down_v      =  2.754912e+00
ok_trip_up_v        =  2.765774e+00
working_min_v       =  2.664550e+00
tail_source_v       =  2.391519e+00
trip_over_min_v = 9.036200e-02
trip_headroom_v = 2.342260e-01
vsg_high_v = 1.291519e+00
knee_v = 2.730310e-01
"""


@pytest.mark.parametrize("edit, message", [
    (lambda out: out, None),
    (lambda out: out.replace("knee_v = 2.730310e-01\n", ""), "0 lines for knee_v"),
    (lambda out: out.replace("vsg_high_v = 1.291519e+00", "vsg_high_v = 1.29?"),
     "cannot parse vsg_high_v"),
    (lambda out: out.replace("2.391519e+00", "nan"), "tail_source_v = nan is not finite"),
    (lambda out: out + "working_min_v = 2.7\n", "2 lines for working_min_v"),
])
def test_supply_figures_that_are_missing_or_unparsed_fail(monkeypatch, edit, message):
    monkeypatch.setattr(sizing, "ngspice", lambda deck: edit(SUPPLY_OUT))
    if message is None:
        got = sizing.supply_run(corner("tt_27_3v3"))
        assert set(got) == set(sizing.SUPPLY_FIGURES) and got["knee_v"] == 0.273031
        return
    with pytest.raises(sizing.SizingError, match=re.escape(message)):
        sizing.supply_run(corner("tt_27_3v3"))


def test_the_hand_working_minimum_matches_the_supply_bench_at_the_tail_corner():
    """1.1 V + VSG + knee by hand against the ramp's working minimum at ss_m40_3v0; a knee
    doubled or halved, or VSG with its sign turned, must fall past the tolerance"""
    c = corner(sizing.TAIL_CORNER)
    sizes = sizing.load_sizes()
    hand = sizing.hand_tail(c, sizes, sizing.hand_i0(c, sizes)[0])["working_min"]
    sim = sizing.supply_run(c)
    assert hand["supply"] == pytest.approx(sizing.CM_HIGH + hand["vsg"] + hand["knee"])
    assert not sizing.past_tolerance("working_min", hand["supply"], sim["working_min_v"]), \
        (hand, sim)
    for wrong in (hand["supply"] + hand["knee"], hand["supply"] - hand["knee"] / 2,
                  hand["supply"] - 2 * hand["vsg"]):
        assert sizing.past_tolerance("working_min", wrong, sim["working_min_v"]), wrong
    # the bench's own parts add up
    assert sim["vsg_high_v"] + sim["knee_v"] + sizing.CM_HIGH == \
        pytest.approx(sim["working_min_v"], abs=1e-6)
