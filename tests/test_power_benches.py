"""The power-down, power-up and trim-step benches' figures, checked on a behavioural block."""
import math
import os
import re
import shutil
import subprocess

import pytest

from test_ctrl import LIBRARY, RTL, built_library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "cfdda")
STANDIN = os.path.join(ROOT, "tests", "cases", "wake_standin.spice")
FORMS = {form: os.path.join(BENCHES, f"form_{form}.inc") for form in ("short", "full")}
CODE_JUMPS = os.path.join(ROOT, "tests", "faults", "ctrl_code_jumps.patch")
LIBRARY_IN_DECK = '"$ROOT/build/ctrl/cfdda_ctrl.so"'
CONTROLLER_IN_DECK = ".include $ROOT/benches/cfdda/controller.inc\n"

FIGURES = {
    "powerdown": ["ipd_na", "wake_a_us", "wake_b_us", "wake_c_us", "margin_a_us", "margin_b_us",
                  "margin_c_us", "margin_d_us", "wake_us", "ready_margin_us"],
    "powerup": ["ready_margin_us", "ok_trip_v"],
    "trim_step": ["code_step_max", "code_4", "code_0"],
}

VDD = 3.3
VREF = 0.9
READY_COUNT = 4
PERIOD = 31.25e-6
FIRST_EDGE = 15.632e-6
BRIDGES = 10e-9
HEADROOM = 0.3

# stand-in: loop time constant cm/gm = 4 us, OK from 2.9 V, 70.2 nA of leakage
BASE = {"gm": 1e-6, "gm_low": 1e-6, "cm": 4e-12, "vos": 0.0, "vtrip": 2.9, "rleak": 47e6}

# wake runs: en rising, IN1, gain
WAKE_RUNS = {"a": (20e-6, 0.7, 1), "b": (560e-6, 1.1, 1), "c": (1080e-6, 1.1, 8)}

# supply ramps: start, slope, en rising
RAMP_D = (1580e-6, VDD / 1e-3, 1880e-6)
# powerup's ramp reaches 50 mV at 115 us and VDD at 10.1 ms: a line from its zero crossing
POWERUP_SLOPE = (VDD - 0.05) / (10100e-6 - 115e-6)
RAMP_POWERUP = (115e-6 - 0.05 / POWERUP_SLOPE, POWERUP_SLOPE, 3100e-6)


class RunError(Exception):
    pass


def run(folder, bench, params, library=LIBRARY, form="short", required=None):
    """runs the bench's deck on the stand-in; returns its figures and the whole output"""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    with open(os.path.join(BENCHES, "controller.inc")) as handle:
        controller = handle.read()
    assert controller.count(LIBRARY_IN_DECK) == 1
    assert body.count(CONTROLLER_IN_DECK) == 1, bench
    controller = controller.replace(LIBRARY_IN_DECK, f'"{library}"')
    body = body.replace(CONTROLLER_IN_DECK, controller)
    head = [f"* {bench} bench on the behavioural stand-in", f".param vdd={VDD}",
            f".include {FORMS[form]}", f".include {STANDIN}"]
    head += [f".param {name}={value!r}" for name, value in params.items()]
    deck = os.path.join(folder, f"{bench}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(head) + "\n" + body)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")

    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                              text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise RunError(f"{bench}: ngspice ran past 120 s")
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise RunError(f"{bench}: ngspice exited with {done.returncode}\n{text}")
    # ngspice goes on with every controller output at 0 when the library does not load
    errors = re.findall(r"^(?:Error|Cannot open).*$", text, re.M)
    if errors:
        raise RunError(f"{bench}: " + "\n".join(errors))

    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    required = FIGURES[bench] if required is None else required
    missing = [name for name in required if name not in figures]
    if missing:
        raise RunError(f"{bench}: no {', '.join(missing)}\n{done.stdout}")
    return figures, done.stdout


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    """runs a bench once for each set of stand-in parameters in the module"""
    done = {}

    def get(bench, form="short", required=None, **changes):
        params = dict(BASE, **changes)
        key = (bench, form, tuple(sorted(params.items())))
        if key not in done:
            folder = tmp_path_factory.mktemp(bench)
            done[key] = run(str(folder), bench, params, built_library(), form, required)
        return done[key]

    return get


# hand values

def edge_after(time):
    return FIRST_EDGE + math.ceil((time - FIRST_EDGE) / PERIOD) * PERIOD


def pd_falls(en):
    return edge_after(en) + 2 * PERIOD + BRIDGES


def ready_rises(ok):
    return edge_after(ok) + (READY_COUNT + 1) * PERIOD


