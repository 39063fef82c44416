import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "aucor")


def test_committed_decks_equal_generator_output(tmp_path):
    sys.path.insert(0, DECKS)
    import make_decks

    for name, text in make_decks.decks().items():
        with open(os.path.join(DECKS, name)) as handle:
            committed = handle.read()
        title, rest = text.split("\n", 1)
        assert committed.split("\n", 2)[0] == title
        assert committed.split("\n", 2)[2] == rest, f"{name} differs from make_decks.py"


def test_every_device_and_pair_is_measured():
    sys.path.insert(0, DECKS)
    import make_decks
    from cells.library import CELLS

    cells = [build() for build in CELLS.values()]
    decks = make_decks.decks()
    active = [c for c in cells if any(not d.dummy for d in c.devices)]
    devices = sum(len([d for d in c.devices if not d.dummy]) for c in active)
    assert decks["devices.sp"].count("print dvgs_mv") == devices

    # one pair a two-device pair, four in the quad, each output against the diode in a mirror
    expected = 0
    for cell in cells:
        count = len([d for d in cell.devices if not d.dummy])
        if cell.name.startswith("pair_"):
            expected += 1
        elif cell.name.startswith("quad_"):
            expected += 4
        elif cell.name.startswith("mirror_"):
            expected += count - 1
    assert decks["pairs.sp"].count("print vos_uv") == expected
    for cell in active:
        assert f"* {cell.name}\n" in decks["devices.sp"]
    for text in ("quad_p_w1_l1_f8 MP1 MP4", "quad_p_w1_l1_f8 MP2 MP3",
                 "mirror_n_w2_l1_1to2to4_u2_2row M0 M2"):
        assert f"echo {text}\n" in decks["pairs.sp"]


def test_stack_levels_are_measured_alone():
    sys.path.insert(0, DECKS)
    import make_decks
    from aucor import cascode_stack

    lines = []
    cell = cascode_stack("nfet", 2, [1, 0.5, 2], 1)
    measured = make_decks.measure(lines, 1, cell)
    assert [device.name for _, device in measured] == ["M1", "M2", "M3"]
    # ports D G1 G2 G3 N1 N2 S B: the level's gate on the sweep, its lower node on the
    # rail, its upper node sensed, everything above at mid
    assert "Xc1_m1 mid gn 0 0 d1_m1 mid 0 0 " in "\n".join(lines)
    assert "Xc1_m2 mid 0 gn 0 0 d1_m2 0 0 " in "\n".join(lines)
    assert "Xc1_m3 d1_m3 0 0 gn 0 0 0 0 " in "\n".join(lines)


def test_mirror_drains_follow_the_gate():
    sys.path.insert(0, DECKS)
    import make_decks
    from aucor import mirror_array

    lines = []
    make_decks.measure(lines, 1, mirror_array("nfet", 2, 1, [1, 4]))
    assert lines[1:] == ["Xc1 d1_g d1_d1 0 mirror_n_w2_l1_1to4", "Vd1_g gn d1_g 0", "Vd1_d1 gn d1_d1 0"]
