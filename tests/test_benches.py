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
    pairs = [c for c in cells if c.name.startswith("pair_")]
    devices = sum(len([d for d in c.devices if not d.dummy]) for c in active)
    assert decks["devices.sp"].count("print dvgs_mv") == devices
    assert decks["pairs.sp"].count("print vos_uv") == len(pairs)
    for cell in active:
        assert f" {cell.name}\n" in decks["devices.sp"]