def wake_us(params, in1, gain):
    """PD falling to OUT within 1 % of its expected value, OUT rising from 0 V"""
    gm = params["gm"] if in1 > 0.8 else params["gm_low"]
    tau = gain * params["cm"] / gm
    target = VREF + gain * (in1 - VREF)
    final = target + gain * params["vos"]
    band = 0.01 * target
    if abs(final - target) > band:
        return 10000
    return tau * math.log(final / (final - target + band)) * 1e6


def settled_on_ramp(start, slope, params):
    """OUT at gain 8 within 1 % of 2.5 V while OUT's ceiling, VDD - 0.3 V, ramps past it"""
    tau = 8 * params["cm"] / params["gm"]
    target, band = 2.5, 0.025
    lag = slope * tau
    if lag <= band:
        return start + (target - band + HEADROOM) / slope
    # OUT leaves the ceiling where its own slope falls below the ramp's
    left = start + (target - lag + HEADROOM) / slope
    return left + tau * math.log(lag / band)


def ramp_margin_us(ramp, params):
    start, slope, en = ramp
    pd = pd_falls(en)
    ok = start + params["vtrip"] / slope
    assert ok > pd, "the hand value takes OK to rise after PD falls"
    return (ready_rises(ok) - settled_on_ramp(start, slope, params)) * 1e6


def wake_margin_us(params, run):
    en, in1, gain = WAKE_RUNS[run]
    pd = pd_falls(en)
    return (ready_rises(pd) - pd) * 1e6 - wake_us(params, in1, gain)


# powerdown

def test_supply_current_with_pd_asserted(bench_run):
    figures, _ = bench_run("powerdown")
    assert figures["ipd_na"] == pytest.approx(VDD / BASE["rleak"] * 1e9, rel=1e-3)


@pytest.mark.parametrize("changes, slowest", [
    ({}, "c"),                                  # gain 8 takes eight time constants' worth
    ({"gm_low": BASE["gm"] / 10, "vtrip": 1.6}, "a"),    # a tenth of gm below IN1 = 0.8 V
])
def test_wake_times_and_the_worst_of_them(bench_run, changes, slowest):
    figures, _ = bench_run("powerdown", **changes)
    params = dict(BASE, **changes)
    expected = {run: wake_us(params, in1, gain) for run, (_, in1, gain) in WAKE_RUNS.items()}
    assert max(expected, key=expected.get) == slowest
    # the deck's 2 us steps shorten a 4 us time constant's settling by 1 to 2 %
    for run, value in expected.items():
        assert figures[f"wake_{run}_us"] == pytest.approx(value, rel=0.03), run
    assert figures["wake_us"] == figures[f"wake_{slowest}_us"]


def test_an_end_past_one_percent_reads_10000(bench_run):
    # 7.5 mV is past run a's band (7 mV) and inside run b's (11 mV); run c has 60 mV. The full
    # form runs every wake run whatever run a gives.
    figures, _ = bench_run("powerdown", "full", vos=7.5e-3)
    params = dict(BASE, vos=7.5e-3)
    assert figures["wake_a_us"] == 10000
    assert figures["wake_b_us"] == pytest.approx(wake_us(params, 1.1, 1), rel=0.03)
    assert figures["wake_c_us"] == 10000
    assert figures["wake_us"] == 10000


def test_an_end_just_inside_one_percent_is_timed(bench_run):
    figures, _ = bench_run("powerdown", vos=6.5e-3)
    params = dict(BASE, vos=6.5e-3)
    assert figures["wake_a_us"] == pytest.approx(wake_us(params, 0.7, 1), rel=0.03)
    assert figures["wake_b_us"] == pytest.approx(wake_us(params, 1.1, 1), rel=0.03)
    assert figures["wake_c_us"] == 10000


def test_ready_margins_with_ok_at_2v9(bench_run):
    figures, _ = bench_run("powerdown")
    expected = {run: wake_margin_us(BASE, run) for run in WAKE_RUNS}
    expected["d"] = ramp_margin_us(RAMP_D, BASE)
    assert min(expected.values()) > 0
    for run, value in expected.items():
        assert figures[f"margin_{run}_us"] == pytest.approx(value, abs=1), run
    assert figures["ready_margin_us"] == min(figures[f"margin_{run}_us"] for run in "abcd")


def test_ready_before_out_settles_on_the_ramp(bench_run):
    # OK at 1.6 V while OUT cannot pass 2.475 V until VDD reaches 2.775 V
    figures, _ = bench_run("powerdown", gm_low=BASE["gm"] / 10, vtrip=1.6)
    params = dict(BASE, vtrip=1.6)
    margin = ramp_margin_us(RAMP_D, params)
    assert margin < -100
    assert figures["margin_d_us"] == pytest.approx(margin, abs=1)
    assert figures["ready_margin_us"] == figures["margin_d_us"]


