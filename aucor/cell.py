"""The cell that every primitive returns: layout, subcircuit, pins and devices."""

import os
from dataclasses import dataclass, field

import klayout.db as db

from . import inputs, tech


@dataclass
class Pin:
    name: str
    layer: tuple
    box: db.Box


@dataclass
class Device:
    name: str
    type: str
    w: int                      # per finger, database units
    l: int
    fingers: int
    finger_x: list = field(default_factory=list)   # channel centres, database units
    finger_y: list = field(default_factory=list)
    drain: str = ""
    gate: str = ""
    source: str = ""
    body: str = ""
    dummy: bool = False

    @property
    def model(self):
        return tech.DEVICES[self.type]

    @property
    def shorted(self):
        return self.drain == self.gate == self.source == self.body


def fmt_um(units):
    """Database units as a plain um number for SPICE (2, 0.5, 0.42)."""
    text = f"{units * tech.DBU:.3f}".rstrip("0").rstrip(".")
    return text or "0"


class Cell:
    def __init__(self, name, ports=()):
        inputs.cell_name("name", name)
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(name)
        self.ports = list(ports)
        self.pins = []
        self.devices = []

    # drawing
    def layer(self, layer):
        return self.layout.layer(*layer)

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer}: {left} {bottom} {right} {top}")
        self.top.shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))

    def polygon(self, layer, polygon):
        self.top.shapes(self.layer(layer)).insert(polygon)

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layer(layer)))

    def bbox(self, *layers):
        result = db.Box()
        for layer in layers:
            result += self.region(layer).bbox()
        return result

    def pin(self, name, layer, box):
        """Label a port on metal: text on the label purpose, a pin shape on the pin purpose."""
        self.top.shapes(self.layer(tech.LABEL_OF[layer])).insert(db.Text(name, db.Trans(box.center())))
        if layer in tech.PIN_OF:
            self.top.shapes(self.layer(tech.PIN_OF[layer])).insert(box)
        self.pins.append(Pin(name, layer, box))

    def add(self, other, dx=0, dy=0, pins=False):
        """Copy another cell's shapes and devices into this one, moved by (dx, dy)."""
        move = db.Trans(dx, dy)
        for index in other.layout.layer_indexes():
            info = other.layout.get_info(index)
            target = self.top.shapes(self.layout.layer(info.layer, info.datatype))
            for shape in other.top.shapes(index).each():
                if shape.is_text() and not pins:
                    continue
                target.insert(shape, move)
        for device in other.devices:
            copy = Device(**{**device.__dict__, "finger_x": [x + dx for x in device.finger_x],
                             "finger_y": [y + dy for y in device.finger_y]})
            self.devices.append(copy)
        if pins:
            for pin in other.pins:
                self.pins.append(Pin(pin.name, pin.layer, pin.box.moved(dx, dy)))

    # views
    def subcircuit(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            if device.shorted:
                continue
            for finger in range(device.fingers):
                lines.append(
                    f"X{device.name}_{finger + 1} {device.drain} {device.gate} {device.source} "
                    f"{device.body} {device.model} w={fmt_um(device.w)} l={fmt_um(device.l)}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def check(self):
        missing = [port for port in self.ports if port not in {pin.name for pin in self.pins}]
        if missing:
            raise ValueError(f"{self.name}: ports without a pin: {', '.join(missing)}")

    def write(self, folder):
        self.check()
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))
        with open(os.path.join(folder, f"{self.name}.spice"), "w") as out:
            out.write(f"* {self.name}, written by aucor\n")
            out.write(self.subcircuit())
