"""The ok_mismatch bench's figures, checked on a behavioural block whose OK trips where a test
puts it."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design", "cfdda"))
from mcstats import NUMBER  # noqa: E402

DECK = os.path.join(ROOT, "benches", "cfdda", "ok_mismatch.sp")
STANDIN = os.path.join(ROOT, "tests", "cases", "ok_standin.spice")
FORMS = {form: os.path.join(ROOT, "benches", "cfdda", f"form_{form}.inc")
         for form in ("short", "full")}

# a stand-in that trips at 2.9 V and draws 3.0 V / 150 kOhm = 20 uA at a 3.0 V corner
BASE = {"vdd": 3.0, "vtrip": 2.9, "vtrip_up": 2.9, "tswitch": 1.0, "oklevel": -1, "rleak": 150e3}
# the full form's fall ends at 350 us + 0.65 V / (0.02 V/ms)
FULL_FALL_END = 350e-6 + 0.65 / 0.02 * 1e-3


def run(folder, form="short", **changes):
    """runs the deck on the stand-in; returns its figures"""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    params = dict(BASE, **changes)
    with open(DECK) as handle:
        body = handle.read().split("\n", 1)[1]
    head = ["* ok_mismatch bench on the behavioural stand-in", f".include {FORMS[form]}",
            f".include {STANDIN}"] + [f".param {name}={value!r}" for name, value in params.items()]
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "ok_mismatch.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(head) + "\n" + body)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"^\s*Error", text, re.M), text[-2000:]
    figures = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.M):
        figures[name] = float(value)
    return figures


@pytest.fixture
def bench(tmp_path):
    count = iter(range(100))
    return lambda form="short", **changes: run(tmp_path / str(next(count)), form, **changes)


def test_a_part_that_trips_below_the_fall_reads_its_end_and_rests_at_vdd(bench):
    f = bench()
    assert f["ok_rest_v"] == pytest.approx(3.0, abs=1e-6)
    assert f["iq_rest_ua"] == pytest.approx(20.0, rel=1e-4)
    assert f["ok_trip_down_v"] == 2.95
    assert f["ok_margin_v"] == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("vtrip", [2.962, 2.987])
def test_a_trip_inside_the_fall_is_read_within_half_a_millivolt(bench, vtrip):
    f = bench(vdd=3.3, vtrip=vtrip, vtrip_up=vtrip)
    assert f["ok_trip_down_v"] == pytest.approx(vtrip, abs=5e-4)
    assert f["ok_margin_v"] == pytest.approx(3.0 - vtrip, abs=5e-4)


@pytest.mark.parametrize("vtrip, holds", [(2.998, True), (3.002, False)])
def test_the_fall_just_inside_and_just_past_3v0(bench, vtrip, holds):
    f = bench(vdd=3.6, vtrip=vtrip, vtrip_up=vtrip)
    assert (f["ok_margin_v"] >= 0) == holds


def test_a_part_low_at_rest_fails_by_its_rest_level(bench):
    f = bench(vtrip=3.02, vtrip_up=3.02)
    assert f["ok_rest_v"] == pytest.approx(0, abs=1e-6)
    assert f["ok_margin_v"] == pytest.approx(-2.7, abs=1e-6)
    assert f["ok_trip_down_v"] >= 3.0


@pytest.mark.parametrize("level, holds", [(0.901, True), (0.899, False), (0.5, False)])
def test_ok_between_the_levels_at_rest(bench, level, holds):
    f = bench(oklevel=level)
    assert f["ok_rest_v"] == pytest.approx(level * 3.0, abs=1e-6)
    assert (f["ok_margin_v"] >= 0) == holds


def test_the_full_form_reads_the_hysteresis_and_the_same_figures(bench):
    f = bench("full", vdd=3.3, vtrip=2.8, vtrip_up=2.805, tswitch=FULL_FALL_END)
    assert f["ok_fall_v"] == pytest.approx(2.8, abs=2e-4)
    assert f["ok_rise_v"] == pytest.approx(2.805, abs=2e-4)
    assert f["hysteresis_mv"] == pytest.approx(5.0, abs=0.3)
    assert f["ok_trip_down_v"] == 2.95
    assert f["ok_margin_v"] == pytest.approx(0.05, abs=1e-9)


def test_the_short_form_prints_no_rise(bench):
    assert "ok_rise_v" not in bench()