def test_no_ok_reads_minus_10000(bench_run):
    figures, _ = bench_run("powerdown", vtrip=10)
    for run in "abcd":
        assert figures[f"margin_{run}_us"] == -10000, run
    assert figures["ready_margin_us"] == -10000


def test_a_wake_run_ending_off_reads_minus_10000_margin(bench_run):
    figures, _ = bench_run("powerdown", "full", vos=7.5e-3)
    assert figures["margin_a_us"] == -10000
    assert figures["margin_c_us"] == -10000


def test_the_short_form_stops_after_a_first_run_ending_off(bench_run):
    required = ["ipd_na", "wake_a_us", "margin_a_us", "wake_us", "ready_margin_us"]
    figures, _ = bench_run("powerdown", "short", required, vos=7.5e-3)
    full, _ = bench_run("powerdown", "full", vos=7.5e-3)
    for name in required:
        assert figures[name] == full[name], name
    assert (figures["wake_us"], figures["ready_margin_us"]) == (10000, -10000)
    assert "wake_b_us" not in figures and "margin_d_us" not in figures


def test_the_short_form_runs_on_after_a_first_run_just_inside(bench_run):
    # run a's end 6.5 mV off 0.7 V, inside its 7 mV band, so the transient goes on
    figures, _ = bench_run("powerdown", vos=6.5e-3)
    full, _ = bench_run("powerdown", "full", vos=6.5e-3)
    assert figures == full


def test_a_ramp_ending_below_the_band_reads_minus_10000(bench_run):
    figures, _ = bench_run("powerdown", vos=-6.5e-3)
    assert figures["margin_d_us"] == -10000


def test_a_wrong_library_fails_the_run(tmp_path):
    with pytest.raises(RunError, match="Cannot open shared library"):
        run(str(tmp_path), "powerdown", BASE, str(tmp_path / "missing" / "cfdda_ctrl.so"))


# powerup

@pytest.mark.parametrize("vtrip", [2.9, 1.6])
def test_powerup_margin_and_trip(bench_run, vtrip):
    figures, _ = bench_run("powerup", vtrip=vtrip)
    params = dict(BASE, vtrip=vtrip)
    margin = ramp_margin_us(RAMP_POWERUP, params)
    assert (margin > 0) == (vtrip > 2.8)
    assert figures["ready_margin_us"] == pytest.approx(margin, abs=2)
    assert figures["ok_trip_v"] == pytest.approx(vtrip, abs=3e-3)


def test_powerup_without_ok_reads_minus_10000(bench_run):
    figures, _ = bench_run("powerup", vtrip=10)
    assert figures["ready_margin_us"] == -10000


# trim_step

def codes(output):
    """the applied code at each clock edge, repeats dropped"""
    values = [round(float(value)) for value in re.findall(r"^code_k\s+=\s+(\S+)", output, re.M)]
    # the short form reads edges 8 to 32, from the one before the change to 4 at edge 9 to the
    # eleventh after the change to 0 at edge 21
    assert len(values) == 25, output
    return [value for i, value in enumerate(values) if i == 0 or value != values[i - 1]]


@pytest.fixture(scope="module")
def code_jumps_run(tmp_path_factory):
    """trim_step on the controller with the code loaded straight from the request"""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("code_jumps")
    copy = folder / "design" / "cfdda" / "cfdda_ctrl.v"
    copy.parent.mkdir(parents=True)
    shutil.copy(RTL, copy)
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(folder),
                           "-i", CODE_JUMPS], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert copy.read_text() != open(RTL).read()

    # vlnggen exits with 0 on a failed build, so the library's presence is the check
    build = folder / "build"
    build.mkdir()
    done = subprocess.run(["ngspice", "vlnggen", "--", str(copy)], cwd=build,
                          capture_output=True, text=True, timeout=300)
    library = build / "cfdda_ctrl.so"
    assert library.is_file(), done.stdout + done.stderr
    return run(str(folder / "run"), "trim_step", BASE, str(library))


def test_the_controller_walks_the_code(bench_run):
    figures, output = bench_run("trim_step")
    assert figures["code_step_max"] == 1
    assert (figures["code_4"], figures["code_0"]) == (4, 0)
    assert codes(output) == [3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0]


def test_a_jumping_code_fails(code_jumps_run):
    figures, _ = code_jumps_run
    assert figures["code_step_max"] > 1


def test_the_skewed_request_reaches_a_jumping_code(code_jumps_run):
    _, output = code_jumps_run
    assert codes(output) == [3, 7, 4, 7, 3, 0]
