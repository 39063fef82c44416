"""The short-against-full comparison of the CFDDA benches, on written run logs."""
import os
import stat
import sys
import textwrap

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design", "cfdda"))
import forms  # noqa: E402

# kind, a full value, the tolerance at that value worked by hand
KINDS = [
    ("phase", 60.0, 0.5),
    ("bandwidth", 140.0, 1.4),
    ("time", 65.0, 0.65),
    ("current", 20.0, 0.2),
    ("capacitance", 10.0, 0.1),
    ("slew", 2.0, 0.02),
    ("ratio", 1.3, 0.013),
    ("gain", 8.0, 0.008),
    ("gain_error", 0.2, 0.02),
    ("percent_of_current", 25.0, 1.0),
    ("decibel", 35.0, 0.5),
    ("volt", 0.175, 0.002),
    ("millivolt", 10.0, 0.2),
    ("ripple", 0.4, 0.05),
    ("exact", 4.0, 0.0),
]


def write_run(folder, bench, corner, text):
    log = folder / "spec" / bench / corner / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(textwrap.dedent(text))
    return log


def supply_log(over, headroom):
    return f"trip_over_min_v = {over:.10e}\ntrip_headroom_v = {headroom:.10e}\n"


# tolerances
def test_every_kind_has_a_tolerance_and_a_case_here():
    used = {kind for figures in forms.FIGURES.values() for kind in figures.values()}
    assert used <= set(forms.TOLERANCES)
    assert {kind for kind, _, _ in KINDS} == set(forms.TOLERANCES)


@pytest.mark.parametrize("kind, full, bound", KINDS)
def test_each_kind_just_inside_and_just_past_in_both_directions(kind, full, bound):
    assert forms.tolerance(kind, full) == pytest.approx(bound, rel=1e-12)
    step = bound or 1e-9  # exact: equal passes, any difference fails
    for sign in (1, -1):  # short above full, then below
        assert forms.passes(kind, full + sign * 0.99 * bound, full)
        assert not forms.passes(kind, full + sign * 1.01 * step, full)


def test_only_the_absolute_floor_passes_a_branch_that_is_off():
    # 3 pA against 3.8 pA: 1 % of 3e-6 uA is far below the 1e-6 uA floor
    assert forms.passes("current", 3.8e-6, 3e-6)
    assert not forms.passes("current", 4.2e-6, 3e-6)
    # 1.04 mV against 1 mV: 2 % is 0.02 mV, the floor 0.05 mV
    assert forms.passes("millivolt", 1.04, 1.0)
    assert not forms.passes("millivolt", 1.06, 1.0)


def test_only_the_relative_part_passes_a_large_value():
    # 10.15 mV against 10 mV: past the 0.05 mV floor, within 2 % (0.2 mV)
    assert forms.passes("millivolt", 10.15, 10.0)
    assert not forms.passes("millivolt", 10.25, 10.0)
    assert forms.passes("current", 19.85, 20.0)
    assert not forms.passes("current", 19.75, 20.0)


# reading a run log
def test_print_lines_are_read_in_order_and_meas_lines_left(tmp_path):
    log = write_run(tmp_path, "buffer", "c", """\
        ugf                 =  7.428092e+05
        pm_deg              =  9.900000e+01 at=  1.000000e+05
        pm_deg = 6.4467500000e+01
        abcdefghijklmnopqrs =  1.000000e+00
        pm_deg = 7.7880900000e+01
        settle_lo_mv = -8.500000000e-03
        """)
    found = forms.read_figures(log, ["pm_deg", "settle_lo_mv"])
    assert found == {"pm_deg": [64.4675, 77.8809], "settle_lo_mv": [-8.5e-3]}

    # the 19-character name that meas pads with one space only
    log.write_text(log.read_text() + "abcdefghijklmnopqrs = 2.0\n")
    assert forms.read_figures(log, ["abcdefghijklmnopqrs"]) == {"abcdefghijklmnopqrs": [2.0]}


