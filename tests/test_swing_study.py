"""The swing study's reading of signoff sim's lines, its edits of the copies, its pick of the
largest move in both senses and its 10 mV limit."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design", "cfdda"))
import swing_study  # noqa: E402

NAMES = ["a", "b"]
GOOD = ("swing a: high_headroom_v=0.045909, x_high_v=1.0461, low_headroom_v=0.0088115, x_low_v=0.70073\n"
        "swing b: high_headroom_v=0.034692, x_high_v=1.0279, low_headroom_v=0.0070317, x_low_v=0.70071\n"
        "row swing_high, met on the schematic: 0.045909 V (at most 0.3) at a\n")


def test_reads_each_corner():
    got = swing_study.parse(GOOD, NAMES)
    assert got["a"] == {"high_headroom_v": 0.045909, "low_headroom_v": 0.0088115}
    assert got["b"]["high_headroom_v"] == 0.034692


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("0.034692", "0.03x"), "unparsed"),
    (GOOD.replace("low_headroom_v=0.0070317, ", ""), "no low_headroom_v"),
    (GOOD.splitlines()[0], "no figures for b"),
    (GOOD + GOOD.splitlines()[0], "printed twice"),
    ("", "no figures for a, b"),
])
def test_bad_output_fails(text, words):
    with pytest.raises(swing_study.StudyError, match=words):
        swing_study.parse(text, NAMES)


def base():
    return {"a": {"high_headroom_v": 0.05, "low_headroom_v": 0.01},
            "b": {"high_headroom_v": 0.04, "low_headroom_v": 0.02}}


def test_largest_move_is_picked_in_both_senses():
    up = base()
    up["a"]["low_headroom_v"] += 0.002
    up["b"]["high_headroom_v"] -= 0.003
    d, corner, fig = swing_study.moves(base(), up)
    assert (round(d, 6), corner, fig) == (-3.0, "b", "high_headroom_v")
    down = base()
    down["a"]["low_headroom_v"] += 0.004
    down["b"]["high_headroom_v"] -= 0.003
    d, corner, fig = swing_study.moves(base(), down)
    assert (round(d, 6), corner, fig) == (4.0, "a", "low_headroom_v")


@pytest.mark.parametrize("move, ok", [(9.99, True), (-9.99, True), (10.01, False), (-10.01, False)])
def test_limit_just_inside_and_just_past(move, ok):
    assert swing_study.within(move) is ok


def test_mn6_edit_changes_both_devices_and_refuses_another_netlist():
    with open(os.path.join(ROOT, "design", "cfdda", "cfdda.spice")) as f:
        text = f.read()
    out = swing_study.edit_mn6(text, "9.9")
    assert out.count("w=9.9 l=20") == 2
    assert "XMN6A M6 D2 M6S VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.9 l=20" in out
    with pytest.raises(swing_study.StudyError, match="found 0"):
        swing_study.edit_mn6(out, "10.1")


def test_gmin_edit_goes_before_the_control_block():
    out = swing_study.edit_gmin("* t\nR1 a 0 1\n.control\nop\n.endc\n", "1e-15")
    assert "\n.option gmin=1e-15\n.control\n" in out
    with pytest.raises(swing_study.StudyError, match="no .control"):
        swing_study.edit_gmin("* t\nR1 a 0 1\n", "1e-15")


def test_no_move_still_names_a_corner_and_a_figure():
    d, corner, fig = swing_study.moves(base(), base())
    assert (d, corner, fig) == (0.0, "a", "high_headroom_v")
