"""The bias study's reading of ngspice's lines, its copy of the subcircuit for the loop probe,
its limits just past each edge, and its pick of the worst corner in both orders."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design", "cfdda"))
import bias_study  # noqa: E402


def good():
    return {"i0_ua": 0.548, "ipd_na": 0.07, "off_pd": 3.3, "start_us": 1.25,
            "start_end_ua": 0.548, "ramp_1ms_us": -76.6, "ramp_1ms_end_ua": 0.548,
            "off_1ms": 0.001, "ramp_10ms_us": -706.4, "ramp_10ms_end_ua": 0.548,
            "off_10ms": 0.001, "loop_pm_deg": 66.8, "loop_ugf_mhz": 1.345,
            "loop_pm_v_deg": 67.7, "loop_ugf_v_mhz": 1.351}


def test_a_good_corner_has_no_miss():
    assert bias_study.judge("a", good(), 3.3) == []


@pytest.mark.parametrize("key, inside, outside, words", [
    ("start_us", 10.0, 10.01, "start"),
    ("ipd_na", 100.0, 100.1, "power-down current"),
    ("loop_pm_deg", 45.0, 44.9, "CTAT loop margin"),
    ("start_end_ua", 0.548 * 1.0099, 0.548 * 1.0101, "start_end_ua"),
    ("ramp_1ms_end_ua", 0.548 * 0.9901, 0.548 * 0.9899, "ramp_1ms_end_ua"),
    ("ramp_10ms_end_ua", 0.548 * 1.0099, 0.548 * 1.0101, "ramp_10ms_end_ua"),
    ("off_pd", 1.66, 1.64, "OFF low"),
    ("off_1ms", 1.64, 1.66, "OFF still high"),
    ("off_10ms", 1.64, 1.66, "OFF still high"),
    ("loop_ugf_v_mhz", 1.345 * 1.099, 1.345 * 1.101, "voltage-injection loop UGF"),
    ("loop_pm_v_deg", 66.8 - 4.9, 66.8 - 5.1, "voltage-injection loop margin"),
])
def test_each_limit_holds_up_to_its_edge_and_fails_just_past_it(key, inside, outside, words):
    f = good()
    # the voltage injection's reading follows the probe's, so that only the limit is tested
    twin = {"loop_pm_deg": "loop_pm_v_deg"}.get(key)
    f[key] = inside
    if twin:
        f[twin] = inside
    assert bias_study.judge("a", f, 3.3) == []
    f[key] = outside
    if twin:
        f[twin] = outside
    misses = bias_study.judge("a", f, 3.3)
    assert len(misses) == 1 and words in misses[0]


def test_a_reference_that_does_not_run_is_a_miss():
    f = good()
    f["i0_ua"] = 0.0
    assert any("does not run" in m for m in bias_study.judge("a", f, 3.3))


def test_a_missing_figure_is_an_error():
    f = good()
    del f["ramp_10ms_us"]
    with pytest.raises(bias_study.StudyError, match="no ramp_10ms_us"):
        bias_study.judge("a", f, 3.3)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_picks_the_larger_or_the_least_in_either_order(order):
    values = {"low": {"start_us": 1.0, "loop_pm_deg": 50.0},
              "high": {"start_us": 3.0, "loop_pm_deg": 70.0}}
    results = {name: values[name] for name in order}
    assert bias_study.worst(results, "start_us", high=True) == ("high", 3.0)
    assert bias_study.worst(results, "loop_pm_deg", high=False) == ("low", 50.0)


def test_worst_of_no_corner_is_an_error():
    with pytest.raises(bias_study.StudyError):
        bias_study.worst({}, "start_us")


OUT = "i0_ua = 5.480138e-01\nipd_na = 7.3e-02\n"


def test_reads_its_lines():
    assert bias_study.parse(OUT, ["i0_ua", "ipd_na"]) == {"i0_ua": 0.5480138, "ipd_na": 0.073}


@pytest.mark.parametrize("text, words", [
    (OUT.replace("7.3e-02", "7.3e-0x"), "cannot parse ipd_na"),
    (OUT.replace("7.3e-02", "nan"), "not finite"),
    (OUT.replace("ipd_na = 7.3e-02\n", ""), "0 lines for ipd_na"),
    (OUT + "ipd_na = 1\n", "2 lines for ipd_na"),
    ("", "0 lines for i0_ua"),
])
def test_bad_output_fails(text, words):
    with pytest.raises(bias_study.StudyError, match=words):
        bias_study.parse(text, ["i0_ua", "ipd_na"])


def test_the_probe_copy_breaks_only_mct2_s_gate():
    text = open(os.path.join(ROOT, "design", "cfdda", "cfdda.spice")).read()
    copy = bias_study.probe_copy(text)
    assert copy.startswith(".subckt cfdda_bias_probe VDD VSS NB PB PD OFF GC GCP\n")
    assert copy.rstrip().endswith(".ends cfdda_bias_probe")
    assert "XMCT2 PB GCP VC VSS" in copy
    # every other device keeps its nets
    lines = [l for l in copy.splitlines() if l.startswith("X")]
    body = text[text.index(".subckt cfdda_bias "):text.index(".ends cfdda_bias")]
    original = [l for l in body.splitlines() if l.startswith("X")]
    assert len(lines) == len(original)
    assert [l for l in lines if l not in original] == [l for l in lines if l.startswith("XMCT2 ")]


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("XMCT2 PB GC VC VSS", "XMCT2 PB GX VC VSS"), "one MCT2"),
    (lambda t: t.replace(".subckt cfdda_bias VDD VSS NB PB PD OFF\n", ".subckt cfdda_bias VDD VSS NB PB PD\n"),
     "one '.subckt cfdda_bias"),
])
def test_the_probe_copy_refuses_a_netlist_it_cannot_break(edit, words):
    text = open(os.path.join(ROOT, "design", "cfdda", "cfdda.spice")).read()
    with pytest.raises(bias_study.StudyError, match=words):
        bias_study.probe_copy(edit(text))
