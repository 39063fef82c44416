"""CFDDA hand sizing against the kit, and its check against ngspice.

Reads design/cfdda/sizes.toml (the sizes) and signoff/cfdda.limits.toml (the corners).
At each corner it extracts, from the kit's own models through ngspice, each device geometry's
threshold VT0, slope factor n, specific current Is (and so k' = Is / (2 n UT^2 W/L)) and
lambda. With those it computes the bias reference's I0 and, for each listed device, VGS and gm
at its design current in two ways: the square law, and the EKV interpolation that also holds
in weak inversion. The operating point of the block in the follower set-up is then read from
ngspice .op on the schematic at tt_27_3v3, ss_m40_3v0 and ff_85_3v6, device by device.

    python design/cfdda/sizing.py [--corners all|NAME,...] [--no-compare]

Tolerances of the comparison (hand EKV against ngspice): ID within 15 %, VGS within 60 mV,
gm within 25 %; VDS - VDSAT (ngspice's, of a stack's top device) is printed, not judged.
The hand I0 counts the body effect of the degenerated device and the channel-length
modulation of the p-mirror and of the n-unit copy that reads it. A device whose square-law gm differs
from its EKV gm by more than 25 % is marked "square law off" with its inversion coefficient.
The script exits non-zero when a figure is past its tolerance, and fails loudly on a missing
model file, an ngspice error, an unparsed line or a garbled sizes file.

It also prints the supply current at rest at every corner from the budget in sizes.toml and the
hand I0: clean at code 4, with the I_SB unit sources widened fourfold, and at code 7, beside
ngspice's current for the block as a follower at code 4 (judged within 10 %).

It prints each offset term at tt_27_3v3: the input-referred shift of the follower's output for
1 mV put in series with each device's gate (the injected sensitivity, as design review R21
asks), beside the hand coefficient, times that device's sigma(VT) = A_VT/sqrt(W L) with the
plan's A_VT (12 mV um for the pfet, 8.2 mV um for the nfet), and their root sum of squares.

Not yet printed (the issue asks for them): node A's
capacitances with |rx(fc)|; the X-loop gain at +-200 mV; the tail loss at 1.1 V; node A
against MP3's VDSAT; the X loop's unity-gain frequency and margin.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SIZES = os.path.join(ROOT, "design", "cfdda", "sizes.toml")
LIMITS = os.path.join(ROOT, "signoff", "cfdda.limits.toml")
NETLIST = os.path.join(ROOT, "design", "cfdda", "cfdda.spice")
K_B, Q = 1.380649e-23, 1.602176634e-19
COMPARE_CORNERS = ["tt_27_3v3", "ss_m40_3v0", "ff_85_3v6"]
TOL = {"id": 0.15, "vgs": 0.060, "gm": 0.25}
MODEL = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
# where each listed device is read in the schematic: the instance whose source is the
# device's source (for a series stack, the bottom one), under the follower's Xdut
PROBE = {
    "MP1": "xdut.xfe.xmp1_1", "MP2": "xdut.xfe.xmp2_1", "MP3": "xdut.xfe.xmp3_1",
    "MP4": "xdut.xfe.xmp4_1", "MN5": "xdut.xfe.xmn5b", "MN6": "xdut.xfe.xmn6b",
    "MN7": "xdut.xfe.xmn7_1", "MN8": "xdut.xfe.xmn8", "MPTAIL": "xdut.xfe.xuta1.xm2",
}
# a series stack's saturation is its top device's: VDS - VDSAT is read there
PROBE_TOP = {"MN5": "xdut.xfe.xmn5a", "MN6": "xdut.xfe.xmn6a", "MPTAIL": "xdut.xfe.xuta1.xm1"}


class SizingError(Exception):
    pass


def load_sizes(path=SIZES):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"sizes file {path} is missing")
    except tomllib.TOMLDecodeError as err:
        raise SizingError(f"sizes file {path} is garbled: {err}")
    try:
        design = data["design"]
        for key in ("i0_ua", "vref", "rf_kohm", "k"):
            float(design[key])
        for key in ("bias", "front_end", "buffer_tails", "buffer_biases", "buffer_floating",
                    "output_per_isb"):
            float(data["supply"][key])
        bias = data["bias"]
        float(bias["k_ratio"])
        for key in ("type", "w", "l"):
            bias["unit"][key]
        for key in ("model", "w", "l", "segments"):
            bias["rb"][key]
        devices = data["device"]
        if not devices:
            raise SizingError(f"sizes file {path} lists no device")
        for name, dev in devices.items():
            if dev["type"] not in MODEL:
                raise SizingError(f"sizes file {path}: {name} has type {dev['type']!r}")
            for key in ("w", "l", "i0_units"):
                if not isinstance(dev[key], (int, float)) or isinstance(dev[key], bool) \
                        or not dev[key] > 0:
                    raise SizingError(f"sizes file {path}: {name}.{key} = {dev[key]!r}")
            for key in ("fingers", "series"):
                if not isinstance(dev[key], int) or isinstance(dev[key], bool) or dev[key] < 1:
                    raise SizingError(f"sizes file {path}: {name}.{key} = {dev[key]!r}")
    except KeyError as err:
        raise SizingError(f"sizes file {path} lacks {err}")
    except (TypeError, ValueError) as err:
        raise SizingError(f"sizes file {path} is garbled: {err}")
    return data


def load_corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"corners file {path} is missing")
    except tomllib.TOMLDecodeError as err:
        raise SizingError(f"corners file {path} is garbled: {err}")
    corners = {c["name"]: c for c in data.get("corner", [])}
    if not corners:
        raise SizingError(f"{path} lists no corner")
    return corners


def model_header(corner, pdk_root=None):
    """the kit's combined model files for a corner, each checked to exist"""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    base = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    proc = corner["process"]
    res = {"low": "low", "high": "high"}.get(corner.get("res", ""), "nom")
    cap = {"low": "low", "high": "high"}.get(corner.get("cap", ""), "nom")
    rc = {"nom": "typical"}.get(res, res)
    cc = {"nom": "typical"}.get(cap, cap)
    files = [f"continuous/parameters_fet_{proc}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{proc}.spice",
             f"corners/{proc}/specialized_cells.spice", f"rescap/res_{rc}__cap_{cc}.spice",
             f"rescap/res_{rc}__cap_{cc}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = os.path.join(base, name)
        if not os.path.isfile(path):
            raise SizingError(f"model file {path} is missing")
        lines.append(f".include {path}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def ngspice(deck, timeout=300):
    """runs a deck in its own folder; returns stdout; any ngspice error is a failure"""
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset num_threads=1\n")
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        try:
            out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=timeout, env=dict(os.environ, HOME=folder))
        except FileNotFoundError:
            raise SizingError("ngspice is not on PATH")
        except subprocess.TimeoutExpired:
            raise SizingError(f"ngspice took more than {timeout} s")
        text = out.stdout + out.stderr
        if out.returncode != 0 or re.search(r"^\s*Error|error:|Simulation interrupted", text,
                                            re.M | re.I):
            lines = [l for l in text.splitlines() if re.search(r"error", l, re.I)][:3]
            raise SizingError("ngspice failed: " + " | ".join(lines or [text[-300:]]))
        return out.stdout


def parse_values(text, names):
    """'name = number' lines; every name must appear once and parse"""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if len(found) != 1:
            raise SizingError(f"ngspice output has {len(found)} lines for {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SizingError(f"cannot parse {name} = {found[0]!r}")
        if not math.isfinite(values[name]):
            raise SizingError(f"{name} = {found[0]} is not finite")
    return values


def parse_table(text, ncols):
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == ncols and re.match(r"^-?\d", parts[0]):
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise SizingError(f"unparsed line: {line!r}")
    if len(rows) < 10:
        raise SizingError(f"ngspice wrote {len(rows)} rows of data")
    return rows


def ut(corner):
    return K_B * (corner["temp"] + 273.15) / Q


def stack(prefix, dtype, w, l, series, d, g, s, b):
    nodes = [d] + [f"{prefix}s{i}" for i in range(1, series)] + [s]
    return "".join(f"X{prefix}{i} {nodes[i]} {g} {nodes[i + 1]} {b} {MODEL[dtype]} w={w} l={l}\n"
                   for i in range(series))


_EXTRACTED = {}


def extract(corner, dtype, w, l, series=1, target=1e-6, span=(3.0, 3.0)):
    """VT0, n, Is and lambda of one geometry (one finger) at a corner, fitted around the
    current target (A) that the device carries; each fit is run once"""
    key = (corner["name"], dtype, w, l, series, target, span)
    if key not in _EXTRACTED:
        _EXTRACTED[key] = _extract(corner, dtype, w, l, series, target, span)
    return dict(_EXTRACTED[key])


def _extract(corner, dtype, w, l, series, target, span):
    vdd = corner["vdd"]
    sign = 1 if dtype == "nfet" else -1
    vds = 1.0 * sign
    body = "0"
    deck = ("* extraction\n" + model_header(corner) +
            f"Vg g 0 0\nVd d 0 {vds}\n" + stack("M", dtype, w, l, series, "d", "g", "0", body) +
            f".control\ndc Vg 0 {sign * vdd} {sign * 0.005}\n"
            "let id = abs(i(Vd))\nset width=200\nprint v(g) id\n.endc\n.end\n")
    out = ngspice(deck)
    rows = parse_table(out, 4)
    vg = [abs(r[2]) for r in rows]
    ids = [r[3] for r in rows]
    u = ut(corner)
    slope = 0.0
    for i in range(1, len(vg)):
        if ids[i] > 1e-14 and ids[i - 1] > 1e-14 and ids[i] < 1e-7 * w / l / series:
            slope = max(slope, (math.log(ids[i]) - math.log(ids[i - 1])) / (vg[i] - vg[i - 1]))
    if slope <= 0:
        raise SizingError(f"{dtype} {w}/{l}: no subthreshold slope found")
    n = 1 / (u * slope)
    # VT0 and Is from the two points of the curve at target/span[0] and target*span[1] (by
    # default a third of and three times the current that the device carries), with n fixed: (VG2 - VG1)/(n UT) =
    # F^-1(I2/Is) - F^-1(I1/Is); so the model is exact at those two points
    def vg_at(target):
        for i in range(1, len(ids)):
            if ids[i - 1] < target <= ids[i]:
                return vg[i - 1] + (vg[i] - vg[i - 1]) * math.log(target / ids[i - 1]) \
                    / math.log(ids[i] / ids[i - 1])
        raise SizingError(f"{dtype} {w}/{l}: the sweep never carries {target:.3g} A")
    i1, i2 = target / span[0], target * span[1]
    v1, v2 = vg_at(i1), vg_at(i2)
    want = (v2 - v1) / (n * u)
    if want <= math.log(i2 / i1):
        raise SizingError(f"{dtype} {w}/{l}: steeper than weak inversion between "
                          f"{i1:.3g} and {i2:.3g} A (n = {n:.2f})")
    # the difference falls as Is rises, so the function below rises through its root
    i_spec = log_bisect(lambda x: want - (ekv_finv(i2 / x) - ekv_finv(i1 / x)), 1e-15, 1e-2)
    vt0 = v1 - n * u * ekv_finv(i1 / i_spec)
    # lambda from two drain voltages with the gate 0.3 V above VT0
    vgl = sign * (vt0 + 0.3)
    deck2 = ("* lambda\n" + model_header(corner) +
             f"Vg g 0 {vgl}\nVd d 0 {sign * 1.0}\n" +
             stack("M", dtype, w, l, series, "d", "g", "0", body) +
             f".control\nop\nlet i1 = abs(i(Vd))\nalter Vd dc = {sign * 2.0}\nop\n"
             "let i2 = abs(i(Vd))\nprint op1.i1\nprint i2\n.endc\n.end\n")
    vals = parse_values(ngspice(deck2), ["op1.i1", "i2"])
    lam = (vals["i2"] - vals["op1.i1"]) / vals["op1.i1"]
    ratio = w / (l * series)
    kprime = i_spec / (2 * n * u * u * ratio)
    return {"vt0": vt0, "n": n, "is": i_spec, "kprime": kprime, "lambda": lam}


def log_bisect(fn, lo, hi, steps=200):
    """the root of fn between lo and hi, halving on a log scale; fn(lo) and fn(hi) must differ
    in sign, with fn rising"""
    if fn(lo) > 0 or fn(hi) < 0:
        raise SizingError(f"no root between {lo:.3g} and {hi:.3g}")
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if fn(mid) > 0:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


def ekv_finv(ic):
    """the EKV inverse: (VP - VS)/UT for a given inversion coefficient"""
    x = math.sqrt(ic)
    if x > 30:  # 2 ln(e^x - 1) = 2 x - 2 ln(1/(1 - e^-x)), within 1e-26 of 2 x here
        return 2 * x
    return 2 * math.log(math.expm1(x))


def hand_device(p, current, corner):
    """VGS and gm of a device at a current (EKV), and its square-law gm"""
    u = ut(corner)
    ic = current / p["is"]
    vgs = p["vt0"] + p["n"] * u * ekv_finv(ic)
    gm = current / (p["n"] * u) / (0.5 + math.sqrt(0.25 + ic))
    gm_sq = current / (p["n"] * u * math.sqrt(ic))
    return {"ic": ic, "vgs": vgs, "gm": gm, "gm_sq": gm_sq}


def resistor(corner, rb, current=0.5e-6):
    """the kit resistor's value at a current (its model has a voltage coefficient)"""
    deck = ("* resistor\n" + model_header(corner) + f"I1 0 a {current}\n" +
            "".join(f"XR{i} {'a' if i == 0 else f'r{i}'} {'0' if i == rb['segments'] - 1 else f'r{i + 1}'}"
                    f" 0 {rb['model']} l={rb['l']}\n" for i in range(rb["segments"])) +
            f".control\nop\nlet r_ohm = v(a)/{current}\nprint r_ohm\n.endc\n.end\n")
    return parse_values(ngspice(deck), ["r_ohm"])["r_ohm"]


def body_factor(corner, dtype, w, l, current):
    """n_b = 1 + dVGS/dVSB at a current: how much more gate-source voltage a device needs
    when its source sits 0.1 V above its body"""
    sign = 1 if dtype == "nfet" else -1
    # the device as a diode fed by the current, source at 0 and then at 0.1 V above the body
    deck = ("* body factor\n" + model_header(corner) +
            f"I1 {'0 d' if sign > 0 else 'd 0'} {current}\nVs s 0 0\n"
            f"XM d d s 0 {MODEL[dtype]} w={w} l={l}\n"
            f".control\nop\nlet v1 = v(d) - v(s)\nalter Vs dc = {sign * 0.1}\nop\n"
            "let v2 = v(d) - v(s)\nprint op1.v1\nprint v2\n.endc\n.end\n")
    vals = parse_values(ngspice(deck), ["op1.v1", "v2"])
    return 1 + abs(vals["v2"] - vals["op1.v1"]) / 0.1


def hand_i0(corner, sizes):
    """beta multiplier: MNB1 at I1 with its source on its body, MNB2 (K of them) at I2/K each
    with its source VR = I2 R above the body, so VR n_b = VGS0(I1) - VGS0(I2/K), VGS0 from the
    EKV fit with the source on the body and n_b the body factor at I2/K. The p-mirror gives
    I1 = I2 (1 + lambda_p dV), dV being how much more source-drain voltage MPB2 has than its
    diode MPB1. The figure returned is what an n-unit copy with its drain at VDD carries,
    I1 (1 + lambda_n (VDD - VGS(MNB1))), as the ngspice bench reads it."""
    bias = sizes["bias"]
    unit = bias["unit"]
    i_design = sizes["design"]["i0_ua"] * 1e-6
    kr = bias["k_ratio"]
    vdd = corner["vdd"]
    p = extract(corner, unit["type"], unit["w"], unit["l"], target=i_design, span=(kr, 1.0))
    pp = extract(corner, "pfet", unit["w"], unit["l"], target=i_design)
    nb = body_factor(corner, unit["type"], unit["w"], unit["l"], i_design / kr)
    r = resistor(corner, bias["rb"], i_design)
    u = ut(corner)
    vgs0 = lambda i: p["vt0"] + p["n"] * u * ekv_finv(i / p["is"])
    vsgp = lambda i: pp["vt0"] + pp["n"] * u * ekv_finv(i / pp["is"])

    def i1_of(i2):
        i1 = i2
        for _ in range(20):
            i1 = i2 * (1 + pp["lambda"] * ((vdd - vgs0(i1)) - vsgp(i2)))
        return i1

    f = lambda i2: i2 * r * nb - (vgs0(i1_of(i2)) - vgs0(i2 / kr))
    try:
        i2 = log_bisect(f, 1e-10, 1e-4, steps=100)
    except SizingError:
        raise SizingError(f"{corner['name']}: the reference equation has no root")
    i1 = i1_of(i2)
    p["nb"] = nb
    return i1 * (1 + p["lambda"] * (vdd - vgs0(i1))), r, p


def ngspice_i0(corner):
    deck = ("* I0\n" + model_header(corner) + f".include {NETLIST}\n"
            "Vdd VDD 0 {vdd}\nVpd PD 0 0\nXB VDD 0 NB PB PD OFF cfdda_bias\n"
            "XN DN NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4\nVN VDD DN 0\n"
            ".control\nop\nlet i0 = i(VN)\nprint i0\n.endc\n.end\n")
    return parse_values(ngspice(deck), ["i0"])["i0"]


def follower(corner, control, netlist=NETLIST):
    """ngspice's output for the block as a follower at VREF (Rf = 20 kOhm, 10 pF || 100 kOhm
    to VREF, code 4), with the given control lines after its operating point"""
    return ngspice("* follower\n" + model_header(corner) + f".include {netlist}\n"
                   "Vdd VDD 0 {vdd}\nVpd PD 0 0\nVin IN 0 0.9\nVref REF 0 0.9\n"
                   "Vt2 T2 0 {vdd}\nVt1 T1 0 0\nVt0 T0 0 0\n"
                   "Xdut VDD 0 IN REF REF X OUT PD T2 T1 T0 cfdda\n"
                   "Rf OUT X 20k\nCL OUT 0 10p\nRL OUT REF 100k\n"
                   ".control\nop\n" + control + ".endc\n.end\n")


def follower_op(corner, names):
    """the block as a follower at VREF: each listed device's id, vgs, gm, vds, vdsat"""
    lines = []
    wanted = []
    for name in names:
        inst = PROBE[name]
        dtype = "pfet" if name.startswith("MP") else "nfet"
        for q in ("id", "vgs", "gm", "vds", "vdsat"):
            key = f"{name}_{q}"
            where = PROBE_TOP.get(name, inst) if q in ("vds", "vdsat") else inst
            lines.append(f"let {key} = @m.{where}.m{MODEL[dtype]}[{q}]\nprint {key}\n")
            wanted.append(key)
    return parse_values(follower(corner, "".join(lines)), wanted)


def supply_hand(sizes, i0, code=4, widen=1.0):
    """the block's supply current at rest from the budget, in A"""
    sup = sizes["supply"]
    isb = (2 + code / 2) * widen
    units = (sup["bias"] + sup["front_end"] + sup["buffer_tails"] + sup["buffer_biases"]
             + sup["buffer_floating"] + isb * (1 + sup["output_per_isb"]))
    return units * i0


def ngspice_iq(corner):
    return parse_values(follower(corner, "let iq = -i(Vdd)\nprint iq\n"), ["iq"])["iq"]


A_VT = {"pfet": 12e-3, "nfet": 8.2e-3}   # V um, the plan's mismatch coefficients
# offset groups: name, instance pattern in cfdda_fe, and the sizes.toml device that it is
# made of with how many of them (the tails are ten long p-units, MP12 eight and MP13 two)
OFFSET_GROUPS = [
    ("MP1", r"XMP1_\d+", "MP1", 1), ("MP2", r"XMP2_\d+", "MP2", 1),
    ("MP3", r"XMP3_\d+", "MP3", 1), ("MP4", r"XMP4_\d+", "MP4", 1),
    ("MN5", r"XMN5[AB]", "MN5", 1), ("MN6", r"XMN6[AB]", "MN6", 1),
    ("tail A", r"XUTA\d+", "MPTAIL", 10), ("tail B", r"XUTB\d+", "MPTAIL", 10),
    ("MN7", r"XMN7_\d+", "MN7", 1), ("MN8", r"XMN8", "MN8", 1),
    ("MP12", r"XU12_\d+", "MPTAIL", 8), ("MP13", r"XU13_\d+", "MPTAIL", 2),
]


def gate_area(sizes, device, count):
    d = sizes["device"][device]
    return count * d["w"] * d["l"] * d["fingers"] * d["series"]


def inject(text, pattern, dv):
    """the netlist with dv in series with the gates of cfdda_fe's instances matching pattern"""
    head, sep, rest = text.partition(".subckt cfdda_fe ")
    body, sep2, tail = rest.partition(".ends cfdda_fe")
    if not sep or not sep2:
        raise SizingError("no cfdda_fe subcircuit in the netlist")
    lines, gates = [], set()
    for line in body.split("\n"):
        parts = line.split()
        if parts and re.fullmatch(pattern, parts[0]):
            gates.add(parts[2])
            parts[2] = parts[2] + "_INJ"
            line = " ".join(parts)
        lines.append(line)
    if len(gates) != 1:
        raise SizingError(f"{pattern}: {len(gates)} gate nets in cfdda_fe, not one")
    gate = gates.pop()
    lines.insert(len(lines) - 1, f"VINJ {gate}_INJ {gate} {dv}")
    return head + sep + "\n".join(lines) + sep2 + tail


def follower_out(corner, netlist_text):
    with tempfile.TemporaryDirectory(prefix="sizing-net-") as folder:
        path = os.path.join(folder, "cfdda.spice")
        with open(path, "w") as handle:
            handle.write(netlist_text)
        out = follower(corner, "let vout = v(OUT)\nprint vout\n", netlist=path)
        return parse_values(out, ["vout"])["vout"]


def offset_sensitivities(corner, dv=1e-3):
    """each group's input-referred output shift per volt on its gates (the follower)"""
    with open(NETLIST) as handle:
        text = handle.read()
    base = follower_out(corner, text)
    return {name: (follower_out(corner, inject(text, pat, dv)) - base) / dv
            for name, pat, _, _ in OFFSET_GROUPS}


def offset_hand(corner, sizes, i0):
    """hand coefficients: quad devices 1; the mirror 2 gm_n/gm_p (its error current moves
    between MP3 and MP4, which share a tail); a tail gm_tail/gm_p (all of it lands in MP4, as
    I(MP4) = I(MP1) + I_TB - I_TA); the X stage's copies Rf k gm8 (MN7, MN8) and Rf k gm13
    (MP12, MP13)"""
    dev = sizes["device"]

    def gm(name, count=1):
        d = dev[name]
        current = d["i0_units"] * i0 / d["fingers"]
        p = extract(corner, d["type"], d["w"], d["l"], d["series"], current)
        return count * d["fingers"] * hand_device(p, current, corner)["gm"]

    gm_p = gm("MP1")
    gm_n = gm("MN5")
    gm_tail = gm("MPTAIL", count=10)
    gm8 = gm("MN8")
    gm13 = gm("MPTAIL", count=2)
    rfk = sizes["design"]["rf_kohm"] * 1e3 * sizes["design"]["k"]
    coeff = {"MP1": 1.0, "MP2": 1.0, "MP3": 1.0, "MP4": 1.0, "MN5": 2 * gm_n / gm_p,
             "MN6": 2 * gm_n / gm_p, "tail A": gm_tail / gm_p, "tail B": gm_tail / gm_p,
             "MN7": rfk * gm8, "MN8": rfk * gm8, "MP12": rfk * gm13, "MP13": rfk * gm13}
    return coeff


def compare(hand, sim, tol=TOL):
    """the failures of one device's hand figures against ngspice's"""
    fails = []
    if abs(hand["id"] - sim["id"]) > tol["id"] * abs(sim["id"]):
        fails.append("id")
    if abs(hand["vgs"] - sim["vgs"]) > tol["vgs"]:
        fails.append("vgs")
    if hand.get("gm") is not None and abs(hand["gm"] - sim["gm"]) > tol["gm"] * abs(sim["gm"]):
        fails.append("gm")
    return fails


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default="all")
    parser.add_argument("--no-compare", action="store_true")
    args = parser.parse_args(argv)
    try:
        sizes = load_sizes()
        corners = load_corners()
        names = list(corners) if args.corners == "all" else args.corners.split(",")
        for name in names:
            if name not in corners:
                raise SizingError(f"no corner {name} in {LIMITS}")
        print("I0 of the bias reference, hand (EKV) against ngspice")
        print(f"{'corner':20} {'R (kOhm)':>9} {'n':>5} {'n_b':>5} {'hand uA':>8} {'ngspice uA':>10} {'error':>7}")
        worst = 0.0
        i0_of = {}
        for name in names:
            c = dict(corners[name], name=name)
            i0, r, p = hand_i0(c, sizes)
            i0_of[name] = i0
            sim = ngspice_i0(c)
            err = (i0 - sim) / sim
            worst = max(worst, abs(err))
            print(f"{name:20} {r / 1e3:9.1f} {p['n']:5.2f} {p['nb']:5.2f} {i0 * 1e6:8.3f} {sim * 1e6:10.3f} "
                  f"{err * 100:+6.1f}%")
        print(f"worst I0 error {worst * 100:.1f} %")
        print("\nsupply current at rest (uA), hand from the budget against ngspice at code 4")
        print(f"{'corner':20} {'clean':>7} {'x4 I_SB':>8} {'code 7':>7} {'ngspice':>8} {'error':>7}")
        worst_iq = 0.0
        for name in names:
            c = dict(corners[name], name=name)
            i0 = i0_of[name]
            clean, wide, code7 = (supply_hand(sizes, i0), supply_hand(sizes, i0, widen=4),
                                  supply_hand(sizes, i0, code=7))
            sim = ngspice_iq(c)
            err = (clean - sim) / sim
            worst_iq = max(worst_iq, abs(err))
            print(f"{name:20} {clean * 1e6:7.2f} {wide * 1e6:8.2f} {code7 * 1e6:7.2f} "
                  f"{sim * 1e6:8.2f} {err * 100:+6.1f}%")
        print(f"worst supply-current error {worst_iq * 100:.1f} %")
        if not args.no_compare:
            c = dict(corners["tt_27_3v3"], name="tt_27_3v3")
            i0 = i0_of.get("tt_27_3v3") or hand_i0(c, sizes)[0]
            inj = offset_sensitivities(c)
            hand = offset_hand(c, sizes, i0)
            print("\noffset terms at tt_27_3v3: output shift per 1 mV on each device's gate")
            print(f"{'device':8} {'hand':>6} {'injected':>9} {'sigma VT mV':>11} {'sigma out mV':>12}")
            total = 0.0
            for name, _, device, count in OFFSET_GROUPS:
                dtype = sizes["device"][device]["type"]
                svt = A_VT[dtype] / math.sqrt(gate_area(sizes, device, count)) * 1e3
                term = abs(inj[name]) * svt
                total += term * term
                print(f"{name:8} {hand[name]:6.3f} {abs(inj[name]):9.3f} {svt:11.3f} {term:12.3f}")
            print(f"total sigma {math.sqrt(total):.2f} mV, 3 sigma {3 * math.sqrt(total):.2f} mV "
                  "(the buffer and the bias not counted)")
        failed = 0
        if not args.no_compare:
            devices = sizes["device"]
            for name in [n for n in COMPARE_CORNERS if n in names] or COMPARE_CORNERS[:1]:
                c = dict(corners[name], name=name)
                i0 = i0_of.get(name) or hand_i0(c, sizes)[0]
                sim = follower_op(c, list(devices))
                print(f"\noperating point at {name}, hand (EKV, with I0 = {i0 * 1e6:.3f} uA) "
                      "against ngspice .op")
                print(f"{'device':7} {'IC':>6} {'ID hand':>8} {'ngspice':>8} {'VGS hand':>8} "
                      f"{'ngspice':>8} {'gm hand':>8} {'ngspice':>8} {'VDS-VDSAT':>9}  note")
                for dname, dev in devices.items():
                    current = dev["i0_units"] * i0 / dev["fingers"]
                    p = extract(c, dev["type"], dev["w"], dev["l"], dev["series"], current)
                    h = hand_device(p, current, c)
                    s = {q: abs(sim[f"{dname}_{q}"]) for q in ("id", "vgs", "gm", "vds", "vdsat")}
                    hand = {"id": current, "vgs": h["vgs"],
                            "gm": h["gm"] if dev["series"] == 1 else None}
                    bad = compare(hand, s)
                    notes = []
                    if dev["series"] > 1:
                        notes.append("stack: gm not compared")
                    if abs(h["gm_sq"] / h["gm"] - 1) > 0.25:
                        notes.append(f"square law off (IC = {h['ic']:.2f})")
                    if bad:
                        notes.append("PAST TOLERANCE: " + ", ".join(bad))
                        failed += 1
                    gm_h = f"{h['gm'] * 1e6:8.2f}" if hand["gm"] is not None else f"{'-':>8}"
                    print(f"{dname:7} {h['ic']:6.2f} {current * 1e6:8.3f} {s['id'] * 1e6:8.3f} "
                          f"{h['vgs']:8.3f} {s['vgs']:8.3f} {gm_h} {s['gm'] * 1e6:8.2f} "
                          f"{s['vds'] - s['vdsat']:9.3f}  {'; '.join(notes)}")
            print(f"\ntolerances: ID {TOL['id'] * 100:.0f} %, VGS {TOL['vgs'] * 1e3:.0f} mV, "
                  f"gm {TOL['gm'] * 100:.0f} %; {failed} devices past them")
        if worst > 0.10:
            print(f"FAIL: I0 off by {worst * 100:.1f} % at worst (tolerance 10 %)")
            return 1
        if worst_iq > 0.10:
            print(f"FAIL: supply current off by {worst_iq * 100:.1f} % at worst (tolerance 10 %)")
            return 1
        if failed:
            print("FAIL: operating point past tolerance")
            return 1
        return 0
    except SizingError as err:
        print(f"sizing: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
