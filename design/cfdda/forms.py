"""Each bench's figures in its short form against the same figures in its full form."""
import argparse
import collections
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

from mcstats import NUMBER

CONFIG = "signoff/cfdda.toml"
NOMINAL = "tt_27_3v3"

# the benches whose decks take full_form, which the run command runs in both forms
SHORT_FORMS = ["difference", "step", "powerup", "trim_step", "ok_mismatch"]

# figures compared, bench -> {figure: kind}; the benches with one form are here too, so that
# compare can hold two runs of them against each other after a change to a deck
FIGURES = {
    "follower": {
        "iq_ua": "current",
        "bw_khz": "bandwidth",
        "pm_deg": "phase",
    },
    "gain": {
        "gain": "gain",
        "bw_khz": "bandwidth",
        "pm": "phase",
        "pm_deg": "phase",
        "x_loop_pm_deg": "phase",
        "xpm": "phase",
        "bw_ratio": "ratio",
    },
    "trim": {
        "iq_ua": "current",
        "iout_ua": "current",
        "isb_error_pct": "percent_of_current",
        "isb_own_ua": "current",
        "own_error_pct": "percent_of_current",
        "pm_deg": "phase",
    },
    "buffer": {
        "iq_ua": "current",
        "pm_deg": "phase",
        "ugf_khz": "bandwidth",
        "gm_db": "decibel",
    },
    "step": {
        "cz_pf": "capacitance",
        "i0_ua": "current",
        "hand_vus": "slew",
        "thr_vus": "slew",
        "slew_rise_vus": "slew",
        "slew_fall_vus": "slew",
        "slew_ratio": "ratio",
        "fall_over_rise": "ratio",
        "settle_rise_us": "time",
        "settle_fall_us": "time",
        "lag_change_mv": "millivolt",
        "ripple_mv": "ripple",
        "iextra_ua": "current",
    },
    "difference": {
        "ring_mv": "millivolt",
        "ge1": "gain_error",
        "ge2": "gain_error",
        "settle_hi_mv": "millivolt",
        "settle_lo_mv": "millivolt",
        "ge_t": "gain_error",
        "gain_error_pct": "gain_error",
    },
    "powerdown": {
        "ipd_na": "current",
        "wake_a_us": "time",
        "margin_a_us": "time",
        "peak_a_mv": "millivolt",
        "wake_b_us": "time",
        "margin_b_us": "time",
        "peak_b_mv": "millivolt",
        "wake_c_us": "time",
        "margin_c_us": "time",
        "peak_c_mv": "millivolt",
        "margin_d_us": "time",
        "wake_us": "time",
        "ready_margin_us": "time",
        "peak_mv": "millivolt",
    },
    "powerup": {
        "ready_margin_us": "time",
        "ok_trip_v": "volt",
    },
    "trim_step": {
        "code_step_max": "exact",
        "code_4": "exact",
        "code_0": "exact",
        "glitch_34_mv": "millivolt",
        "glitch_70_mv": "millivolt",
    },
    "supply": {
        "trip_over_min_v": "volt",
        "trip_headroom_v": "volt",
    },
    "ok_mismatch": {
        "ok_rest_v": "volt",
        "iq_rest_ua": "current",
        "ok_trip_down_v": "volt",
        "ok_margin_v": "volt",
    },
}

# kind -> bounds on |short - full| in the unit that the bench prints. A difference passes within
# the larger of the absolute bound and the relative bound times |full|. Currents are in uA, so
# their floor is 1 pA, which keeps a branch that is off (a few pA) from failing on noise.
TOLERANCES = {
    "phase": {"absolute": 0.5},
    "bandwidth": {"relative": 0.01},
    "time": {"relative": 0.01},
    "current": {"absolute": 1e-6, "relative": 0.01},
    "capacitance": {"relative": 0.01},
    "slew": {"relative": 0.01},
    "ratio": {"relative": 0.01},
    "gain": {"relative": 0.001},
    "gain_error": {"absolute": 0.02},  # percentage points
    "percent_of_current": {"absolute": 1.0},  # percentage points
    "decibel": {"absolute": 0.5},
    "volt": {"absolute": 0.002},
    "millivolt": {"absolute": 0.05, "relative": 0.02},
    "ripple": {"absolute": 0.05},
    "exact": {"absolute": 0},
}

