"""Layouts that aucor check must refuse or accept, drawn from the library's own pieces."""

import sys

import klayout.db as db

from aucor import Cell, pair_interdigitated, tech
from aucor.rings import clearance, draw_ring, link_gate, link_track
from aucor.row import SD_WIDTH, Finger, Row

L = tech.um(1)


def ringed_row(name, type, fingers, regions, devices, ring_net):
    """One row of W = 1 um, L = 1 um gates in a ring on `ring_net`, every other net labelled."""
    cell = Cell(name)
    row = Row(type, L, L, fingers, regions, devices).draw(cell)
    kind = "ptap" if type == "nfet" else "nwell"
    sides = draw_ring(cell, clearance(cell, kind), tech.TAP_WIDTH, kind, ring_net)
    for net, track in row.track_boxes.items():
        if net == ring_net:
            link_track(cell, track, sides)
        else:
            cell.pin(net, tech.MET2, db.Box(*track))
    for net, strip in row.gate_boxes.items():
        if net == ring_net:
            link_gate(cell, strip, sides)
        else:
            cell.pin(net, tech.MET1, db.Box(*strip))
    return cell


def units(pattern, drains, gates, source):
    """Fingers and inner regions of two-finger units that share a drain, as in the pair."""
    fingers, regions = [], []
    for letter in pattern:
        fingers += [Finger(letter, gates[letter])] * 2
        regions += [drains[letter], source]
    return fingers, regions


def gate_centre(index):
    return index * (L + SD_WIDTH) + SD_WIDTH + L // 2


def move_gate(cell, index, dx):
    """Move the poly of the gate at `index` in its row by dx database units."""
    x = gate_centre(index)
    poly = cell.top.shapes(cell.layer(tech.POLY))
    [shape] = [shape for shape in poly.each() if shape.bbox().left < x < shape.bbox().right]
    shape.transform(db.Trans(dx, 0))


def cut(cell, layer, box):
    shapes = cell.top.shapes(cell.layer(layer))
    region = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(region)


# p-channel pair in an n-well tied to its source S, with its end dummies on VDD
def rail_dummies():
    fingers, regions = units("ABBA", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "S")
    devices = {
        "A": dict(drain="DA", gate="GA", source="S", body="S"),
        "B": dict(drain="DB", gate="GB", source="S", body="S"),
        "DUMMY": dict(drain="S", gate="VDD", source="VDD", body="S", dummy=True),
    }
    fingers = [Finger("DUMMY", "VDD")] + fingers + [Finger("DUMMY", "VDD")]
    regions = ["VDD", "S"] + regions + ["VDD"]
    return ringed_row("rail_dummies", "pfet", fingers, regions, devices, "S")


# n-channel mirror row A B B A, A the diode on G
def mirror(left_dummy=True):
    fingers, regions = units("ABBA", {"A": "G", "B": "DB"}, {"A": "G", "B": "G"}, "VSS")
    devices = {
        "A": dict(drain="G", gate="G", source="VSS", body="VSS"),
        "B": dict(drain="DB", gate="G", source="VSS", body="VSS"),
        "DUMMY": dict(drain="VSS", gate="VSS", source="VSS", body="VSS", dummy=True),
    }
    if left_dummy:
        fingers, regions = [Finger("DUMMY", "VSS")] + fingers, ["VSS", "VSS"] + regions
    else:
        regions = ["VSS"] + regions
    fingers, regions = fingers + [Finger("DUMMY", "VSS")], regions + ["VSS"]
    return ringed_row("mirror" if left_dummy else "mirror_no_left_dummy", "nfet",
                      fingers, regions, devices, "VSS")


# the n-channel test pair with a one-grid gap across the top of its ring on one layer
def ring_cut(layer_name):
    layer = {"tap": tech.TAP, "met1": tech.MET1}[layer_name]
    cell = pair_interdigitated("nfet", 1, 1, 8, source="VSS", name=f"ring_cut_{layer_name}")
    ring = cell.region(tech.TAP).bbox()
    x = ring.center().x
    cut(cell, layer, db.Box(x, ring.top - tech.TAP_WIDTH, x + 1, ring.top))
    return cell


# an ABBA pair, four fingers a side, its gates at 0.79 + 1.29 i um, A at i = 1, 2, 7 and 8
def shifted_pair(name, moves=(), raise_a=0):
    cell = pair_interdigitated("nfet", 1, 1, 4, pattern="ABBA", source="VSS", name=name)
    for index, dx in moves:
        move_gate(cell, index, dx)
    if raise_a:
        for index in (1, 2, 7, 8):
            x = gate_centre(index) - L // 2
            cell.box(tech.DIFF, x, L, x + L, L + raise_a)
    return cell


# three devices in units A B C C B A, gates at 0.79 + 1.29 i um
def three_devices():
    drains = {"A": "DA", "B": "DB", "C": "DC"}
    fingers, regions = units("ABCCBA", drains, {"A": "GA", "B": "GB", "C": "GC"}, "VSS")
    devices = {letter: dict(drain=drain, gate="G" + letter, source="VSS", body="VSS")
               for letter, drain in drains.items()}
    devices["DUMMY"] = dict(drain="VSS", gate="VSS", source="VSS", body="VSS", dummy=True)
    fingers = [Finger("DUMMY", "VSS")] + fingers + [Finger("DUMMY", "VSS")]
    regions = ["VSS", "VSS"] + regions + ["VSS"]
    cell = ringed_row("three_devices", "nfet", fingers, regions, devices, "VSS")
    # C (i = 5 to 8) off by 40 / 4 = 10 nm, B (i = 3, 4, 9, 10) by 25 / 4 = 6.25 nm
    move_gate(cell, 8, 8)
    move_gate(cell, 10, 5)
    return cell


# a pair with its body on VDD apart from its source S, so each dummy has S on its inner side
def swapped_dummy():
    return pair_interdigitated("pfet", 1, 1, 8, source="S", body="VDD", name="swapped_dummy")


# the same pair mirrored about x = 0; KLayout still calls the left diffusion of each gate its source
def swapped_dummy_mirrored():
    cell = pair_interdigitated("pfet", 1, 1, 8, source="S", body="VDD", name="swapped_dummy_mirrored")
    cell.top.transform(db.Trans(db.Trans.M90))
    return cell


CASES = {
    "rail_dummies": rail_dummies,
    "mirror": mirror,
    "mirror_no_left_dummy": lambda: mirror(left_dummy=False),
    "ring_cut_tap": lambda: ring_cut("tap"),
    "ring_cut_met1": lambda: ring_cut("met1"),
    "centroid_x_10nm": lambda: shifted_pair("centroid_x_10nm", moves=[(8, 8)]),
    "centroid_x_6p25nm": lambda: shifted_pair("centroid_x_6p25nm", moves=[(8, 5)]),
    "centroid_x_5nm": lambda: shifted_pair("centroid_x_5nm", moves=[(8, 4)]),
    "centroid_y_10nm": lambda: shifted_pair("centroid_y_10nm", raise_a=tech.um(0.02)),
    "three_devices": three_devices,
    "swapped_dummy": swapped_dummy,
    "swapped_dummy_mirrored": swapped_dummy_mirrored,
}


def write(folder, names=None):
    for name in names or CASES:
        CASES[name]().layout.write(f"{folder}/{name}.gds")


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2:])
