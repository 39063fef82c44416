import os
import re
import subprocess
import sys
from fractions import Fraction

import klayout.db as db
import pytest

from aucor import check
from cells.library import CELLS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, CASES)
import layouts


def intent(name):
    return os.path.join(CASES, f"{name}.intent.toml")


def run(capsys, gds, intent_path, *options):
    code = check.main([str(gds), "--intent", intent_path, *options])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


@pytest.fixture
def draw(tmp_path):
    def write(name):
        build = CELLS.get(name) or layouts.CASES[name]
        path = tmp_path / f"{name}.gds"
        build().layout.write(str(path))
        return path
    return write


@pytest.mark.parametrize("name", sorted(CELLS))
def test_library_cell_passes_its_intent(name, draw, capsys):
    code, out, err = run(capsys, draw(name), os.path.join(ROOT, "cells", f"{name}.intent.toml"))
    assert (code, out, err) == (0, ["errors = 0"], [])


ACCEPTED = [
    ("mirror", "mirror"),
    ("centroid_x_5nm", "pair_n"),
    ("swapped_dummy", "swapped_dummy"),
    ("swapped_dummy_mirrored", "swapped_dummy"),
]


@pytest.mark.parametrize("case, intent_name", ACCEPTED, ids=[c for c, _ in ACCEPTED])
def test_accepted(case, intent_name, draw, capsys):
    code, out, err = run(capsys, draw(case), intent(intent_name))
    assert (code, out, err) == (0, ["errors = 0"], [])


REFUSED = [
    ("rail_dummies", "rail_dummies", ["dummy: row A B at (0.79, 0.5): dummy net VDD is not the well net S of its pfets"]),
    ("rail_dummies", "rail_dummies_on_source", [
        "dummy: row A B, left end: gate at (0.79, 0.5) on VDD with outer diffusion on VDD is not a dummy on S",
        "dummy: row A B, right end: gate at (12.4, 0.5) on VDD with outer diffusion on VDD is not a dummy on S"]),
    ("mirror_no_left_dummy", "mirror", [
        "dummy: row A B, left end: gate at (0.79, 0.5) on G with outer diffusion on VSS is not a dummy on VSS"]),
    ("ring_cut_tap", "pair_n", ["ring: no closed ring on tap of net VSS around A at",
                                "ring: no closed ring on tap of net VSS around B at"]),
    ("ring_cut_met1", "pair_n", ["ring: no closed ring on met1 of net VSS around A at",
                                 "ring: no closed ring on met1 of net VSS around B at"]),
    ("centroid_x_10nm", "pair_n", ["differ by dx = -10.0 nm, dy = 0.0 nm"]),
    ("centroid_y_10nm", "pair_n", ["differ by dx = 0.0 nm, dy = -10.0 nm"]),
    ("centroid_x_6p25nm", "pair_n", ["differ by dx = -6.25 nm, dy = 0.0 nm"]),
]


@pytest.mark.parametrize("case, intent_name, expected", REFUSED, ids=[f"{c}-{i}" for c, i, _ in REFUSED])
def test_refused(case, intent_name, expected, draw, capsys):
    code, out, err = run(capsys, draw(case), intent(intent_name))
    assert code == 1 and err == []
    assert out[-1] == f"errors = {len(expected)}"
    for line, phrase in zip(out, expected):
        assert phrase in line, line


@pytest.mark.parametrize("case", ["swapped_dummy", "swapped_dummy_mirrored"])
def test_swapped_dummy_has_its_outer_diffusion_on_klayouts_drain(case, draw):
    layout = db.Layout()
    layout.read(str(draw(case)))
    extraction = check.Extraction(layout, layout.top_cell())
    right = max(extraction.transistors, key=lambda t: t.centre2())
    assert right.gate == {"VDD"}
    assert (right.source, right.drain) == ({"S"}, {"VDD"})
    # both dummies are drawn with their source on VDD, the outer side
    dummies = [d for d in layouts.swapped_dummy().devices if d.dummy]
    assert [(d.source, d.drain) for d in dummies] == [("VDD", "S")] * 2


