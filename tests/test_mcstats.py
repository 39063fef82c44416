"""The mismatch statistics script: a hand-computed case, the pick of the greater side in both
orders, and its refusals of missing, garbled, doubled, non-finite and voided sample logs."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design", "cfdda"))
import mcstats  # noqa: E402

CASES_FILE = os.path.join(ROOT, "tests", "cases", "mcstats_cases.txt")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The written cases, each sample's log put where signoff sim leaves it:
    CASE/c_sample_K/run.log"""
    root = tmp_path_factory.mktemp("mcstats")
    logs = {}
    with open(CASES_FILE) as f:
        for line in f:
            if line.startswith("== "):
                case, k = line.split()[1:]
                logs[root / case / f"c_sample_{k}"] = []
            elif not line.startswith("#"):
                logs[list(logs)[-1]].append(line)
    for folder, lines in logs.items():
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(lines))
    return root


@pytest.fixture
def run(cases):
    def run(case, samples):
        return mcstats.stats(mcstats.sample_values(str(cases / case), "vos_mv", "c", samples))
    return run


def test_four_samples_against_the_hand_figures(run):
    # 1, 2, 3, 4: mean 2.5, sample sigma sqrt(5/3) = 1.29099, mean + 3 sigma = 6.37298
    s = run("hand", 4)
    assert s["n"] == 4
    assert s["mean"] == pytest.approx(2.5, abs=1e-12)
    assert s["sigma"] == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert s["hi"] == pytest.approx(6.372983, abs=1e-6)
    assert s["lo"] == pytest.approx(-1.372983, abs=1e-6)
    assert s["worst"] == pytest.approx(6.372983, abs=1e-6)


def test_the_greater_side_is_picked_in_both_orders(run):
    assert run("negative", 4)["worst"] == pytest.approx(-6.372983, abs=1e-6)
    assert mcstats.stats([1.0, 2.0, 3.0, 4.0])["worst"] > 0
    assert mcstats.stats([4.0, 3.0, 2.0, 1.0])["worst"] > 0
    assert mcstats.stats([-4.0, -3.0, -2.0, -1.0])["worst"] < 0


def test_sigma_is_the_sample_sigma_not_the_population_one():
    # two values 0 and 2: n - 1 gives sqrt(2), n would give 1
    assert mcstats.stats([0.0, 2.0])["sigma"] == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("case, samples, words", [
    ("hand", 5, "no such log"),
    ("garbled", 2, "unparsed"),
    ("error", 2, "ngspice error"),
    ("twice", 2, "expected one"),
    ("nan", 2, "unparsed"),
    ("absent", 2, "no line"),
    ("inf", 2, "not finite"),
    ("hand", 1, "at least two"),
])
def test_bad_sample_logs_fail(run, case, samples, words):
    with pytest.raises(mcstats.StatsError, match=words):
        run(case, samples)


def test_the_command_fails_with_exit_1_on_a_missing_folder(cases, capsys):
    rc = mcstats.main([str(cases / "nokit"), "vos_mv", "--corner", "c", "--samples", "2"])
    assert rc == 1
    assert "no such log" in capsys.readouterr().err


def test_the_command_prints_the_hand_case(cases, capsys):
    rc = mcstats.main([str(cases / "hand"), "vos_mv", "--corner", "c", "--samples", "4"])
    assert rc == 0
    out = capsys.readouterr().out
    assert "4 samples: mean 2.5000, sigma 1.2910" in out
    assert "3sigma figure 6.3730" in out