Result = collections.namedtuple(
    "Result", "bench corner figure index short full difference tolerance passed note",
    defaults=("",))


class FormsError(Exception):
    pass


def read_figures(run_log_path, names):
    """{name: [values in print order]} from the lines "name = value" that ngspice's print writes."""
    if not os.path.isfile(run_log_path):
        raise FormsError(f"{run_log_path}: there is no such log")
    with open(run_log_path, encoding="utf-8", errors="replace") as stream:
        lines = stream.read().splitlines()
    if not any(line.strip() for line in lines):
        raise FormsError(f"{run_log_path}: the log is empty")

    found = {name: [] for name in names}
    for number, line in enumerate(lines, 1):
        match = re.match(r"(\w+) = (.*)", line)
        # meas pads its name to 20 columns and puts two spaces after "=", so a meas line has
        # " = " after the name only when the name is 19 characters long
        if not match or match[1] not in found or line.startswith(f"{match[1]:<20}=  "):
            continue
        text = match[2].rstrip()
        value = float(text) if re.fullmatch(NUMBER, text) else math.nan
        if not math.isfinite(value):
            raise FormsError(f"{run_log_path}, line {number}: {match[1]} is not a finite number: "
                             f"{line.strip()}")
        found[match[1]].append(value)

    if missing := [name for name, values in found.items() if not values]:
        raise FormsError(f"{run_log_path}: no line 'NAME = number' for {', '.join(missing)}")
    return found


def tolerance(kind, full):
    bounds = TOLERANCES[kind]
    return max(bounds.get("absolute", 0), bounds.get("relative", 0) * abs(full))


def passes(kind, short, full):
    return abs(short - full) <= tolerance(kind, full)


def run_log(folder, bench, corner):
    return os.path.join(folder, "spec", bench, corner, "run.log")


def compare(short_dir, full_dir, bench, corner):
    """One Result per value of each of the bench's figures, short form against full form."""
    kinds = FIGURES[bench]
    short = read_figures(run_log(short_dir, bench, corner), kinds)
    full = read_figures(run_log(full_dir, bench, corner), kinds)
    results = []
    for figure, kind in kinds.items():
        if len(short[figure]) != len(full[figure]):
            results.append(Result(
                bench, corner, figure, None, None, None, None, None, False,
                f"printed {len(short[figure])} times in the short form and "
                f"{len(full[figure])} times in the full form"))
            continue
        for index, (coarse, fine) in enumerate(zip(short[figure], full[figure])):
            results.append(Result(bench, corner, figure, index, coarse, fine, coarse - fine,
                                  tolerance(kind, fine), passes(kind, coarse, fine)))
    return results


