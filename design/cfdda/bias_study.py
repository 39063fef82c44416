"""The bias reference's development bench (design review R36), run outside CI.

    python design/cfdda/bias_study.py [--corners all|NAME,...] [--jobs N]

At each corner it runs cfdda_bias from design/cfdda/cfdda.spice alone, with one n-unit and one
p-unit as loads, in ngspice with the models and settings of design/cfdda/sizing.py (the kit's
combined models for the corner, noopiter, one thread), and prints:

- i0_ua: the n-unit's current at the operating point, PD low;
- ipd_na: the supply current of the whole bench at the operating point with PD high, and
  off_pd, OFF there (it must be high);
- start_us: from the operating point with PD high, PD falls at 10 us; the time from PD falling
  to the n-unit's current staying within 1 % of i0_ua. An end value more than 1 % from i0_ua
  fails the run;
- ramp_1ms_us and ramp_10ms_us: VDD rises from 0 V over 1 ms and over 10 ms with PD low; the
  time from VDD reaching its final value to the n-unit's current staying within 1 % of i0_ua
  (negative when the current is there before, since I0 hardly moves with VDD), and OFF at the
  end of the run, half the ramp's time later (it must be low). An end value more than 1 % from
  i0_ua fails the run;
- loop_pm_deg, loop_ugf_mhz: the margin and unity-gain frequency of the CTAT branch's local loop
  (VC - MCT1 - GC - MCT2 - VC), from a Tian probe between GC and MCT2's gate on a copy of the
  subcircuit; and loop_pm_v_deg, loop_ugf_v_mhz, the same loop from the probe's voltage
  injection alone, -v(GC)/v(GCP), a second reading that holds at a gate, which draws no current
  at DC: it checks the probe's formula.

Limits: start_us at most 10 us (the plan's share of the wake-up for the reference, plan section
Benches), ipd_na at most 100 nA (the whole block's power-down budget), loop_pm_deg at least
45 degrees, OFF as above, and the voltage injection's UGF within 10 % and its margin within
5 degrees of the probe's at every corner. It exits
1 when a limit is missed and 2 when a run fails, a figure is missing or a line cannot be read.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sizing  # noqa: E402

LIMITS = {"start_us": 10.0, "ipd_na": 100.0, "loop_pm_deg": 45.0}
SETTLE = 0.01          # within 1 % of the operating point's I0
UGF_TOL = 0.10         # the voltage injection's UGF against the Tian probe's
PM_TOL = 5.0           # and its margin, in degrees
FIGURES = ("i0_ua", "ipd_na", "off_pd", "start_us", "start_end_ua", "ramp_1ms_us",
           "ramp_1ms_end_ua", "off_1ms", "ramp_10ms_us", "ramp_10ms_end_ua", "off_10ms",
           "loop_pm_deg", "loop_ugf_mhz", "loop_pm_v_deg", "loop_ugf_v_mhz")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


class StudyError(Exception):
    pass


def probe_copy(text):
    """cfdda_bias with GC and MCT2's gate brought out as ports GC and GCP, for the Tian probe"""
    head = ".subckt cfdda_bias VDD VSS NB PB PD OFF\n"
    gate = re.compile(r"^(XMCT2 PB )GC( VC VSS .*)$", re.M)
    if text.count(head) != 1:
        raise StudyError("expected one '.subckt cfdda_bias VDD VSS NB PB PD OFF' line")
    body = text[text.index(head):]
    body = body[:body.index(".ends cfdda_bias") + len(".ends cfdda_bias")]
    if len(gate.findall(body)) != 1:
        raise StudyError("expected one MCT2 with its gate on GC in cfdda_bias")
    copy = gate.sub(r"\1GCP\2", body).replace(head, ".subckt cfdda_bias_probe VDD VSS NB PB PD "
                                              "OFF GC GCP\n", 1)
    return copy.replace(".ends cfdda_bias", ".ends cfdda_bias_probe")


LOADS = (f"XN DN NB 0 0 {NFET} w=4 l=4\nVN VDD DN 0\n"
         f"XP DP PB VDD VDD {PFET} w=4 l=4\nVP DP 0 0\n")
OP = "op\nlet i0_ua = i(VN)*1e6\nprint i0_ua\n"