@pytest.mark.parametrize("text, words", [
    ("pm_deg = 6.4e+01\n", r"no line 'NAME = number' for ugf_khz"),
    ("pm_deg              =  6.4e+01\nugf_khz = 1.0e+02\n", "for pm_deg$"),
    ("pm_deg = 6.4e+01\nugf_khz = 7.4e+0x2\n", r"line 2: ugf_khz is not a finite number"),
    ("pm_deg = nan\nugf_khz = 1.0e+02\n", r"line 1: pm_deg is not a finite number"),
    ("pm_deg = 6.4e+01\nugf_khz = -inf\n", r"line 2: ugf_khz is not a finite number"),
    ("pm_deg = 1e999\nugf_khz = 1.0e+02\n", r"line 1: pm_deg is not a finite number"),
    ("pm_deg = \nugf_khz = 1.0e+02\n", r"line 1: pm_deg is not a finite number"),
    ("pm_deg =  6.4e+01\nugf_khz = 1.0e+02\n", r"line 1: pm_deg is not a finite number"),
    ("", "the log is empty"),
    ("\n  \n", "the log is empty"),
])
def test_bad_logs_fail(tmp_path, text, words):
    log = write_run(tmp_path, "buffer", "c", text)
    with pytest.raises(forms.FormsError, match=words) as caught:
        forms.read_figures(log, ["pm_deg", "ugf_khz"])
    assert str(log) in str(caught.value)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(forms.FormsError, match="no such log"):
        forms.read_figures(tmp_path / "run.log", ["pm_deg"])


# comparing two runs
def test_compare_gives_one_result_per_value(tmp_path):
    write_run(tmp_path / "short", "supply", "c", supply_log(-0.1290, 0.1754))
    write_run(tmp_path / "full", "supply", "c", supply_log(-0.1291, 0.1730))
    results = forms.compare(tmp_path / "short", tmp_path / "full", "supply", "c")
    assert [(result.figure, result.index, result.passed) for result in results] == [
        ("trip_over_min_v", 0, True), ("trip_headroom_v", 0, False)]
    assert results[1].difference == pytest.approx(0.0024)
    assert results[1].tolerance == 0.002


def test_differing_counts_of_a_looped_figure_fail(tmp_path):
    looped = supply_log(-0.1, 0.17) + "trip_headroom_v = 0.17\n"
    write_run(tmp_path / "short", "supply", "c", looped)
    write_run(tmp_path / "full", "supply", "c", supply_log(-0.1, 0.17))
    results = forms.compare(tmp_path / "short", tmp_path / "full", "supply", "c")
    assert [result.passed for result in results] == [True, False]
    assert results[1].note == "printed 2 times in the short form and 1 times in the full form"


# worst corners
CONFIG = """\
    include = "limits.toml"

    [[spec]]
    name = "margin"
    figure = "gain.pm_deg"
    min = 45

    [[spec]]
    name = "tracking"
    figure = "trim.isb_error_pct"
    min = -10
    max = 30
    stretch = true

    [[spec]]
    name = "mismatch"
    figure = "difference.gain_error_pct"
    samples = 40
    statistic = "3sigma"
    max = 3

    [[spec]]
    name = "swing_high"
    figure = "swing.high_headroom_v"
    max = 0.3
    """

LIMITS = """\
    [[spec]]
    name = "iq"
    figure = "follower.iq_ua"
    max = 30
    """

# each row's lines, the worst first; tracking's worst is -8 (2 from its min), not 25 (5 from
# its max)
VALUES = [
    ("iq", "ss_m40_3v0", 25), ("iq", "tt_27_3v3", 20), ("iq", "ff_85_3v6", 22),
    ("margin", "ff_85_3v6", 50), ("margin", "tt_27_3v3", 70), ("margin", "ss_m40_3v0", 60),
    ("tracking", "ff_m40_3v0", -8), ("tracking", "tt_27_3v3", 10), ("tracking", "ss_85_3v0", 25),
    ("mismatch", "tt_27_3v3, 3sigma of 40 samples", -0.4),
    ("mismatch", "tt_27_3v3, 3sigma of 40 samples", 1.2),
]


