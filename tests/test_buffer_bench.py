"""The buffer bench's Tian probe and its margins, checked on a loop whose gain is known."""
import cmath
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "cfdda", "buffer.sp")
CASE = os.path.join(ROOT, "tests", "cases", "known_loop.spice")


def loop(f, a0, poles):
    t = complex(a0)
    for p in poles:
        t /= 1 + 1j * f / p
    return t


def bisect(fn, lo, hi):
    """fn(lo) > 0 > fn(hi), on a log scale"""
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if fn(mid) > 0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def expected(a0, poles):
    ugf = bisect(lambda f: abs(loop(f, a0, poles)) - 1, 1e3, 1e8)
    pm = 180 + math.degrees(sum(-math.atan(ugf / p) for p in poles))
    phase = lambda f: 180 + math.degrees(sum(-math.atan(f / p) for p in poles))
    if phase(1e8) < 0:
        f180 = bisect(phase, 1e3, 1e8)
        gm = -20 * math.log10(abs(loop(f180, a0, poles)))
    else:
        gm = -20 * math.log10(abs(loop(1e8, a0, poles)))
    return pm, ugf / 1e3, gm


def run(tmp_path, params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with open(BENCH) as handle:
        body = handle.read().split("\n", 1)[1]
    deck = tmp_path / "run.sp"
    deck.write_text("* buffer bench on a known loop\n.param vdd=3.3\n"
                    f".include {CASE}\n.param {params}\n" + body)
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert out.returncode == 0, out.stdout + out.stderr
    figures = {}
    for name in ("pm_deg", "ugf_khz", "gm_db"):
        figures[name] = [float(v) for v in re.findall(rf"^{name} = (\S+)", out.stdout, re.M)]
        assert len(figures[name]) == 4, f"{name}: {figures[name]}\n{out.stdout}"
    return figures


@pytest.mark.parametrize("a0, poles", [
    (1000, (1e3, 2e6, 10e6)),      # phase crosses -180 degrees below 100 MHz
    (300, (1e3, 500e3)),           # two poles: never crosses, so gm_db is the bound at 100 MHz
])
def test_margins_match_the_known_loop(tmp_path, a0, poles):
    p = list(poles) + [1e12] * (3 - len(poles))
    figures = run(tmp_path, f"a0={a0} p1={p[0]} p2={p[1]} p3={p[2]}")
    # code 0 has the loop's own gain, code 4 (T2 at VDD) twice that, and the runs near the top
    # and the bottom stay at code 4; the stand-in's OUT is a source, so their load is no matter
    for i, gain in enumerate((a0, 2 * a0, 2 * a0, 2 * a0)):
        pm, ugf, gm = expected(gain, poles)
        assert figures["pm_deg"][i] == pytest.approx(pm, abs=0.5)
        assert figures["ugf_khz"][i] == pytest.approx(ugf, rel=0.01)
        assert figures["gm_db"][i] == pytest.approx(gm, abs=0.4)
    # the doubled gain reads a higher crossover and less margin, in that order
    assert figures["ugf_khz"][1] > 1.5 * figures["ugf_khz"][0]
    assert figures["pm_deg"][1] < figures["pm_deg"][0]
