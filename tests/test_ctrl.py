"""The CFDDA's trim and enable controller in Icarus and in ngspice."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "design", "cfdda", "cfdda_ctrl.v")
TESTBENCH = os.path.join(ROOT, "tests", "cfdda_ctrl_tb.v")
FAULTS = os.path.join(ROOT, "tests", "faults")
DECK = os.path.join(ROOT, "tests", "cases", "ctrl_cosim.sp")
LIBRARY = os.path.join(ROOT, "build", "ctrl", "cfdda_ctrl.so")
READY_COUNT = 4

CASES = [
    "reset_state", "enable", "trim_single_steps", "trim_large_move", "trim_request_change",
    "trim_skewed_bits", "trim_skewed_bits_low_first", "ready_count", "ready_needs_pd_low",
    "ok_drop_mid_count", "ok_fall_after_ready", "ok_glitch", "en_fall_clears_ready",
]


class RunError(Exception):
    pass


def run_testbench(folder, rtl=RTL, parameters=()):
    """compiles and runs the testbench on rtl; returns (case, None if it passed or the reason)"""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    if not os.path.isfile(rtl):
        raise RunError(f"no such file: {rtl}")
    image = os.path.join(folder, "tb.vvp")
    command = ["iverilog", "-g2012", "-o", image]
    command += [f"-Pcfdda_ctrl_tb.{name}={value}" for name, value in parameters]
    built = subprocess.run(command + [rtl, TESTBENCH], cwd=folder, capture_output=True,
                           text=True, timeout=120)
    if built.returncode != 0 or not os.path.isfile(image):
        raise RunError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    try:
        ran = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True,
                             timeout=120)
    except subprocess.TimeoutExpired:
        raise RunError("vvp ran past 120 s")
    if ran.returncode != 0:
        raise RunError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    results = []
    for line in ran.stdout.splitlines():
        if line.startswith("PASS "):
            results.append((line[5:].strip(), None))
        elif line.startswith("FAIL"):
            name, _, why = line[4:].strip().partition(":")
            results.append((name.strip(), why.strip() or line))
    return results


def check_all_pass(results):
    failures = [f"FAIL {name}: {why}" for name, why in results if why is not None]
    if failures:
        raise RunError("\n".join(failures))
    if [name for name, _ in results] != CASES:
        raise RunError(f"cases seen: {[name for name, _ in results]}")


@pytest.mark.parametrize("ready_count", [READY_COUNT, 3, 16])
def test_the_testbench_passes_every_case(tmp_path, ready_count):
    check_all_pass(run_testbench(str(tmp_path), parameters=[("READY_COUNT", ready_count)]))


def patched(tmp_path, name):
    copy = tmp_path / "design" / "cfdda" / "cfdda_ctrl.v"
    copy.parent.mkdir(parents=True)
    shutil.copy(RTL, copy)
    patch = os.path.join(FAULTS, f"ctrl_{name}.patch")
    assert os.path.isfile(patch), patch
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(tmp_path),
                           "-i", patch], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return str(copy)


@pytest.mark.parametrize("name, cases", [
    ("code_jumps", ["trim_large_move", "trim_request_change", "trim_skewed_bits",
                    "trim_skewed_bits_low_first"]),
    ("ready_ignores_ok", ["ready_count", "ok_drop_mid_count", "ok_fall_after_ready",
                          "ok_glitch"]),
    ("ok_clear_sync", ["ok_fall_after_ready", "ok_glitch"]),
    ("reset_pd_low", ["reset_state"]),
    ("en_not_synchronised", ["enable"]),
    ("trim_held_in_pd", ["trim_single_steps"]),
    ("ready_ignores_pd", ["ready_needs_pd_low", "en_fall_clears_ready"]),
])
def test_each_planted_fault_fails_its_cases(tmp_path, name, cases):
    rtl = patched(tmp_path, name)
    with open(rtl) as handle:
        assert handle.read() != open(RTL).read()
    results = run_testbench(str(tmp_path), rtl)
    failed = {name for name, why in results if why is not None}
    missed = [case for case in cases if case not in failed]
    assert not missed, f"{name} passed {missed}: {results}"
    with pytest.raises(RunError):
        check_all_pass(results)


def test_every_case_is_failed_by_some_fault():
    text = "".join(open(os.path.join(FAULTS, f)).read() for f in os.listdir(FAULTS)
                   if f.startswith("ctrl_"))
    assert [case for case in CASES if case not in text] == []


@pytest.mark.parametrize("kind", ["empty", "cut", "half", "missing"])
def test_a_garbled_or_missing_verilog_file_fails(tmp_path, kind):
    rtl = tmp_path / "cfdda_ctrl.v"
    source = open(RTL).read()
    text = {"empty": "", "cut": "module cfdda_ctrl (\n    input wire clk,\n",
            "half": source[:len(source) // 2], "missing": None}[kind]
    if text is None:
        with pytest.raises(RunError, match="no such file"):
            run_testbench(str(tmp_path), str(rtl))
        return
    rtl.write_text(text)
    with pytest.raises(RunError, match="iverilog failed"):
        run_testbench(str(tmp_path), str(rtl))


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="iverilog is not on PATH"):
        run_testbench(str(tmp_path))


def test_the_testbench_s_own_timeout_fails_the_run(tmp_path):
    results = run_testbench(str(tmp_path), parameters=[("MAX_CYCLES", 100)])
    assert ("timeout", "no end after 100 clocks") in results
    with pytest.raises(RunError, match="FAIL timeout"):
        check_all_pass(results)


# d_cosim takes the ports in the order of Verilator's model header. Verilator 5.046 puts the
# edge-sensitive inputs first (ok clears ready asynchronously), where 5.032 keeps the module's
# order; the module lists them in that order, so both agree with the decks.
COSIM_INPUTS = ["clk", "rst_n", "ok", "en", "req2", "req1", "req0"]
COSIM_OUTPUTS = ["pd", "t2", "t1", "t0", "ready"]


def built_library():
    if not os.path.isfile(LIBRARY):
        pytest.fail(f"{LIBRARY} is missing; make builds it")
    if os.path.getmtime(LIBRARY) < os.path.getmtime(RTL):
        pytest.fail(f"{LIBRARY} is older than {RTL}; run make")
    return LIBRARY


def test_the_library_s_port_order_is_the_deck_s():
    built_library()
    folder = os.path.join(ROOT, "build", "ctrl", "cfdda_ctrl_obj_dir")

    def ports(name):
        text = open(os.path.join(folder, name)).read()
        return re.findall(r"^VL_DATA\(\d+,(\w+),0,0\)$", text, re.M)

    assert ports("inputs.h") == COSIM_INPUTS, "the Verilator build orders the inputs otherwise"
    assert ports("outputs.h") == COSIM_OUTPUTS, "the Verilator build orders the outputs otherwise"
    deck = open(DECK).read()
    assert f"actrl [{' '.join(COSIM_INPUTS)}] [{' '.join(COSIM_OUTPUTS)}] ctrl" in deck


def test_the_controller_runs_in_ngspice(tmp_path):
    library = built_library()
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    text = open(DECK).read()
    assert text.count("CTRL_SO") == 2
    deck = tmp_path / "ctrl_cosim.sp"
    deck.write_text(text.replace('"CTRL_SO"', f'"{library}"'))
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    # ngspice goes on with every output at 0 when the library does not load
    assert out.returncode == 0, out.stdout + out.stderr
    assert not re.search(r"^(Error|Cannot open)", out.stdout + out.stderr, re.M), out.stdout
    edges = re.findall(r"^edge (\d+) pd (\S+) code (\S+) ready (\S+)$", out.stdout, re.M)
    assert len(edges) == 50, out.stdout + out.stderr
    pd = [float(e[1]) for e in edges]
    code = [float(e[2]) for e in edges]
    ready = [float(e[3]) for e in edges]
    times = {name: float(value) for name, value in
             re.findall(r"^(pd_fell|ready_rose|ready_fell) (\S+)$", out.stdout, re.M)}
    assert set(times) == {"pd_fell", "ready_rose", "ready_fell"}, out.stdout

    # edges at 0.5 us + k us; en rises at 5.2 us, so pd falls on the third edge, at 7.5 us
    assert pd[:7] == [1.0] * 7 and pd[7:] == [0.0] * 43
    assert 7.5e-6 < times["pd_fell"] < 7.6e-6

    # the request goes from 4 to 7 at 10.2 us: three edges to cross, then a step a clock
    assert code == pytest.approx([4] * 13 + [5, 6] + [7] * 35, abs=0.01)
    assert all(abs(b - a) < 1.01 for a, b in zip(code, code[1:]))

    # ok rises at 20.2 us: two edges of synchroniser, then READY_COUNT counted, so ready rises
    # at 21.5 us + READY_COUNT us; ok falls at 45.2 us, and ready with it before the next edge
    rose = (21.5 + READY_COUNT) * 1e-6
    assert ready == [0.0] * (21 + READY_COUNT) + [1.0] * (24 - READY_COUNT) + [0.0] * 5
    assert rose < times["ready_rose"] < rose + 0.1e-6
    assert 45.2e-6 < times["ready_fell"] < 45.22e-6
