"""aucor check: end dummies, closed guard rings and common centroids against a matching intent."""

import argparse
import itertools
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from . import tech

NAME = re.compile(r"[A-Za-z0-9_]+")
CENTROID_LIMIT = Fraction(5, 1000)   # um
LABELS = {"li1": tech.LI1_LABEL, "met1": tech.MET1_LABEL, "met2": tech.MET2_LABEL,
          "met3": tech.MET3_LABEL}


class Refusal(Exception):
    """An input that the check cannot judge."""


# intent

@dataclass
class DeviceIntent:
    name: str
    gate: str
    diffusion: tuple


@dataclass
class RowIntent:
    devices: tuple
    dummy: str


@dataclass
class RingIntent:
    net: str
    devices: tuple


@dataclass
class Intent:
    devices: dict
    rows: list
    rings: list
    centroids: list

    def nets(self):
        found = {device.gate for device in self.devices.values()}
        found |= {net for device in self.devices.values() for net in device.diffusion}
        found |= {row.dummy for row in self.rows} | {ring.net for ring in self.rings}
        return found


def _table(value, where, keys):
    if not isinstance(value, dict):
        raise Refusal(f"{where} must be a table")
    for key in value:
        if key not in keys:
            raise Refusal(f"{where}: unknown key {key!r}")
    for key in keys:
        if key not in value:
            raise Refusal(f"{where}: missing key {key!r}")
    return value


def _tables(value, where):
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise Refusal(f"{where} must be an array of tables, written [[{where}]]")
    return value


def _net(value, where):
    if not isinstance(value, str):
        raise Refusal(f"{where} must be a string")
    if not NAME.fullmatch(value):
        raise Refusal(f"{where}: {value!r} is not a net name (letters, digits and underscores)")
    return value


def _device_list(value, where, devices, least):
    if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
        raise Refusal(f"{where} must be a list of device names")
    if len(value) < least:
        raise Refusal(f"{where} needs at least {least} device{'s' if least > 1 else ''}")
    for name in value:
        if name not in devices:
            raise Refusal(f"{where}: device {name!r} is not declared as [device.{name}]")
    if len(set(value)) != len(value):
        raise Refusal(f"{where} names a device twice")
    return tuple(value)