def decks(corner, netlist):
    """the four decks of one corner: PD step, the two ramps, the loop probe"""
    head = "* bias study\n" + sizing.model_header(corner) + ".options noopiter method=gear\n" + \
        f".include {netlist}\n"
    start = (head + "Vdd VDD 0 {vdd}\nVpd PD 0 dc 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)\n"
             "XB VDD 0 NB PB PD OFF cfdda_bias\n" + LOADS +
             ".control\n" + OP + f"alter Vpd dc = {corner['vdd']}\nop\n"
             "let ipd_na = -i(Vdd)*1e9\nlet off_pd = v(OFF)\nprint ipd_na\nprint off_pd\n"
             "tran 20n 60u\nlet i = i(VN)*1e6\n"
             "let e = abs(i/op1.i0_ua - 1)\n"
             f"meas tran ts WHEN e={SETTLE} CROSS=LAST\n"
             "let start_us = ts*1e6 - 10.01\nprint start_us\n"
             "let start_end_ua = i[length(i) - 1]\nprint start_end_ua\n.endc\n.end\n")
    ramps = {}
    for name, ms in (("1ms", 1), ("10ms", 10)):
        stop = ms * 1.5
        ramps[name] = (head + f"Vdd VDD 0 dc {{vdd}} pwl(0 0 {ms}m {{vdd}})\nVpd PD 0 0\n"
                       "XB VDD 0 NB PB PD OFF cfdda_bias\n" + LOADS +
                       ".control\n" + OP + f"tran {ms}u {stop}m uic\nlet i = i(VN)*1e6\n"
                       "let e = abs(i/op1.i0_ua - 1)\n"
                       f"meas tran ts WHEN e={SETTLE} CROSS=LAST\n"
                       f"let ramp_{name}_us = ts*1e6 - {ms * 1000}\nprint ramp_{name}_us\n"
                       f"let ramp_{name}_end_ua = i[length(i) - 1]\nprint ramp_{name}_end_ua\n"
                       f"let off_{name} = v(OFF)[length(v(OFF)) - 1]\nprint off_{name}\n"
                       ".endc\n.end\n")
    loop = (head + "{probe}\nVdd VDD 0 {vdd}\nVpd PD 0 0\n"
            "XB VDD 0 NB PB PD OFF GC GCP cfdda_bias_probe\n" + LOADS +
            "Vx GC GCP dc 0 ac 0\nIx 0 GCP dc 0 ac 0\n"
            ".control\nop\n"
            "alter @Vx[acmag] = 1\nac dec 50 100 1g\nset first = $curplot\n"
            "let tv = -v(GC)/v(GCP)\nlet tvm = db(tv)\nlet tvp = 180/pi*cph(tv)\n"
            "meas ac ugfv WHEN tvm=0 CROSS=LAST\nmeas ac phv FIND tvp AT=ugfv\n"
            "let loop_pm_v_deg = 180 + phv\nlet loop_ugf_v_mhz = ugfv/1e6\n"
            "print loop_pm_v_deg\nprint loop_ugf_v_mhz\n"
            "alter @Vx[acmag] = 0\nalter @Ix[acmag] = 1\nac dec 50 100 1g\n"
            "let t = -1/(1 - 1/(2*({$first}.i(Vx)*v(GCP) - {$first}.v(GCP)*i(Vx))"
            " - {$first}.v(GCP) - i(Vx)))\n"
            "let tm = db(t)\nlet tp = 180/pi*cph(t)\n"
            "meas ac ugf WHEN tm=0 CROSS=LAST\nmeas ac ph FIND tp AT=ugf\n"
            "let loop_pm_deg = 180 + ph\nlet loop_ugf_mhz = ugf/1e6\n"
            "print loop_pm_deg\nprint loop_ugf_mhz\n.endc\n.end\n")
    return {"start": start, "ramp_1ms": ramps["1ms"], "ramp_10ms": ramps["10ms"],
            "loop": loop}


def parse(text, names):
    """'name = number' lines, read by the sizing script's own reader: each name must appear
    exactly once, parse and be finite"""
    try:
        return sizing.parse_values(text, names)
    except sizing.SizingError as err:
        raise StudyError(str(err))


PRINTS = {"start": ("i0_ua", "ipd_na", "off_pd", "start_us", "start_end_ua"),
          "ramp_1ms": ("ramp_1ms_us", "ramp_1ms_end_ua", "off_1ms"),
          "ramp_10ms": ("ramp_10ms_us", "ramp_10ms_end_ua", "off_10ms"),
          "loop": ("loop_pm_v_deg", "loop_ugf_v_mhz", "loop_pm_deg", "loop_ugf_mhz")}


def run_corner(corner, netlist, probe_file):
    figures = {}
    for key, deck in decks(corner, netlist).items():
        deck = deck.replace("{probe}", f".include {probe_file}")
        try:
            out = sizing.ngspice(deck, timeout=900)
        except sizing.SizingError as err:
            raise StudyError(f"{corner['name']} {key}: {err}")
        try:
            figures.update(parse(out, PRINTS[key]))
        except StudyError as err:
            raise StudyError(f"{corner['name']} {key}: {err}")
    return figures


