"""The tempco bench: the restored xhigh_po segment, the swap, its failures and its figures."""
import csv
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cfdda" / "tempco.py"
CASES = ROOT / "tests" / "cases"
GENERIC_KEPT = ROOT / "tests" / "faults" / "tempco_generic_kept.patch"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.tech" / "combined"
WRONG_KIT = KIT.parents[2] / "nokit" / "libs.tech" / "combined"
CORNER = "tt_27_3v3"

spec = importlib.util.spec_from_file_location("tempco", SCRIPT)
tempco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tempco)

# the card by hand: one segment, W = 0.69 um, L = 82 um, at tt (rs = 2000 ohm/sq, no polycd)
RS = 2000.0
TC1 = -1.47e-3 - 5e-7 * RS
TC2 = 2.7e-6
TNOM = 25.0
BODY = RS * (82 - 0.0592) / (0.69 - 0.056)
HEADS = 2 * 188.2 / (0.69 - 0.056 + 1.41)
TEMPERATURES = [-40, 25, 27, 85]


def card_kohm(temperature):
    delta = temperature - TNOM
    return (BODY * (1 + TC1 * delta + TC2 * delta ** 2) + HEADS) / 1e3


def header(folder, kit=KIT, replace=None, drop=()):
    lines = (CASES / "tempco_header_tt.spice").read_text().replace("$KIT", str(kit)).splitlines()
    lines = [line for line in lines if not any(part in line for part in drop)]
    if replace:
        old, new = replace
        lines = [line.replace(old, str(new)) for line in lines]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(folder, netlist, decks, header_path=None, script=SCRIPT):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(header_path or header(folder)),
                       SIGNOFF_NETLIST=str(CASES / netlist),
                       SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=CORNER)
    return subprocess.run([sys.executable, str(script), *[str(CASES / deck) for deck in decks]],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and re.fullmatch(tempco.NUMBER, value), f"not a figure line: {line}"
        out.setdefault(name, []).append(float(value))
    return out


def fails(run, says):
    assert run.returncode != 0, run.stdout
    assert says in run.stderr, run.stderr
    assert not run.stdout.strip()


# the restored segment
@pytest.fixture(scope="module")
def restored(tmp_path_factory):
    run = run_script(tmp_path_factory.mktemp("restored"), "tempco_segment_0p69.spice",
                     ["tempco_segment.sp"])
    assert run.returncode == 0, run.stderr
    return figures(run.stdout)


@pytest.fixture(scope="module")
def kit_segment(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    deck = (CASES / "tempco_segment.sp").read_text().split("\n", 1)[1]
    text = "\n".join(["* the kit's own segment", header(folder).read_text(),
                      (CASES / "tempco_segment_0p69.spice").read_text(), deck])
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(tempco.SPICEINIT.format(root=ROOT))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60, env=dict(os.environ, HOME=str(folder)))
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines()
                if any(pattern.search(line) for pattern in tempco.ERRORS)], output
    return [float(value) for value in re.findall(rf"^r_kohm = ({tempco.NUMBER})$", output, re.M)]


def test_the_card_by_hand():
    assert card_kohm(-40) == pytest.approx(303.1, abs=0.1)
    assert card_kohm(85) == pytest.approx(222.9, abs=0.1)
    assert card_kohm(25) == pytest.approx(258.7, abs=0.1)


def test_the_restored_segment_follows_the_card(restored):
    assert restored["renamed_0p69"] == [1]
    assert restored["renamed_generic"] == [0]
    values = dict(zip(TEMPERATURES, restored["tempco_segment_r_kohm"], strict=True))
    for temperature in (-40, 85):
        assert values[temperature] == pytest.approx(card_kohm(temperature), rel=0.005)


def test_the_restored_segment_is_the_kits_at_25c(restored, kit_segment):
    values = dict(zip(TEMPERATURES, restored["tempco_segment_r_kohm"], strict=True))
    assert values[25] == pytest.approx(kit_segment[1], rel=1e-4)


def test_the_kits_own_segment_is_flat(kit_segment):
    # ngspice applying the card itself would double the coefficient in the copy
    assert len(kit_segment) == len(TEMPERATURES)
    assert max(kit_segment) == pytest.approx(min(kit_segment), rel=1e-4)
    assert kit_segment[0] == pytest.approx(card_kohm(25), rel=0.005)