def test_worst_centroid_pair_is_reported_in_either_order(draw, capsys):
    code, out, _ = run(capsys, draw("three_devices"), intent("three_devices"))
    assert code == 1 and out[-1] == "errors = 2"
    assert out[0] == "centroid: A (9.175, 0.5) and C (9.185, 0.5) differ by dx = 10.0 nm, dy = 0.0 nm"
    assert out[1] == "centroid: C (9.185, 0.5) and A (9.175, 0.5) differ by dx = -10.0 nm, dy = 0.0 nm"


def test_centroid_error_matches_the_drawn_fingers(draw, capsys):
    # gate centres are at 0.29 + 0.5 + 1.29 i um; A at i = 1, 2, 7, 8 with i = 8 moved 25 nm
    # right, B at i = 3 to 6, and every channel spans y = 0 to 1 um
    a = (Fraction("2.08") + Fraction("3.37") + Fraction("9.82") + Fraction("11.135")) / 4
    b = (Fraction("4.66") + Fraction("5.95") + Fraction("7.24") + Fraction("8.53")) / 4
    _, out, _ = run(capsys, draw("centroid_x_6p25nm"), intent("pair_n"))
    match = re.fullmatch(r"centroid: A \((\S+), (\S+)\) and B \((\S+), (\S+)\) differ by "
                         r"dx = (\S+) nm, dy = (\S+) nm", out[0])
    assert match, out[0]
    ax, ay, bx, by, dx, dy = (Fraction(value) for value in match.groups())
    assert (ax, ay, bx, by) == (a, Fraction(1, 2), b, Fraction(1, 2))
    assert (dx, dy) == ((b - a) * 1000, 0) == (Fraction("-6.25"), 0)


# inputs that cannot be judged

def no_shapes(path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(path))


def two_tops(path):
    layout = layouts.mirror().layout
    layout.create_cell("other").shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))


UNREADABLE = [
    ("zero bytes", lambda path: path.write_bytes(b""), (), "is empty (zero bytes)"),
    ("no shapes", no_shapes, (), "has no shapes"),
    ("missing", lambda path: None, (), "no GDS at"),
    ("not a GDS", lambda path: path.write_text("[device.A]\n"), (), "cannot read"),
    ("cell not in the GDS", lambda path: layouts.mirror().layout.write(str(path)),
     ("--cell", "nope"), "has no cell nope"),
    ("several top cells", two_tops, (), "several top cells (mirror, other)"),
]


@pytest.mark.parametrize("what, make, options, message", UNREADABLE, ids=[u[0] for u in UNREADABLE])
def test_unreadable_layout(what, make, options, message, tmp_path, capsys):
    path = tmp_path / "case.gds"
    make(path)
    code, out, err = run(capsys, path, intent("mirror"), *options)
    assert (code, out, len(err)) == (2, [], 1)
    assert message in err[0]


BAD_INTENTS = [
    ("garbled", "not valid TOML"),
    ("missing_key", "row 1: missing key 'dummy'"),
    ("no_rules", "incomplete"),
    ("unknown_key", "ring 1: unknown key 'closed'"),
    ("wrong_type", "diffusion must be a list"),
    ("undeclared_device", "device 'B' is not declared"),
    ("bad_net_name", "'G A' is not a net name"),
    ("unknown_net", "net VDD named in the intent has no label"),
    ("no_transistor", "device C (gate GA, diffusion DB VSS) has no transistor"),
    ("absent", "cannot read intent"),
]


@pytest.mark.parametrize("name, message", BAD_INTENTS, ids=[b[0] for b in BAD_INTENTS])
def test_bad_intent(name, message, draw, capsys):
    code, out, err = run(capsys, draw("pair_n_w1_l1_f8"), intent(name))
    assert (code, out, len(err)) == (2, [], 1)
    assert message in err[0]


def test_command_line(draw):
    gds = draw("pair_n_w1_l1_f8")
    command = [sys.executable, "-m", "aucor", "check", str(gds)]
    environment = {**os.environ, "PYTHONPATH": ROOT}
    passed = subprocess.run(command + ["--intent", os.path.join(ROOT, "cells", "pair_n_w1_l1_f8.intent.toml")],
                            capture_output=True, text=True, env=environment)
    assert (passed.returncode, passed.stdout) == (0, "errors = 0\n")
    unnamed = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert unnamed.returncode == 2 and "--intent" in unnamed.stderr