def judge(name, f, vdd):
    """the misses of one corner's figures, as sentences; a missing figure is an error"""
    missing = [k for k in FIGURES if k not in f]
    if missing:
        raise StudyError(f"{name}: no {', '.join(missing)}")
    misses = []
    if f["i0_ua"] <= 0:
        misses.append(f"I0 {f['i0_ua']:.4g} uA: the reference does not run")
    if f["start_us"] > LIMITS["start_us"]:
        misses.append(f"start {f['start_us']:.2f} us over {LIMITS['start_us']:g} us")
    if f["ipd_na"] > LIMITS["ipd_na"]:
        misses.append(f"power-down current {f['ipd_na']:.2f} nA over {LIMITS['ipd_na']:g} nA")
    if f["loop_pm_deg"] < LIMITS["loop_pm_deg"]:
        misses.append(f"CTAT loop margin {f['loop_pm_deg']:.1f} degrees under "
                      f"{LIMITS['loop_pm_deg']:g}")
    for key in ("start_end_ua", "ramp_1ms_end_ua", "ramp_10ms_end_ua"):
        if f["i0_ua"] > 0 and abs(f[key] / f["i0_ua"] - 1) > SETTLE:
            misses.append(f"{key} {f[key]:.4g} uA is more than 1 % from I0 {f['i0_ua']:.4g} uA")
    if f["off_pd"] < vdd / 2:
        misses.append(f"OFF low ({f['off_pd']:.3g} V) in power-down")
    for key in ("off_1ms", "off_10ms"):
        if f[key] > vdd / 2:
            misses.append(f"OFF still high ({f[key]:.3g} V) at the end of the {key[4:]} ramp")
    if f["loop_ugf_mhz"] <= 0 or abs(f["loop_ugf_v_mhz"] / f["loop_ugf_mhz"] - 1) > UGF_TOL:
        misses.append(f"voltage-injection loop UGF {f['loop_ugf_v_mhz']:.3g} MHz against the "
                      f"Tian probe's {f['loop_ugf_mhz']:.3g} MHz, past {UGF_TOL * 100:.0f} %")
    if abs(f["loop_pm_v_deg"] - f["loop_pm_deg"]) > PM_TOL:
        misses.append(f"voltage-injection loop margin {f['loop_pm_v_deg']:.1f} degrees against "
                      f"the Tian probe's {f['loop_pm_deg']:.1f}, past {PM_TOL:g} degrees")
    return misses


def worst(results, key, high=True):
    """the corner with the largest (or least) figure, and the figure"""
    if not results:
        raise StudyError("no corner to compare")
    pick = max if high else min
    name = pick(results, key=lambda n: results[n][key])
    return name, results[name][key]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default="all")
    parser.add_argument("--jobs", type=int, default=min(3, len(os.sched_getaffinity(0))))
    parser.add_argument("--netlist", default=sizing.NETLIST)
    parser.add_argument("--out", default=os.path.join(sizing.ROOT, "build", "bias_study"))
    args = parser.parse_args(argv)
    try:
        corners = sizing.load_corners()
        names = sizing.chosen_corners(corners, args.corners)
        if args.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        os.makedirs(args.out, exist_ok=True)
        with open(args.netlist) as handle:
            text = handle.read()
        probe_file = os.path.join(args.out, "cfdda_bias_probe.spice")
        with open(probe_file, "w") as handle:
            handle.write(probe_copy(text) + "\n")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            got = list(pool.map(lambda n: run_corner(dict(corners[n], name=n),
                                                     os.path.abspath(args.netlist),
                                                     os.path.abspath(probe_file)), names))
        results = dict(zip(names, got))
        print(f"{'corner':20} {'I0 uA':>7} {'PD nA':>7} {'start us':>8} {'1 ms ramp':>9} "
              f"{'10 ms ramp':>10} {'loop PM':>7} {'UGF MHz':>7} {'PM v':>6} {'UGF v':>6}")
        misses = []
        for name in names:
            f = results[name]
            print(f"{name:20} {f['i0_ua']:7.4f} {f['ipd_na']:7.2f} {f['start_us']:8.2f} "
                  f"{f['ramp_1ms_us']:9.1f} {f['ramp_10ms_us']:10.1f} {f['loop_pm_deg']:7.1f} "
                  f"{f['loop_ugf_mhz']:7.3f} {f['loop_pm_v_deg']:6.1f} {f['loop_ugf_v_mhz']:6.3f}")
            misses += [f"{name}: {m}" for m in judge(name, f, corners[name]["vdd"])]
        for key, high, unit in (("start_us", True, "us"), ("ipd_na", True, "nA"),
                                ("loop_pm_deg", False, "degrees")):
            name, value = worst(results, key, high)
            print(f"worst {key}: {value:.3f} {unit} at {name}")
        print("misses: " + ("; ".join(misses) if misses else "none"))
        return 1 if misses else 0
    except (StudyError, sizing.SizingError, OSError) as err:
        print(f"bias_study: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