# spec rows and worst corners
def load_config(config):
    """The configuration with its included files, whose paths are from the project's root."""
    try:
        with open(config, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FormsError(f"{config}: {error}") from None
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        more = load_config(path)
        for key, value in more.items():
            if isinstance(value, list):
                data[key] = data.get(key, []) + value
            else:
                data.setdefault(key, value)
    return data


def spec_rows(config, benches=None):
    """The [[spec]] rows whose figure one of the benches prints (default every bench in FIGURES)."""
    benches = list(FIGURES) if benches is None else benches
    return [row for row in load_config(config).get("spec", [])
            if row.get("figure", "").partition(".")[0] in benches]


def margin(row, value):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst_corners(values_csv, config, benches=None):
    """{bench: [NOMINAL, then the corner where each nominal row is worst]}"""
    benches = list(FIGURES) if benches is None else benches
    if not os.path.isfile(values_csv):
        raise FormsError(f"{values_csv}: there is no such file")
    with open(values_csv, newline="", encoding="utf-8") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise FormsError(f"{values_csv}: no columns row, where and value")
        table = list(reader)

    corners = {bench: [NOMINAL] for bench in benches}
    for row in spec_rows(config, benches):
        if "samples" in row or not ("min" in row or "max" in row):
            continue
        found = []
        for line in (line for line in table if line["row"] == row["name"]):
            # nominal rows give a bare corner name; a sampled row adds ", 3sigma of 40 samples"
            # and a row with "at" conditions adds " vdd=3.0", neither of which a corner can run
            if not re.fullmatch(r"[\w.+-]+", line["where"]):
                raise FormsError(f"{values_csv}: row {row['name']} has where '{line['where']}', "
                                 f"which is not a corner name")
            if not re.fullmatch(NUMBER, line["value"]):
                raise FormsError(f"{values_csv}: row {row['name']} has value '{line['value']}', "
                                 f"which is not a finite number")
            found.append((margin(row, float(line["value"])), line["where"]))
        if not found:
            raise FormsError(f"{values_csv}: row {row['name']} has no value")
        corner = min(found, key=lambda pair: pair[0])[1]
        bench = row["figure"].partition(".")[0]
        if corner not in corners[bench]:
            corners[bench].append(corner)
    return corners


# command line
def runs_in(root):
    """{(bench, corner): folder holding spec/BENCH/CORNER} for the benches in FIGURES, from one
    signoff sim folder or a folder of them, one for each bench as the run command leaves it."""
    runs = {}
    for folder in [root] + sorted(os.path.join(root, name) for name in os.listdir(root)
                                  if os.path.isdir(os.path.join(root, name))):
        spec = os.path.join(folder, "spec")
        if not os.path.isdir(spec):
            continue
        for bench in (name for name in sorted(os.listdir(spec)) if name in FIGURES):
            for corner in sorted(os.listdir(os.path.join(spec, bench))):
                if os.path.isdir(os.path.join(spec, bench, corner)) \
                        and not re.search(r"_sample_\d+$", corner):
                    runs[bench, corner] = folder
    return runs


def compare_folders(short_root, full_root, benches):
    """Results of every run in either folder; a run that is missing or unreadable fails."""
    for root in (short_root, full_root):
        if not os.path.isdir(root):
            raise FormsError(f"{root}: there is no such folder")
    short, full = runs_in(short_root), runs_in(full_root)
    order = {bench: position for position, bench in enumerate(FIGURES)}
    keys = sorted((key for key in {**short, **full} if key[0] in benches),
                  key=lambda key: (order[key[0]], key[1] != NOMINAL, key[1]))
    results = []
    for bench, corner in keys:
        if (bench, corner) not in full or (bench, corner) not in short:
            root = full_root if (bench, corner) in short else short_root
            results.append(Result(bench, corner, "", None, None, None, None, None, False,
                                  f"no run in {root}"))
            continue
        try:
            results += compare(short[bench, corner], full[bench, corner], bench, corner)
        except FormsError as error:
            results.append(Result(bench, corner, "", None, None, None, None, None, False,
                                  str(error)))
    return results


def labels(results):
    """The figure's name, with the value's number where the figure is printed more than once."""
    counts = collections.Counter((result.bench, result.corner, result.figure)
                                 for result in results)
    return [result.figure + f" [{result.index + 1}]" * (counts[result[:3]] > 1)
            for result in results]


def table(results):
    """The compared values as a reStructuredText simple table."""
    rows = [("bench", "corner", "figure", "short", "full", "difference", "tolerance")]
    rows += [(result.bench, result.corner, label, f"{result.short:.6g}", f"{result.full:.6g}",
              f"{result.difference:+.3g}" if result.difference else "0",
              f"{result.tolerance:.3g}")
             for result, label in zip(results, labels(results))]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
             for row in rows]
    return "\n".join([rule, lines[0], rule] + lines[1:] + [rule])


