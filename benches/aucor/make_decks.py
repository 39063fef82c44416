"""Writes devices.sp and pairs.sp from the test cells in cells/library.py."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))

from aucor.cell import fmt_um  # noqa: E402
from aucor.tech import DBU  # noqa: E402
from cells.library import CELLS  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CURRENT_PER_UM = 1e-6
SWEEP = 3
STEP = "1m"


def current(device):
    """1 uA per um of the device's whole width, in A."""
    return device.w * DBU * device.fingers * CURRENT_PER_UM


def rail(device):
    return "0" if device.type == "nfet" else "vdd"


def gate_net(device):
    return "gn" if device.type == "nfet" else "gp"


def drain_source(lines, tag, device, drain):
    """A 0 V source from mid; its current is positive into an nfet's drain and out of a pfet's."""
    if device.type == "nfet":
        lines.append(f"Vd{tag} mid {drain} 0")
    else:
        lines.append(f"Vd{tag} {drain} mid 0")


def crossing(lines, tag, device):
    """Control lines that leave the sweep value at 1 uA per um in the vector s{tag}."""
    # ln(I) is close to linear between 1 mV steps, so the crossing interpolates well
    lines.append(f"let l{tag} = ln(abs(i(vd{tag})) + 1e-18)")
    lines.append(f"meas dc s{tag} when l{tag}={_ln(current(device))}")


def _ln(value):
    return f"{math.log(value):.9g}"


def gate_difference(device, tag, other):
    """v(gate) at the crossing of tag minus that of other, in V; vdd drops out for a pfet."""
    return f"(s{tag} - s{other})" if device.type == "nfet" else f"(s{other} - s{tag})"


def reference(lines, tag, device):
    """The same kit device with no layout: one instance a finger, body on its source."""
    drain = f"dr{tag}"
    for finger in range(device.fingers):
        lines.append(f"Xr{tag}_{finger + 1} {drain} {gate_net(device)} {rail(device)} {rail(device)} "
                     f"{device.model} w={fmt_um(device.w)} l={fmt_um(device.l)}")
    drain_source(lines, f"r{tag}", device, drain)


def header(title):
    # every drain at vdd/2; nfet gates at v(sw), pfet gates at vdd - v(sw)
    return [title, ".param vmid={vdd/2}", "Vdd vdd 0 {vdd}", "Vmid mid 0 {vmid}",
            "Vsw sw 0 0", "Egn gn 0 sw 0 1", "Egp gp vdd sw 0 -1", ""]


def control(lines, measures, results):
    lines += [".control", f"dc Vsw 0 {SWEEP} {STEP}"]
    lines += measures
    lines += results
    lines += [".endc", ".end"]


def active(cell):
    return [device for device in cell.devices if not device.dummy]


def devices_deck(cells):
    lines = header("* Aucor library: gate voltage of each extracted transistor against the kit device")
    measures, results = [], []
    for index, cell in enumerate(cells, start=1):
        if not active(cell):
            continue
        lines.append(f"* {cell.name}")
        if cell.ports == ["D", "G", "S", "B"]:
            device = active(cell)[0]
            lines.append(f"Xc{index} d{index} {gate_net(device)} {rail(device)} {rail(device)} {cell.name}")
            drain_source(lines, f"c{index}", device, f"d{index}")
            checked = [(device.name, f"c{index}", device)]
        else:
            a, b = active(cell)
            lines.append(f"Xc{index} da{index} db{index} {gate_net(a)} {gate_net(b)} {rail(a)} {cell.name}")
            drain_source(lines, f"a{index}", a, f"da{index}")
            drain_source(lines, f"b{index}", b, f"db{index}")
            checked = [("A", f"a{index}", a), ("B", f"b{index}", b)]
        reference(lines, index, checked[0][2])
        crossing(measures, f"r{index}", checked[0][2])
        for label, tag, device in checked:
            crossing(measures, tag, device)
            results.append(f"echo {cell.name} {label}")
            results.append(f"let dvgs_mv = {gate_difference(device, tag, f'r{index}')} * 1000")
            results.append("print dvgs_mv")
        lines.append("")
    control(lines, measures, results)
    return "\n".join(lines) + "\n"


def pairs_deck(cells):
    lines = header("* Aucor library: offset of each extracted matched pair from its layout alone")
    measures, results = [], []
    for index, cell in enumerate(cells, start=1):
        if cell.ports[:4] != ["DA", "DB", "GA", "GB"]:
            continue
        a, b = active(cell)
        lines.append(f"* {cell.name}")
        lines.append(f"Xc{index} da{index} db{index} {gate_net(a)} {gate_net(b)} {rail(a)} {cell.name}")
        drain_source(lines, f"a{index}", a, f"da{index}")
        drain_source(lines, f"b{index}", b, f"db{index}")
        lines.append("")
        crossing(measures, f"a{index}", a)
        crossing(measures, f"b{index}", b)
        results.append(f"echo {cell.name}")
        results.append(f"let vos_uv = {gate_difference(a, f'a{index}', f'b{index}')} * 1e6")
        results.append("print vos_uv")
    control(lines, measures, results)
    return "\n".join(lines) + "\n"


def decks():
    cells = [build() for build in CELLS.values()]
    return {"devices.sp": devices_deck(cells), "pairs.sp": pairs_deck(cells)}


if __name__ == "__main__":
    note = "* generated by benches/aucor/make_decks.py from cells/library.py; do not edit\n"
    for name, text in decks().items():
        title, rest = text.split("\n", 1)
        with open(os.path.join(HERE, name), "w") as out:
            out.write(title + "\n" + note + rest)