def read_intent(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise Refusal(f"cannot read intent {path}: {error.strerror or error}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Refusal(f"{path}: not valid TOML: {error}")
    try:
        return _parse_intent(data)
    except Refusal as error:
        raise Refusal(f"{path}: {error}")


def _parse_intent(data):
    for key in data:
        if key not in ("device", "row", "ring", "centroid"):
            raise Refusal(f"unknown key {key!r}")
    if not any(key in data for key in ("row", "ring", "centroid")):
        raise Refusal("incomplete: no [[row]], [[ring]] or [[centroid]]")

    declared = data.get("device", {})
    if not isinstance(declared, dict):
        raise Refusal("device must be a table of [device.NAME] tables")
    devices = {}
    for name, entry in declared.items():
        where = f"[device.{name}]"
        if not NAME.fullmatch(name):
            raise Refusal(f"{where}: {name!r} is not a device name (letters, digits and underscores)")
        _table(entry, where, ("gate", "diffusion"))
        diffusion = entry["diffusion"]
        if not isinstance(diffusion, list) or len(diffusion) != 2:
            raise Refusal(f"{where} diffusion must be a list of the two source and drain nets")
        devices[name] = DeviceIntent(name, _net(entry["gate"], f"{where} gate"),
                                     tuple(_net(net, f"{where} diffusion") for net in diffusion))
    for first, second in itertools.combinations(devices.values(), 2):
        if (first.gate, sorted(first.diffusion)) == (second.gate, sorted(second.diffusion)):
            raise Refusal(f"devices {first.name} and {second.name} have the same nets, "
                          f"so their transistors cannot be told apart")

    rows, rings, centroids = [], [], []
    for index, entry in enumerate(_tables(data.get("row", []), "row")):
        where = f"row {index + 1}"
        _table(entry, where, ("devices", "dummy"))
        rows.append(RowIntent(_device_list(entry["devices"], f"{where} devices", devices, 1),
                              _net(entry["dummy"], f"{where} dummy")))
    for index, entry in enumerate(_tables(data.get("ring", []), "ring")):
        where = f"ring {index + 1}"
        _table(entry, where, ("net", "devices"))
        rings.append(RingIntent(_net(entry["net"], f"{where} net"),
                                _device_list(entry["devices"], f"{where} devices", devices, 1)))
    for index, entry in enumerate(_tables(data.get("centroid", []), "centroid")):
        where = f"centroid {index + 1}"
        _table(entry, where, ("devices",))
        centroids.append(_device_list(entry["devices"], f"{where} devices", devices, 2))
    if not rows and not rings and not centroids:
        raise Refusal("incomplete: every [[row]], [[ring]] and [[centroid]] array is empty")
    return Intent(devices, rows, rings, centroids)


# layout

def read_layout(path, cell_name=None):
    if not os.path.isfile(path):
        raise Refusal(f"no GDS at {path}")
    if os.path.getsize(path) == 0:
        raise Refusal(f"{path} is empty (zero bytes)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refusal(f"cannot read {path}: {str(error).splitlines()[0]}")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Refusal(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise Refusal(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise Refusal(f"{path} has several top cells ({names}); name one with --cell")
        cell = tops[0]
    if all(cell.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise Refusal(f"cell {cell.name} in {path} has no shapes")
    return layout, cell


@dataclass
class Transistor:
    type: str
    gate: frozenset          # label texts of each terminal's net
    source: frozenset        # KLayout's own source and drain, used only as a set
    drain: frozenset
    bulk: frozenset
    channel: db.Polygon
    width: Fraction          # database units

    def centre2(self):
        """The channel's bbox centre in half database units, so it stays an integer."""
        box = self.channel.bbox()
        return box.left + box.right, box.bottom + box.top

    def belongs_to(self, device):
        first, second = device.diffusion
        return device.gate in self.gate and (
            (first in self.source and second in self.drain)
            or (first in self.drain and second in self.source))


class Extraction:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.dbu = Fraction(repr(layout.dbu))
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        self.layers = {}

        def original(layer):
            index = layout.find_layer(*layer)
            return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

        nwell, diff, tap, poly = (original(layer) for layer in (tech.NWELL, tech.DIFF, tech.TAP, tech.POLY))
        nsdm, psdm = original(tech.NSDM), original(tech.PSDM)
        # the substrate is everything outside the n-wells, a little beyond the cell
        margin = round(1 / layout.dbu)
        substrate = db.Region(cell.bbox().enlarged(margin, margin)) - nwell
        pdiff = diff & psdm & nwell
        ndiff = (diff & nsdm) - nwell
        self.diff = diff.merged()

        register = {
            "nwell": nwell, "substrate": substrate, "tap": tap, "ntap": tap & nsdm,
            "ptap": tap & psdm, "pgate": pdiff & poly, "ngate": ndiff & poly,
            "psd": pdiff - poly, "nsd": ndiff - poly, "poly": poly,
        }
        for name, layer in (("licon", tech.LICON), ("li1", tech.LI1), ("mcon", tech.MCON),
                            ("met1", tech.MET1), ("via1", tech.VIA1), ("met2", tech.MET2),
                            ("via2", tech.VIA2), ("met3", tech.MET3)):
            register[name] = original(layer)
        for name, region in register.items():
            self.l2n.register(region, name)
            self.layers[name] = region
        self.labels = []
        for metal, layer in LABELS.items():
            index = layout.find_layer(*layer)
            texts = db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))
            self.labels.append(self.l2n.register(texts, f"{metal}_label"))
            self.l2n.connect(self.layers[metal], texts)

        for type, well in (("pfet", "nwell"), ("nfet", "substrate")):
            prefix = type[0]
            self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor(type), {
                "SD": self.layers[f"{prefix}sd"], "G": self.layers[f"{prefix}gate"],
                "P": self.layers["poly"], "W": self.layers[well]})
        for name in ("nwell", "substrate", "tap", "psd", "nsd", "poly", "licon", "li1", "mcon",
                     "met1", "via1", "met2", "via2", "met3"):
            self.l2n.connect(self.layers[name])
        for lower, upper in (("nwell", "ntap"), ("substrate", "ptap"), ("ntap", "tap"),
                             ("ptap", "tap"), ("tap", "licon"), ("psd", "licon"),
                             ("nsd", "licon"), ("poly", "licon"), ("licon", "li1"),
                             ("li1", "mcon"), ("mcon", "met1"), ("met1", "via1"),
                             ("via1", "met2"), ("met2", "via2"), ("via2", "met3")):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

        errors = [str(error) for error in self.l2n.each_error()]
        if errors:
            raise Refusal(f"extraction of {cell.name}: {errors[0]}")
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self._names = {}
        self.transistors = [self._transistor(device) for device in self.circuit.each_device()]

    def names(self, net):
        if net is None:
            return frozenset()
        key = net.cluster_id
        if key not in self._names:
            self._names[key] = frozenset(
                text.string for index in self.labels
                for text in self.l2n.texts_of_net(net, index, True).each())
        return self._names[key]

    def nets_named(self, name):
        return [net for net in self.circuit.each_net() if name in self.names(net)]

    def label_nets(self):
        return set().union(*(self.names(net) for net in self.circuit.each_net()))

    def _transistor(self, device):
        terminals = db.DeviceClassMOS4Transistor
        nets = {terminal: self.names(device.net_for_terminal(terminal))
                for terminal in (terminals.TERMINAL_S, terminals.TERMINAL_G,
                                 terminals.TERMINAL_D, terminals.TERMINAL_B)}
        shapes = self.l2n.shapes_of_terminal(device.terminal_ref(terminals.TERMINAL_G))
        polygons = [polygon for region in shapes.values() for polygon in region.merged().each()]
        if len(polygons) != 1:
            raise Refusal(f"{device.device_class().name} at {_point_um(device.trans.disp)}: "
                          f"cannot find its one gate polygon")
        return Transistor(
            type=device.device_class().name,
            gate=nets[terminals.TERMINAL_G], source=nets[terminals.TERMINAL_S],
            drain=nets[terminals.TERMINAL_D], bulk=nets[terminals.TERMINAL_B],
            channel=polygons[0],
            width=Fraction(round(2 * device.parameter("W") / self.layout.dbu), 2))

    def probe(self, type, point):
        """Label texts of the source or drain diffusion under a point."""
        layer = self.layers["psd" if type == "pfet" else "nsd"]
        return self.names(self.l2n.probe_net(layer, point))

    def net_shapes(self, name, layer):
        region = db.Region()
        for net in self.nets_named(name):
            region += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return region.merged()

    def um(self, units):
        return units * self.dbu


# reports

def _number(value, places):
    text = f"{float(round(value, places)):.{places}f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def _point_um(point):
    return f"({_number(Fraction(repr(point.x)), 4)}, {_number(Fraction(repr(point.y)), 4)})"


def _net_text(names):
    return "/".join(sorted(names)) if names else "(unlabelled)"


# rules

def check(extraction, intent):
    missing = sorted(intent.nets() - extraction.label_nets())
    if missing:
        raise Refusal(f"net {missing[0]} named in the intent has no label in {extraction.cell.name}")
    members = {}
    for name, device in intent.devices.items():
        members[name] = [t for t in extraction.transistors if t.belongs_to(device)]
        if not members[name]:
            raise Refusal(f"device {name} (gate {device.gate}, diffusion "
                          f"{' '.join(device.diffusion)}) has no transistor in {extraction.cell.name}")

    failures = []
    for row in intent.rows:
        failures += _check_row(extraction, row, members)
    for ring in intent.rings:
        failures += _check_ring(extraction, ring, members)
    for group in intent.centroids:
        failures += _check_centroid(extraction, group, members)
    return failures


def _centre_text(extraction, transistor):
    x2, y2 = transistor.centre2()
    return (f"({_number(extraction.um(Fraction(x2, 2)), 4)}, "
            f"{_number(extraction.um(Fraction(y2, 2)), 4)})")


def _check_row(extraction, row, members):
    listed = [t for name in row.devices for t in members[name]]
    islands = [island for island in extraction.diff.each()
               if any(_inside(t.channel, island) for t in listed)]
    if not islands:
        raise Refusal(f"row {' '.join(row.devices)} resolves to no diffusion row")

    label = f"dummy: row {' '.join(row.devices)}"
    failures = []
    for island in sorted(islands, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        gates = sorted((t for t in extraction.transistors if _inside(t.channel, island)),
                       key=lambda t: t.centre2())
        for side, gate in (("left", gates[0]), ("right", gates[-1])):
            box = gate.channel.bbox()
            y = (box.bottom + box.top) // 2
            x = box.left - 1 if side == "left" else box.right + 1
            outer = extraction.probe(gate.type, db.Point(x, y))
            if row.dummy not in gate.gate or row.dummy not in outer:
                failures.append(
                    f"{label}, {side} end: gate at {_centre_text(extraction, gate)} on "
                    f"{_net_text(gate.gate)} with outer diffusion on {_net_text(outer)} "
                    f"is not a dummy on {row.dummy}")
        for bulk in sorted({t.bulk for t in gates if row.dummy not in t.bulk}, key=sorted):
            kinds = sorted({t.type for t in gates if t.bulk == bulk})
            failures.append(
                f"{label} at {_centre_text(extraction, gates[0])}: dummy net {row.dummy} "
                f"is not the well net {_net_text(bulk)} of its {' and '.join(kinds)}s")
    return failures


def _inside(polygon, outer):
    return polygon.bbox().inside(outer.bbox()) and (db.Region(polygon) - db.Region(outer)).is_empty()


def _holes(region):
    holes = db.Region()
    for polygon in region.each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def _check_ring(extraction, ring, members):
    failures = []
    for layer in ("tap", "met1"):
        holes = _holes(extraction.net_shapes(ring.net, layer))
        for name in ring.devices:
            open_channels = [t for t in members[name] if not (db.Region(t.channel) - holes).is_empty()]
            if open_channels:
                failures.append(
                    f"ring: no closed ring on {layer} of net {ring.net} around {name} at "
                    f"{_centre_text(extraction, open_channels[0])} "
                    f"({len(open_channels)} of {len(members[name])} transistors)")
    return failures


def centroid(extraction, transistors):
    """W-weighted mean of the channel centres, in um, as exact fractions."""
    total = sum(t.width for t in transistors)
    x = sum(t.width * t.centre2()[0] for t in transistors) / total / 2
    y = sum(t.width * t.centre2()[1] for t in transistors) / total / 2
    return extraction.um(x), extraction.um(y)


def _check_centroid(extraction, group, members):
    centres = {name: centroid(extraction, members[name]) for name in group}
    worst = None
    for first, second in itertools.combinations(group, 2):
        dx = centres[second][0] - centres[first][0]
        dy = centres[second][1] - centres[first][1]
        error = max(abs(dx), abs(dy))
        if worst is None or error > worst[0]:
            worst = (error, first, second, dx, dy)
    error, first, second, dx, dy = worst
    if error <= CENTROID_LIMIT:
        return []
    where = lambda name: f"({_number(centres[name][0], 5)}, {_number(centres[name][1], 5)})"
    return [f"centroid: {first} {where(first)} and {second} {where(second)} differ by "
            f"dx = {_number(dx * 1000, 3)} nm, dy = {_number(dy * 1000, 3)} nm"]


# command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Refusal(message)


def run(gds, intent_path, cell_name=None):
    """Failures of one cell, or Refusal when the inputs cannot be judged."""
    intent = read_intent(intent_path)
    layout, cell = read_layout(gds, cell_name)
    return check(Extraction(layout, cell), intent)


def main(argv):
    parser = _Parser(prog="python -m aucor check")
    parser.add_argument("gds")
    parser.add_argument("--intent", required=True)
    parser.add_argument("--cell")
    try:
        arguments = parser.parse_args(argv)
        failures = run(arguments.gds, arguments.intent, arguments.cell)
    except Refusal as error:
        print(f"aucor check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash is an undecided result, never a pass
        print(f"aucor check: cannot judge, {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for line in failures:
        print(line)
    print(f"errors = {len(failures)}")
    return 1 if failures else 0