def test_the_generic_name_is_restored_too(tmp_path, restored):
    run = run_script(tmp_path, "tempco_segment_generic.spice", ["tempco_segment.sp"])
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["renamed_generic"] == [1]
    assert found["renamed_0p69"] == [0]
    assert found["tempco_segment_r_kohm"] == pytest.approx(restored["tempco_segment_r_kohm"],
                                                           rel=1e-6)


# headers and model files it must refuse
def test_a_missing_model_file_fails(tmp_path):
    path = header(tmp_path, kit=WRONG_KIT)
    fails(run_script(tmp_path, "tempco_segment_0p69.spice", ["tempco_segment.sp"], path),
          "no such file")


def test_a_header_without_xhigh_po_fails(tmp_path):
    path = header(tmp_path, drop=["models_resistors"])
    fails(run_script(tmp_path, "tempco_segment_0p69.spice", ["tempco_segment.sp"], path),
          f"defines .subckt {tempco.KIT}")


def test_a_header_without_the_0p69_wrapper_fails(tmp_path):
    path = header(tmp_path, drop=["rescap/res_typical__cap_typical.spice"])
    fails(run_script(tmp_path, "tempco_segment_0p69.spice", ["tempco_segment.sp"], path),
          f"defines .subckt {tempco.KIT_0P69}")


RESBODY = ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 " \
    "tnom = 25"
BROKEN_MODELS = {
    "no tc1": (RESBODY, ".model resbody r tc2 = 2.7e-6 tnom = 25", "gives no tc1"),
    "no tnom": (RESBODY, ".model resbody r tc1 = -2.47e-3 tc2 = 2.7e-6", "gives no tnom"),
    "no resbody": (RESBODY, "", ".model resbody lines"),
    "rbody as a number": ("rbody t1 t2 resbody r = {rbody*", "rbody t1 t2 resbody r = 1k\n* {",
                          "rbody is not"),
}


@pytest.mark.parametrize("case", BROKEN_MODELS)
def test_a_changed_model_file_fails(tmp_path, case):
    old, new, says = BROKEN_MODELS[case]
    original = KIT / "continuous" / "models_resistors.spice"
    text = original.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "models_resistors.spice"
    copy.write_text(text.replace(old, new))
    path = header(tmp_path, replace=(str(original), copy))
    fails(run_script(tmp_path, "tempco_segment_0p69.spice", ["tempco_segment.sp"], path), says)


# the swap
def test_both_names_are_renamed_and_counted():
    text, counts = tempco.rename_instances((CASES / "tempco_two_instances.spice").read_text())
    assert counts == {tempco.KIT: 1, tempco.KIT_0P69: 1}
    assert f" {tempco.COPY} " in text and f" {tempco.COPY_0P69} " in text
    assert "sky130_fd_pr__res_xhigh_po" not in text.lower()


def test_a_1p41_segment_left_fails(tmp_path):
    with pytest.raises(tempco.TempcoError, match="_1p41"):
        tempco.rename_instances((CASES / "tempco_1p41_left.spice").read_text())
    fails(run_script(tmp_path, "tempco_1p41_left.spice", ["tempco_segment.sp"]), "left under")


def test_a_copy_that_keeps_the_generic_name_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches" / "cfdda").mkdir(parents=True)
    (copy / "design" / "cfdda").mkdir(parents=True)
    shutil.copy(SCRIPT, copy / "benches" / "cfdda" / "tempco.py")
    shutil.copy(ROOT / "design" / "cfdda" / "mcstats.py", copy / "design" / "cfdda")
    assert "deliberate test bug" in GENERIC_KEPT.read_text().splitlines()[0].lower()
    # no fuzz, so that a patch gone stale against the script fails here
    patched = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(GENERIC_KEPT)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    script = copy / "benches" / "cfdda" / "tempco.py"
    kept = run_script(tmp_path / "generic", "tempco_segment_generic.spice",
                      ["tempco_segment.sp"], script=script)
    fails(kept, "left under")
    assert run_script(tmp_path / "0p69", "tempco_segment_0p69.spice", ["tempco_segment.sp"],
                      script=script).returncode == 0