def report(results, faults=()):
    """Prints the table and the failures; True when something was compared and nothing failed."""
    compared = [result for result in results if result.difference is not None]
    failed = list(faults)
    for result, label in zip(compared, labels(compared)):
        if not result.passed:
            failed.append(f"FAIL {result.bench} {result.corner} {label}: short {result.short:.6g}, "
                          f"full {result.full:.6g}, difference {result.difference:+.3g} beyond "
                          f"{result.tolerance:.3g}")
    failed += [f"FAIL {result.bench} {result.corner}" + f" {result.figure}" * bool(result.figure)
               + f": {result.note}" for result in results if result.difference is None]

    if compared:
        print(table(compared))
        print()
    for line in failed:
        print(line)
    print(f"{len(compared)} values compared, {len(failed)} failed")
    if not compared:
        print("forms: nothing was compared", file=sys.stderr)
    return bool(compared) and not failed


def simulate(bench, corners, form, out, jobs):
    """Runs one bench in one form; its output goes to OUT/FORM/BENCH.signoff.txt. A fault, or ""."""
    folder = os.path.join(out, form, bench)
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--samples", "0",
               "--corner", ",".join(corners), "--out", folder]
    command += ["-D", "form=full"] * (form == "full") + ["-j", str(jobs)] * bool(jobs)
    print(f"forms: {form} form of {bench} at {', '.join(corners)}", file=sys.stderr)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    with open(folder + ".signoff.txt", "w") as stream:
        try:
            status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            return f"FAIL {bench}: {' '.join(command)} did not start: {error}"
    if status:
        return f"FAIL {bench}: {' '.join(command)} exited {status}; see {folder}.signoff.txt"
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    compare_command = commands.add_parser(
        "compare", help="compare the runs that two folders hold")
    compare_command.add_argument("short_dir", metavar="SHORT_DIR",
                                 help="signoff sim's --out for the short form, or run's OUT/short")
    compare_command.add_argument("full_dir", metavar="FULL_DIR",
                                 help="signoff sim's --out for the full form, or run's OUT/full")
    compare_command.add_argument("--bench", nargs="+", metavar="BENCH", choices=list(FIGURES),
                                 default=list(FIGURES), help="these benches (default every one)")

    run_command = commands.add_parser(
        "run", help="run each bench in both forms at tt_27_3v3 and its worst corners, and compare")
    run_command.add_argument("--worst-from", required=True, metavar="VALUES_CSV",
                             help="spec/values.csv of a sign-off run")
    run_command.add_argument("--bench", nargs="+", metavar="BENCH", choices=list(FIGURES),
                             default=SHORT_FORMS,
                             help="these benches (default those with a short form)")
    run_command.add_argument("--out", default="build/forms", help="default build/forms")
    run_command.add_argument("-j", type=int, dest="jobs", metavar="N",
                             help="cores, passed to signoff sim")
    args = parser.parse_args(argv)
    args.bench = list(dict.fromkeys(args.bench))

    try:
        if args.command == "compare":
            ok = report(compare_folders(args.short_dir, args.full_dir, args.bench))
            return 0 if ok else 1

        corners = worst_corners(args.worst_from, CONFIG, args.bench)
        for row in spec_rows(CONFIG, args.bench):
            if "samples" in row:
                print(f"Row {row['name']} is left out of the corners: it is judged over "
                      f"{row['samples']} mismatch samples, and the forms are run nominal only.")
        faults = []
        for bench in args.bench:
            for form in ("short", "full"):
                if fault := simulate(bench, corners[bench], form, args.out, args.jobs):
                    faults.append(fault)
        results = compare_folders(os.path.join(args.out, "short"),
                                  os.path.join(args.out, "full"), args.bench)
        return 0 if report(results, faults) else 1
    except FormsError as error:
        print(f"forms: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
