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
# every crossing seen lies between 0.67 V and 1.79 V over the three corners
SWEEP = (0.3, 2.5)
STEP = "1m"


def current(device):
    """1 uA per um of the device's whole width, in A."""
    return device.w * DBU * device.fingers * CURRENT_PER_UM


def rail(device):
    return "0" if device.type == "nfet" else "vdd"


def gate_net(device):
    return "gn" if device.type == "nfet" else "gp"


def sense(lines, tag, device, drain, to="mid"):
    """A 0 V source from `to` into the drain; its current is the device's."""
    if device.type == "nfet":
        lines.append(f"Vd{tag} {to} {drain} 0")
    else:
        lines.append(f"Vd{tag} {drain} {to} 0")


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


def active(cell):
    return [device for device in cell.devices if not device.dummy]


def diode(cell):
    """True where a device's drain is a gate net, as in a mirror: then every drain of the
    cell follows the gate, so all of its devices run at VDS = VGS."""
    gates = {device.gate for device in active(cell)}
    return any(device.drain in gates for device in active(cell))


def stacked(cell):
    return any(port.startswith("N") and port[1:].isdigit() for port in cell.ports)


def reference(lines, tag, device, at_gate):
    """The same kit device with no layout: one instance a finger, body on its source."""
    drain = f"dr{tag}"
    for finger in range(device.fingers):
        lines.append(f"Xr{tag}_{finger + 1} {drain} {gate_net(device)} {rail(device)} {rail(device)} "
                     f"{device.model} w={fmt_um(device.w)} l={fmt_um(device.l)}")
    sense(lines, f"r{tag}", device, drain, gate_net(device) if at_gate else "mid")


def instance(lines, index, cell):
    """One instance with every device conducting; returns (tag, device) of each."""
    devices = active(cell)
    at_gate = diode(cell)
    by_drain = {device.drain: device for device in devices}
    nets, senses, measured = [], [], []
    for port in cell.ports:
        tag = f"{index}_{port.lower()}"
        if port in by_drain:
            device = by_drain[port]
            nets.append(f"d{tag}")
            sense(senses, tag, device, f"d{tag}", gate_net(device) if at_gate else "mid")
            measured.append((tag, device))
        elif any(port == device.gate for device in devices):
            nets.append(gate_net(devices[0]))
        else:
            nets.append(rail(devices[0]))
    lines.append(f"Xc{index} {' '.join(nets)} {cell.name}")
    lines += senses
    return measured


def stack_instances(lines, index, cell):
    """One instance a level of a series stack: the measured device between its rail-side
    node and a node at mid, every other gate off and every other device at VDS = 0."""
    device_of = {device.name: device for device in active(cell)}
    levels = len(device_of)
    nodes = ["S"] + [f"N{k}" for k in range(1, levels)] + ["D"]
    measured = []
    for level in range(1, levels + 1):
        device = device_of[f"M{level}"]
        tag = f"{index}_m{level}"
        nets = []
        for port in cell.ports:
            if port == f"G{level}":
                nets.append(gate_net(device))
            elif port.startswith("G") or port == "B":
                nets.append(rail(device))
            elif nodes.index(port) < level:
                nets.append(rail(device))
            elif nodes.index(port) == level:
                nets.append(f"d{tag}")
            else:
                nets.append("mid")
        lines.append(f"Xc{tag} {' '.join(nets)} {cell.name}")
        sense(lines, tag, device, f"d{tag}")
        measured.append((tag, device))
    return measured


def measure(lines, index, cell):
    lines.append(f"* {cell.name}")
    return stack_instances(lines, index, cell) if stacked(cell) else instance(lines, index, cell)


def header(title):
    # drains at vdd/2 (or at the gate in a mirror); nfet gates at v(sw), pfet gates at vdd - v(sw)
    return [title, ".param vmid={vdd/2}", "Vdd vdd 0 {vdd}", "Vmid mid 0 {vmid}",
            "Vsw sw 0 0", "Egn gn 0 sw 0 1", "Egp gp vdd sw 0 -1", ""]


def control(lines, measures, results):
    lines += [".control", f"dc Vsw {SWEEP[0]} {SWEEP[1]} {STEP}"]
    lines += measures
    lines += results
    lines += [".endc", ".end"]


def matched(cell):
    """The device pairs whose offset the pairs deck measures."""
    names = [device.name for device in active(cell)]
    if diode(cell):
        reference_device = next(d.name for d in active(cell) if d.drain == d.gate)
        return [(reference_device, name) for name in names if name != reference_device]
    if set(names) == {"A", "B"}:
        return [("A", "B")]
    if set(names) == {"MP1", "MP2", "MP3", "MP4"}:
        return [("MP1", "MP2"), ("MP3", "MP4"), ("MP1", "MP4"), ("MP2", "MP3")]
    return []


def devices_deck(cells):
    lines = header("* Aucor library: gate voltage of each extracted transistor against the kit device")
    measures, results = [], []
    for index, cell in enumerate(cells, start=1):
        if not active(cell):
            continue
        measured = measure(lines, index, cell)
        for tag, device in measured:
            reference(lines, tag, device, diode(cell))
            crossing(measures, tag, device)
            crossing(measures, f"r{tag}", device)
            results.append(f"echo {cell.name} {device.name}")
            results.append(f"let dvgs_mv = {gate_difference(device, tag, f'r{tag}')} * 1000")
            results.append("print dvgs_mv")
        lines.append("")
    control(lines, measures, results)
    return "\n".join(lines) + "\n"


def pairs_deck(cells):
    lines = header("* Aucor library: offset of each extracted matched pair from its layout alone")
    measures, results = [], []
    for index, cell in enumerate(cells, start=1):
        pairs = matched(cell)
        if not pairs:
            continue
        tags = {device.name: (tag, device) for tag, device in measure(lines, index, cell)}
        lines.append("")
        for tag, device in tags.values():
            crossing(measures, tag, device)
        for first, second in pairs:
            (tag_a, a), (tag_b, _) = tags[first], tags[second]
            results.append(f"echo {cell.name} {first} {second}")
            results.append(f"let vos_uv = {gate_difference(a, tag_a, tag_b)} * 1e6")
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