@pytest.fixture
def spec(tmp_path, monkeypatch):
    """Writes the configuration and values.csv; includes are read from the project's root."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cfdda.toml").write_text(textwrap.dedent(CONFIG))
    (tmp_path / "limits.toml").write_text(textwrap.dedent(LIMITS))

    def spec(lines):
        table = "".join(f'{row},"{where}",{value},,schematic\n' for row, where, value in lines)
        (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + table)
        return str(tmp_path / "values.csv"), str(tmp_path / "cfdda.toml")
    return spec


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_the_worst_corner_of_a_max_a_min_and_a_two_sided_row(spec, order):
    lines = VALUES if order == "worst first" else VALUES[::-1]
    corners = forms.worst_corners(*spec(lines))
    assert corners["follower"] == ["tt_27_3v3", "ss_m40_3v0"]
    assert corners["gain"] == ["tt_27_3v3", "ff_85_3v6"]
    assert corners["trim"] == ["tt_27_3v3", "ff_m40_3v0"]
    assert corners["difference"] == ["tt_27_3v3"]  # its only row is sampled
    assert corners["step"] == ["tt_27_3v3"]  # no row
    assert "swing" not in corners  # no figures to compare, so its missing row is no matter


def test_a_row_worst_at_the_nominal_corner_is_not_listed_twice(spec):
    lines = [line for line in VALUES if line[0] != "iq"] + [("iq", "tt_27_3v3", 29)]
    assert forms.worst_corners(*spec(lines))["follower"] == ["tt_27_3v3"]


def test_a_row_without_a_value_fails(spec):
    with pytest.raises(forms.FormsError, match="row margin has no value"):
        forms.worst_corners(*spec([line for line in VALUES if line[0] != "margin"]))


def test_a_bench_left_out_needs_no_values(spec):
    lines = [line for line in VALUES if line[0] == "iq"]
    assert forms.worst_corners(*spec(lines), ["follower"]) == {
        "follower": ["tt_27_3v3", "ss_m40_3v0"]}


def test_a_nominal_row_at_conditions_fails(spec):
    # signoff writes a bare corner name for a nominal row and adds a row's "at" conditions
    # ("tt_27_3v3 vdd=3.0"), which no corner alone can run
    lines = VALUES + [("iq", "tt_27_3v3 vdd=3.0", 21)]
    with pytest.raises(forms.FormsError, match="'tt_27_3v3 vdd=3.0', which is not a corner name"):
        forms.worst_corners(*spec(lines))


# the command
@pytest.fixture
def folders(tmp_path):
    short, full = tmp_path / "short", tmp_path / "full"
    write_run(short / "supply", "supply", "tt_27_3v3", supply_log(-0.129, 0.175))
    write_run(full / "supply", "supply", "tt_27_3v3", supply_log(-0.1291, 0.1751))
    write_run(short / "supply", "supply", "ss_m40_3v0", supply_log(-0.2, 0.3))
    write_run(full / "supply", "supply", "ss_m40_3v0", supply_log(-0.2, 0.3))
    return short, full


def test_the_command_passes_a_clean_comparison(folders, capsys):
    assert forms.main(["compare", *map(str, folders)]) == 0
    out = capsys.readouterr().out
    assert "supply  tt_27_3v3   trip_headroom_v  0.175   0.1751   -0.0001     0.002" in out
    assert "supply  ss_m40_3v0  trip_over_min_v  -0.2    -0.2     0           0.002" in out
    assert out.splitlines()[-1] == "4 values compared, 0 failed"


def test_the_command_fails_on_a_value_past_its_tolerance(folders, capsys):
    write_run(folders[1] / "supply", "supply", "ss_m40_3v0", supply_log(-0.2, 0.303))
    assert forms.main(["compare", *map(str, folders)]) == 1
    out = capsys.readouterr().out
    assert "FAIL supply ss_m40_3v0 trip_headroom_v: short 0.3, full 0.303" in out
    assert out.splitlines()[-1] == "4 values compared, 1 failed"


def test_the_command_fails_on_a_run_in_one_form_only(folders, capsys):
    write_run(folders[0] / "supply", "supply", "ff_85_3v0", supply_log(-0.2, 0.3))
    assert forms.main(["compare", *map(str, folders)]) == 1
    assert f"FAIL supply ff_85_3v0: no run in {folders[1]}" in capsys.readouterr().out


def test_the_command_fails_when_nothing_is_compared(folders, tmp_path, capsys):
    assert forms.main(["compare", *map(str, folders), "--bench", "gain"]) == 1
    assert forms.main(["compare", str(tmp_path / "short"), str(tmp_path / "none")]) == 1
    captured = capsys.readouterr()
    assert "0 values compared, 0 failed" in captured.out
    assert "none: there is no such folder" in captured.err


def test_run_calls_signoff_sim_in_both_forms(spec, tmp_path, monkeypatch, capsys):
    """A stand-in signoff on PATH records its command and prints 1.0 for every figure."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "cfdda.toml").write_text(textwrap.dedent(CONFIG))
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text(textwrap.dedent(f"""\
        #!{sys.executable}
        import os, shutil, sys
        sys.path.insert(0, {os.path.join(ROOT, "design", "cfdda")!r})
        import forms
        args = sys.argv[1:]
        bench, out = args[2], args[args.index("--out") + 1]
        with open("commands.txt", "a") as stream:
            stream.write(" ".join(args) + "\\n")
        shutil.rmtree(out, ignore_errors=True)
        for corner in args[args.index("--corner") + 1].split(","):
            os.makedirs(f"{{out}}/spec/{{bench}}/{{corner}}")
            with open(f"{{out}}/spec/{{bench}}/{{corner}}/run.log", "w") as stream:
                stream.writelines(f"{{name}} = 1.0\\n" for name in forms.FIGURES[bench])
        sys.exit(int(os.environ.get("FAKE_STATUS", "0")))
        """))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    values, _ = spec(VALUES)

    assert forms.main(["run", "--worst-from", values, "--bench", "follower", "difference",
                       "--out", "o", "-j", "4"]) == 0
    command = "sim signoff/cfdda.toml {} --schematic --samples 0 --corner {} --out o/{}/{}"
    assert (tmp_path / "commands.txt").read_text().splitlines() == [
        command.format("follower", "tt_27_3v3,ss_m40_3v0", "short", "follower") + " -j 4",
        command.format("follower", "tt_27_3v3,ss_m40_3v0", "full", "follower")
        + " -D form=full -j 4",
        command.format("difference", "tt_27_3v3", "short", "difference") + " -j 4",
        command.format("difference", "tt_27_3v3", "full", "difference") + " -D form=full -j 4",
    ]
    out = capsys.readouterr().out
    assert out.startswith("Row mismatch is left out of the corners: it is judged over 40 mismatch")
    assert out.splitlines()[-1] == "13 values compared, 0 failed"

    monkeypatch.setenv("FAKE_STATUS", "1")
    assert forms.main(["run", "--worst-from", values, "--bench", "difference", "--out", "o"]) == 1
    out = capsys.readouterr().out
    assert "FAIL difference: signoff sim signoff/cfdda.toml difference" in out
    assert "exited 1; see o/short/difference.signoff.txt" in out
    assert out.splitlines()[-1] == "7 values compared, 2 failed"


def test_run_takes_the_benches_with_a_short_form_by_default(spec, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(forms, "simulate",
                        lambda bench, corners, form, out, jobs: calls.append((bench, form)) or "")
    monkeypatch.setattr(forms, "compare_folders", lambda short, full, benches: [])
    values, config = spec(VALUES)
    monkeypatch.setattr(forms, "CONFIG", config)
    assert forms.main(["run", "--worst-from", values]) == 1  # nothing compared
    assert calls == [(bench, form) for bench in forms.SHORT_FORMS for form in ("short", "full")]