# decks it must refuse
@pytest.mark.parametrize("deck, says", [
    ("tempco_error.sp", "missing_vector"),
    ("tempco_failed_measure.sp", "failed"),
    ("tempco_unknown_cell.sp", "ngspice"),
    ("tempco_no_figures.sp", "no figures"),
    ("no_such_deck.sp", "no such deck"),
])
def test_a_bad_deck_fails(tmp_path, deck, says):
    fails(run_script(tmp_path, "tempco_segment_0p69.spice", ["tempco_segment.sp", deck]), says)


def test_outside_signoff_it_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "tempco_segment.sp")],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    fails(run, "SIGNOFF_HEADER")


# the bench against sign-off at tt_27_3v3, where 2 K off the card's 25 C moves the restored
# resistors by about -0.5 %. Each bound lies well inside a figure doubled or of the other sign:
# the ripple reads 0.03 to 0.46 mV here, the tail loss 0.035 points and the gain error near
# 0.3 %.
ROWS = {
    "quiescent_current": {"relative": 0.015},
    "trim_quiescent_current": {"relative": 0.015},
    "wake_time": {"relative": 0.015},
    "gain_phase_margin": {"absolute": 0.5},
    "x_loop_margin": {"absolute": 0.5},
    "follower_bandwidth": {"relative": 0.015},
    "falling_edge_faster": {"relative": 0.015},
    "slew_vs_hand": {"relative": 0.015},
    "slew_branch_ripple": {"absolute": 0.01, "relative": 0.1},
    "tail_loss": {"absolute": 0.01},
    "ok_trip_over_working_min": {"absolute": 0.01},
    "ok_trip_headroom": {"absolute": 0.01},
    "gain_error": {"absolute": 0.01},
}
BENCHES = ["follower", "gain", "powerdown", "trim", "step", "common_mode", "supply", "difference",
           "tempco", "tempco_supply"]
# the tempco bench runs the trim deck at codes 4 and 7 of 0 to 7, and the gain deck's
# current-feedback margin at gain 8 of 2, 4 and 8
SUBSET = {"trim_quiescent_current": [4, 7], "gain_phase_margin": [2]}


@pytest.fixture(scope="module")
def at_nominal(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("signoff")
    # no samples, so that gain_error_mismatch does not run the difference deck 40 times
    run = subprocess.run(["signoff", "sim", "signoff/cfdda.toml", *BENCHES, "--schematic",
                          "--corner", CORNER, "--samples", "0", "-j", "3", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    # a missed row exits 1 too; a void run leaves its rows without values, which the
    # comparison fails on
    assert run.returncode in (0, 1), run.stdout + run.stderr
    assert (out / "spec" / "values.csv").is_file(), run.stdout + run.stderr
    values = {}
    with open(out / "spec" / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            assert row["where"] == CORNER, row
            values.setdefault(row["row"], []).append(float(row["value"]))
    return values


@pytest.mark.parametrize("row", ROWS)
def test_the_bench_reads_sign_off_at_tt(at_nominal, row):
    signed = at_nominal.get(row)
    restored = at_nominal.get(f"tempco_{row}")
    assert signed and restored, (signed, restored)
    if row in SUBSET:
        signed = [signed[i] for i in SUBSET[row]]
    assert len(signed) == len(restored), (signed, restored)
    bound = ROWS[row]
    for old, new in zip(signed, restored):
        allowed = bound.get("absolute", 0) + bound.get("relative", 0) * abs(old)
        assert abs(new - old) <= allowed, f"{row}: {new} against {old}"


def test_the_restored_resistors_raise_the_current_at_27c(at_nominal):
    # without xhigh_po in the schematic there is nothing to restore, and the figures must agree
    _, counts = tempco.rename_instances((ROOT / "design" / "cfdda" / "cfdda.spice").read_text())
    signed = at_nominal["quiescent_current"][0]
    restored = at_nominal["tempco_quiescent_current"][0]
    if any(counts.values()):
        assert 1.001 < restored / signed < 1.015
    else:
        assert restored == pytest.approx(signed, rel=1e-9)
