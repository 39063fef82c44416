"""Transistor primitives: one multi-finger device, the series stack and the interdigitated pair."""

import klayout.db as db

from . import inputs, tech
from .cell import Cell
from .rings import clearance, draw_ring, link_gate, link_track
from .row import Finger, Row


def _size(type, w, l, l_param="l"):
    if not isinstance(type, str) or type not in tech.DEVICES:
        raise ValueError(f"type = {type!r}: unknown device type; use one of {', '.join(tech.DEVICES)}")
    w_units, l_units = inputs.length("w", w), inputs.length(l_param, l)
    if l_units < tech.L_MIN:
        raise ValueError(f"{l_param}: L = {l} um is under the 5 V device's {tech.L_MIN * tech.DBU} um")
    if w_units < tech.W_MIN:
        raise ValueError(f"w: W = {w} um is under the kit's {tech.W_MIN * tech.DBU} um")
    return w_units, l_units


PAIR_PORTS = ("DA", "DB", "GA", "GB")


def _repeats(pattern, fingers, per_unit, where=""):
    """How many times `pattern` (units of A and B, equally often) repeats to give each
    device `fingers` fingers, with `per_unit` fingers a side for each letter of a repeat."""
    if not isinstance(pattern, str) or not pattern or set(pattern) != {"A", "B"} \
            or pattern.count("A") != pattern.count("B"):
        raise ValueError(f"pattern = {pattern!r}: must hold A and B equally often")
    per_repeat = per_unit * pattern.count("A")
    if fingers % per_repeat:
        raise ValueError(f"fingers = {fingers}: fingers a side do not fill whole repeats of {pattern!r}"
                         f"{where} ({per_repeat} fingers a side each)")
    return fingers // per_repeat


def unit_row(units, drains, gates, source, body):
    """Fingers, regions and devices of a row of two-finger units that share their drain, one
    unit a letter of `units`, with a dummy on the body net at each end."""
    fingers = [Finger("DUMMY_L", body)]
    regions = [body, source]
    for name in units:
        fingers += [Finger(name, gates[name])] * 2
        regions += [drains[name], source]
    fingers.append(Finger("DUMMY_R", body))
    regions.append(body)
    devices = {name: dict(drain=drains[name], gate=gates[name], source=source, body=body)
               for name in dict.fromkeys(units)}
    for name in ("DUMMY_L", "DUMMY_R"):
        devices[name] = dict(drain=source, gate=body, source=body, body=body, dummy=True)
    return fingers, regions, devices


def _ring_kind(type):
    return "ptap" if type == "nfet" else "nwell"


def _enclose(cell, rows, type, body):
    """Put the rows inside their own guard ring on the body net and join the body tracks to it."""
    inner = clearance(cell, _ring_kind(type))
    for layer, space in ((tech.MET2, tech.M2_SPACE), (tech.MET3, tech.M3_SPACE)):
        found = cell.bbox(layer)
        if not found.empty():
            inner += found.enlarged(space, space)
    sides = draw_ring(cell, inner, tech.TAP_WIDTH, _ring_kind(type), body)
    for row in rows:
        if body in row.track_boxes:
            link_track(cell, row.track_boxes[body], sides)
        if body in row.gate_boxes:
            link_gate(cell, row.gate_boxes[body], sides)
    return sides


def _pins(cell, row, skip=()):
    for net, track in row.track_boxes.items():
        if net not in skip:
            cell.pin(net, tech.MET2, db.Box(*track))
    for net, strip in row.gate_boxes.items():
        if net not in skip:
            cell.pin(net, tech.MET1, db.Box(*strip))


def mos(type, w, l, fingers=1, name=None, ring=True):
    """One multi-finger 5 V transistor; w is the width of one finger in um.

    With ring=True the device sits in its own guard ring on B: a p+ tap ring for an
    nfet, an n-well ring for a pfet. Ports are D G S B.
    """
    w_units, l_units = _size(type, w, l)
    fingers = inputs.count("fingers", fingers)
    inputs.flag("ring", ring)
    name = name or f"{type}_w{w}_l{l}_f{fingers}".replace(".", "p")
    cell = Cell(name, ports=["D", "G", "S", "B"])
    regions = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    devices = {"M": dict(drain="D", gate="G", source="S", body="B")}
    row = Row(type, w_units, l_units, [Finger("M", "G")] * fingers, regions, devices,
              sd_tracks=["S", "D"]).draw(cell)
    _pins(cell, row)
    if ring:
        _enclose(cell, [row], type, "B")
    else:
        cell.ports.remove("B")
    _mark_hv(cell)
    return cell


