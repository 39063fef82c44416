"""Mean and spread of one figure over a bench's mismatch samples, from signoff's run folders.

    python design/cfdda/mcstats.py BENCH_DIR FIGURE --corner NAME --samples N

BENCH_DIR is the folder that `signoff sim CONFIG BENCH --schematic --samples N --corner NAME`
leaves, build/signoff/cfdda.sim.BENCH/spec/BENCH; each sample's log is
BENCH_DIR/NAME_sample_K/run.log for K = 1 to N. The script reads the one line "FIGURE = value"
of every log and prints the count, the mean, the sample standard deviation (n - 1), mean - 3
sigma and mean + 3 sigma, and the greater magnitude of those two, which is what a row with
statistic = "3sigma" and bounds on both sides judges.

It fails (exit 1, with the reason) when a sample's folder or log is missing, when a log holds
no value of the figure or more than one, when the value is not a finite number, when a log
holds an ngspice error line (signoff voids such a run), or when there are fewer than two
samples.
"""
import argparse
import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StatsError(Exception):
    pass


def read_value(log, figure):
    """The one value of FIGURE that a sample's run.log prints."""
    if not os.path.isfile(log):
        raise StatsError(f"{log}: there is no such log")
    with open(log, encoding="utf-8", errors="replace") as f:
        text = f.read()
    for line in text.splitlines():
        if re.match(r"\s*Error\b", line):
            raise StatsError(f"{log}: ngspice error: {line.strip()}")
    lines = [ln for ln in text.splitlines() if re.match(rf"\s*{re.escape(figure)}\s*=", ln)]
    if not lines:
        raise StatsError(f"{log}: no line '{figure} = value'")
    if len(lines) > 1:
        raise StatsError(f"{log}: {len(lines)} lines of {figure}, expected one")
    m = re.fullmatch(rf"\s*{re.escape(figure)}\s*=\s*({NUMBER})\s*", lines[0])
    if not m:
        raise StatsError(f"{log}: unparsed line: {lines[0].strip()}")
    value = float(m.group(1))
    if not math.isfinite(value):
        raise StatsError(f"{log}: {figure} is not finite: {lines[0].strip()}")
    return value


def sample_values(bench_dir, figure, corner, samples):
    if samples < 2:
        raise StatsError(f"{samples} samples: a spread needs at least two")
    return [read_value(os.path.join(bench_dir, f"{corner}_sample_{k}", "run.log"), figure)
            for k in range(1, samples + 1)]


def stats(values):
    """Count, mean, sample sigma (n - 1), mean - 3 sigma, mean + 3 sigma and the greater
    magnitude of the two."""
    n = len(values)
    if n < 2:
        raise StatsError(f"{n} values: a spread needs at least two")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    lo, hi = mean - 3 * sigma, mean + 3 * sigma
    worst = lo if abs(lo) > abs(hi) else hi
    return {"n": n, "mean": mean, "sigma": sigma, "lo": lo, "hi": hi, "worst": worst}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench_dir")
    ap.add_argument("figure")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--samples", type=int, required=True)
    a = ap.parse_args(argv)
    try:
        s = stats(sample_values(a.bench_dir, a.figure, a.corner, a.samples))
    except StatsError as e:
        print(f"mcstats: {e}", file=sys.stderr)
        return 1
    print(f"{a.figure} at {a.corner}, {s['n']} samples: mean {s['mean']:.4f}, "
          f"sigma {s['sigma']:.4f}, mean - 3 sigma {s['lo']:.4f}, mean + 3 sigma {s['hi']:.4f}, "
          f"3sigma figure {s['worst']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
