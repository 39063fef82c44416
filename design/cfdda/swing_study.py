"""The swing bench's sensitivity study (design review R2), run outside CI.

    python design/cfdda/swing_study.py [--out build/swing_study]

It copies the project (without build/ and .git/) once for each variant, changes the copy, and
runs `signoff sim signoff/cfdda.toml swing --schematic` there at all 17 corners:

- base: the project as it is;
- mn6_narrow, mn6_wide: both devices of MN6 (XMN6A and XMN6B, W = 10 um) made 1 % narrow
  (9.9 um) or 1 % wide (10.1 um), an error of the mirror that the follower once turned into
  hundreds of mV of swing;
- gmin_1e-12, gmin_1e-15: the swing deck given `.option gmin=...`.

For each corner it prints high_headroom_v and low_headroom_v of the base run and how far each
variant moves them, in mV, and exits 1 if any figure moves by 10 mV or more, or if a run fails,
a corner is missing or a line cannot be read.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FIGURES = ("high_headroom_v", "low_headroom_v")
LIMIT_MV = 10.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


def edit_mn6(text, w):
    out, n = re.subn(r"^(XMN6[AB] .* w=)10( l=20)$", rf"\g<1>{w}\g<2>", text, flags=re.M)
    if n != 2:
        raise StudyError(f"expected the two devices of MN6 at W = 10 um, found {n}")
    return out


def edit_gmin(text, gmin):
    if "\n.control\n" not in text:
        raise StudyError("the swing deck has no .control line")
    return text.replace("\n.control\n", f"\n.option gmin={gmin}\n.control\n", 1)


VARIANTS = {
    "base": None,
    "mn6_narrow": ("design/cfdda/cfdda.spice", lambda t: edit_mn6(t, "9.9")),
    "mn6_wide": ("design/cfdda/cfdda.spice", lambda t: edit_mn6(t, "10.1")),
    "gmin_1e-12": ("benches/cfdda/swing.sp", lambda t: edit_gmin(t, "1e-12")),
    "gmin_1e-15": ("benches/cfdda/swing.sp", lambda t: edit_gmin(t, "1e-15")),
}


def corners():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "cfdda.limits.toml"), "rb") as f:
        return [c["name"] for c in tomllib.load(f)["corner"]]


def parse(output, names):
    """{corner: {figure: volts}} from signoff sim's lines 'swing CORNER: a=1, b=2'."""
    found = {}
    for line in output.splitlines():
        m = re.match(r"swing (\S+): (.*)$", line)
        if not m or m.group(1) not in names:
            continue
        figs = {}
        for item in m.group(2).split(", "):
            k, sep, v = item.partition("=")
            if not sep or not re.fullmatch(NUMBER, v.strip()):
                raise StudyError(f"unparsed line: {line}")
            figs[k.strip()] = float(v)
        for f in FIGURES:
            if f not in figs:
                raise StudyError(f"{m.group(1)}: no {f} in: {line}")
        if m.group(1) in found:
            raise StudyError(f"{m.group(1)} printed twice")
        found[m.group(1)] = {f: figs[f] for f in FIGURES}
    missing = [n for n in names if n not in found]
    if missing:
        raise StudyError(f"no figures for {', '.join(missing)}")
    return found


def moves(base, other):
    """The largest move of any figure at any corner, in mV, with its corner and figure."""
    first = next(iter(base))
    worst = (0.0, first, FIGURES[0])
    for corner, figs in base.items():
        for f in FIGURES:
            d = 1e3 * (other[corner][f] - figs[f])
            if abs(d) > abs(worst[0]):
                worst = (d, corner, f)
    return worst


def within(move_mv):
    """A move is small enough when it stays under LIMIT_MV in either sense."""
    return abs(move_mv) < LIMIT_MV


def run_variant(name, out):
    dest = os.path.join(out, name)
    shutil.rmtree(dest, ignore_errors=True)
    shutil.copytree(ROOT, dest, ignore=shutil.ignore_patterns("build", ".git"))
    edit = VARIANTS[name]
    if edit:
        path = os.path.join(dest, edit[0])
        with open(path) as f:
            text = edit[1](f.read())
        with open(path, "w") as f:
            f.write(text)
    p = subprocess.run(["signoff", "sim", "signoff/cfdda.toml", "swing", "--schematic"],
                       cwd=dest, capture_output=True, text=True)
    with open(os.path.join(dest, "swing_study.txt"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise StudyError(f"{name}: signoff sim exited {p.returncode}; see {dest}/swing_study.txt")
    return parse(p.stdout, corners())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "swing_study"))
    a = ap.parse_args(argv)
    try:
        runs = {name: run_variant(name, a.out) for name in VARIANTS}
    except StudyError as e:
        print(f"swing_study: {e}", file=sys.stderr)
        return 1
    base = runs["base"]
    others = [n for n in VARIANTS if n != "base"]
    print("corner               high (V)  low (V)   " + "  ".join(f"{n:>18}" for n in others))
    print(" " * 41 + "  ".join(f"{'dhigh/dlow mV':>18}" for n in others))
    for corner in base:
        cells = [f"{1e3 * (runs[n][corner]['high_headroom_v'] - base[corner]['high_headroom_v']):+8.3f}/"
                 f"{1e3 * (runs[n][corner]['low_headroom_v'] - base[corner]['low_headroom_v']):+8.3f}"
                 for n in others]
        print(f"{corner:20} {base[corner]['high_headroom_v']:8.4f} {base[corner]['low_headroom_v']:8.4f}  "
              + "  ".join(f"{c:>18}" for c in cells))
    failed = 0
    for n in others:
        d, corner, f = moves(base, runs[n])
        ok = within(d)
        failed += not ok
        print(f"{n}: largest move {d:+.3f} mV ({f} at {corner}), limit {LIMIT_MV:g} mV: "
              f"{'ok' if ok else 'MOVES TOO FAR'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