def cascode_stack(type, w, lengths, fingers=1, name=None):
    """Transistors in series on one diffusion, M1 at the source end, one gate length each.

    Each of the `fingers` stacks runs from S to D through the inner nodes N1, N2 and so on,
    and neighbouring stacks share their end regions, so every second stack is reversed.
    The inner nodes are contacted and joined across the stacks. The stack sits in its own
    guard ring on B. Ports are D, G1 to Gn, N1 to Nn-1, S and B.
    """
    if not isinstance(lengths, (list, tuple)) or len(lengths) < 2:
        raise ValueError(f"lengths = {lengths!r}: a stack needs a list of two or more gate lengths")
    sizes = [_size(type, w, l, f"lengths[{index}]") for index, l in enumerate(lengths)]
    w_units = sizes[0][0]
    fingers = inputs.count("fingers", fingers)
    levels = len(lengths)
    name = name or (f"stack_{type[0]}_w{w}_l" + "_".join(str(l) for l in lengths)
                    + f"_f{fingers}").replace(".", "p")
    nodes = ["S"] + [f"N{k}" for k in range(1, levels)] + ["D"]
    gates = [f"G{k}" for k in range(1, levels + 1)]
    cell = Cell(name, ports=["D"] + gates + nodes[1:-1] + ["S", "B"])

    fingers_list, regions, gate_lengths = [], ["S"], []
    for stack in range(fingers):
        order = range(levels) if stack % 2 == 0 else range(levels - 1, -1, -1)
        for level in order:
            fingers_list.append(Finger(f"M{level + 1}", gates[level]))
            gate_lengths.append(sizes[level][1])
            regions.append(nodes[level + 1] if stack % 2 == 0 else nodes[level])
    devices = {f"M{level + 1}": dict(drain=nodes[level + 1], gate=gates[level],
                                     source=nodes[level], body="B") for level in range(levels)}
    row = Row(type, w_units, gate_lengths, fingers_list, regions, devices,
              sd_tracks=nodes).draw(cell)
    _pins(cell, row)
    _enclose(cell, [row], type, "B")
    _mark_hv(cell)
    return cell


def pair_interdigitated(type, w, l, fingers, pattern="ABBABAAB", source="S", body=None,
                        name=None, ring=True):
    """Two matched devices A and B in one row, with one dummy gate at each end.

    Each letter of `pattern` is a unit of two fingers that share a drain, so `fingers`
    (per side) must be twice the count of A in the pattern times a whole number of
    repeats. The dummies and the row's end regions sit on the body net, which is the
    common source unless `body` names another net. Ports are DA DB GA GB and the source,
    then the body if it differs.

    The source region next to each dummy carries one finger's current where every other
    carries two. With ABBA both end fingers are A, which gives A a smaller source drop
    and a systematic offset of about 2 I R / fingers. The default ABBABAAB ends on A at
    one side and B at the other and still shares one centroid.
    """
    w_units, l_units = _size(type, w, l)
    fingers = inputs.count("fingers", fingers)
    inputs.flag("ring", ring)
    body = source if body is None else body
    inputs.ports(PAIR_PORTS, {"source": source, "body": body}, same=[("source", "body")])
    if not ring and body != source:
        raise ValueError("ring = False: a pair whose body differs from its source needs its ring")
    units = pattern * _repeats(pattern, fingers, 2)
    name = name or f"pair_{type[0]}_w{w}_l{l}_f{fingers}".replace(".", "p")

    cell = Cell(name, ports=[*PAIR_PORTS, source] + ([body] if body != source else []))
    fingers_list, regions, devices = unit_row(
        units, {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, source, body)
    sd_tracks = list(dict.fromkeys([body, source, "DA", "DB"]))
    gate_tracks = ["GA", "GB", body]
    row = Row(type, w_units, l_units, fingers_list, regions, devices,
              sd_tracks=sd_tracks, gate_tracks=gate_tracks).draw(cell)
    _pins(cell, row, skip=(body,) if ring else ())
    if ring:
        _enclose(cell, [row], type, body)
    _mark_hv(cell)
    return cell


def _mark_hv(cell):
    """Thick-oxide marker over every diffusion and poly, merged with what the rings drew."""
    grow = tech.HVI_ENC_DIFF
    marker = (cell.region(tech.DIFF) + cell.region(tech.TAP) + cell.region(tech.POLY)).sized(grow)
    marker = (marker + cell.region(tech.HVI)).merged()
    hvi = cell.layer(tech.HVI)
    cell.top.shapes(hvi).clear()
    cell.top.shapes(hvi).insert(db.Region(marker.bbox()) if marker.count() > 1 else marker)
