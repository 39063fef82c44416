"""Matched arrays: the common-centroid pair, the ratioed mirror and the input quad."""

import itertools

import klayout.db as db

from . import inputs, route, tech
from .cell import Cell, Device
from .mos import PAIR_PORTS, _enclose, _mark_hv, _repeats, _size, unit_row
from .row import SD_WIDTH, Row, TRACK_VIA2

ROW_GAP = tech.um(0.3)       # between the outermost shapes of two stacked rows
CHANNEL_MARGIN = tech.um(0.5)  # a quad's jogs to the rings above and below them
# The source track carries the whole row's current to the ring at both ends, and its drop
# reaches the middle units more than the end ones. 1 um of met2 keeps that drop in the
# test mirrors under about 30 uV at 1 uA per um.
SOURCE_TRACK = tech.um(1.0)


def _stack(cell, rows):
    """Draw rows bottom to top, each ROW_GAP clear of the one below, and move their boxes."""
    ceiling = None
    for row in rows:
        part = Cell(cell.name)
        row.draw(part)
        extent = part.top.bbox()
        dy = 0 if ceiling is None else ceiling + ROW_GAP - extent.bottom
        cell.add(part, 0, dy)
        for boxes in (row.track_boxes, row.gate_boxes):
            for net, (left, bottom, right, top) in boxes.items():
                boxes[net] = (left, bottom + dy, right, top + dy)
        ceiling = extent.top + dy
    _merge_devices(cell)


def _merge_devices(cell):
    merged = {}
    for device in cell.devices:
        if device.name not in merged:
            merged[device.name] = Device(**{**device.__dict__, "finger_x": list(device.finger_x),
                                            "finger_y": list(device.finger_y)})
            continue
        into = merged[device.name]
        if (into.type, into.w, into.l, into.drain, into.gate, into.source, into.body) != \
                (device.type, device.w, device.l, device.drain, device.gate, device.source, device.body):
            raise ValueError(f"two devices named {device.name} differ")
        into.fingers += device.fingers
        into.finger_x += device.finger_x
        into.finger_y += device.finger_y
    cell.devices = list(merged.values())


def _landings(rows, net):
    """(kind, box) of every track and gate track that carries the net."""
    found = []
    for row in rows:
        if net in row.track_boxes:
            found.append(("track", row.track_boxes[net]))
        if net in row.gate_boxes:
            found.append(("gate", row.gate_boxes[net]))
    return found


def _land(cell, kind, box, x):
    (route.land_track if kind == "track" else route.land_gate)(cell, box, x)
    return (box[1] + box[3]) // 2


def _join(cell, rows, skip):
    """Join each net that more than one track carries with a met3 column right of the rows."""
    nets = []
    for row in rows:
        for net in itertools.chain(row.track_boxes, row.gate_boxes):
            if net not in skip and net not in nets and len(_landings(rows, net)) > 1:
                nets.append(net)
    right = max(box[2] for row in rows for boxes in (row.track_boxes, row.gate_boxes)
                for box in boxes.values())
    x = right + tech.M2_SPACE + route.PAD_X // 2
    for net in nets:
        ys = [_land(cell, kind, box, x) for kind, box in _landings(rows, net)]
        route.column(cell, x, min(ys), max(ys))
        x += route.COLUMN_PITCH


def _pin_rows(cell, rows, skip):
    for net in cell.ports:
        if net in skip:
            continue
        for row in rows:
            if net in row.track_boxes:
                cell.pin(net, tech.MET2, db.Box(*row.track_boxes[net]))
                break
            if net in row.gate_boxes:
                cell.pin(net, tech.MET1, db.Box(*row.gate_boxes[net]))
                break


def _rows_in_ring(cell, type, w, l, rows_units, drains, gates, source, body):
    """Rows of two-finger units stacked in one guard ring on the body net, nets joined."""
    sd_tracks = list(dict.fromkeys([body, source] + list(dict.fromkeys(
        drains[name] for units in rows_units for name in units))))
    gate_tracks = list(dict.fromkeys([gates[name] for units in rows_units for name in units]
                                     + [body]))
    rows = []
    for units in rows_units:
        fingers, regions, devices = unit_row(units, drains, gates, source, body)
        rows.append(Row(type, w, l, fingers, regions, devices, sd_tracks=sd_tracks,
                        gate_tracks=gate_tracks, track=TRACK_VIA2,
                        heights={source: SOURCE_TRACK}))
    _stack(cell, rows)
    _join(cell, rows, skip={body})
    _pin_rows(cell, rows, skip={body})
    _enclose(cell, rows, type, body)
    _mark_hv(cell)
    return cell


def pair_common_centroid(type, w, l, fingers, pattern="AB", source="S", body=None, name=None):
    """Two matched devices A and B on two rows, cross-coupled: the second row is the first
    with A and B swapped, so both devices share one centroid in x and in y.

    Each letter of `pattern` is a unit of two fingers that share a drain. `fingers` counts
    each device's fingers over both rows. Every row ends in a dummy on the body net, which
    is the common source unless `body` names another net. The rows sit in one guard ring
    on the body net. Ports are DA DB GA GB and the source, then the body if it differs.
    """
    w_units, l_units = _size(type, w, l)
    fingers = inputs.count("fingers", fingers)
    body = source if body is None else body
    inputs.ports(PAIR_PORTS, {"source": source, "body": body}, same=[("source", "body")])
    first = pattern * _repeats(pattern, fingers, 4, " on two rows")
    second = first.translate(str.maketrans("AB", "BA"))
    name = name or f"pair_cc_{type[0]}_w{w}_l{l}_f{fingers}".replace(".", "p")
    cell = Cell(name, ports=[*PAIR_PORTS, source] + ([body] if body != source else []))
    return _rows_in_ring(cell, type, w_units, l_units, [first, second],
                         {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, source, body)


def _symmetric_row(counts):
    """One row of unit positions in which every device's centroid sits on the row's centre."""
    total = sum(counts)
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"ratio: unit counts {counts} have more than one odd count, so they cannot "
                         f"share one centre in one row; double the units or use two rows")
    slots = [None] * total
    if odd:
        slots[total // 2] = odd[0]
    left = [count // 2 for count in counts]
    for position in range(total // 2):
        pick = max(range(len(counts)),
                   key=lambda index: (left[index] / max(counts[index] // 2, 1), -index))
        slots[position] = slots[total - 1 - position] = pick
        left[pick] -= 1
    return slots


def _spread_row(counts):
    """One row holding each device's count of units, spread as evenly as the counts allow."""
    placed = [0] * len(counts)
    slots = []
    for _ in range(sum(counts)):
        pick = max(range(len(counts)),
                   key=lambda index: ((counts[index] - placed[index]) / counts[index], -index))
        slots.append(pick)
        placed[pick] += 1
    return slots


def mirror_array(type, w, l, ratio, units=1, rows=1, diode=True, source=None, body=None,
                 name=None):
    """A ratioed current mirror of identical two-finger units.

    Device M0 is the reference and device Mk carries ratio[k] / ratio[0] of its current.
    Each device has ratio[k] * units units. In one row they are placed symmetrically about
    the row's centre, which needs at most one odd count. In two rows the second row is the
    first reversed, which needs every count even. Every row ends in a dummy on the body net.
    With diode=True M0's drain is the gate net G; otherwise it is D0. Ports are G (or D0
    and G), D1 to Dn and the source, then the body if it differs. The source defaults to
    VSS for an nfet mirror and VDD for a pfet one.
    """
    w_units, l_units = _size(type, w, l)
    units = inputs.count("units", units)
    rows = inputs.count("rows", rows)
    if rows > 2:
        raise ValueError(f"rows = {rows}: a mirror has one or two rows")
    if not isinstance(ratio, (list, tuple)) or len(ratio) < 2:
        raise ValueError(f"ratio = {ratio!r}: must list two or more whole numbers")
    counts = [inputs.count(f"ratio[{index}]", step, "a ratio step") * units
              for index, step in enumerate(ratio)]
    inputs.flag("diode", diode)
    if source is None:
        source = "VSS" if type == "nfet" else "VDD"
    body = source if body is None else body
    names = [f"M{index}" for index in range(len(counts))]
    drains = {name_: f"D{index}" for index, name_ in enumerate(names)}
    if diode:
        drains["M0"] = "G"
    inputs.ports(["G"] + [drains[name_] for name_ in names if name_ != "M0" or not diode],
                 {"source": source, "body": body}, same=[("source", "body")])
    gates = {name_: "G" for name_ in names}
    if rows == 1:
        slots = [_symmetric_row(counts)]
    else:
        odd = [count for count in counts if count % 2]
        if odd:
            raise ValueError(f"rows = 2: unit counts {counts} must all be even on two rows")
        first = _spread_row([count // 2 for count in counts])
        slots = [first, first[::-1]]
    label = "to".join(str(step) for step in ratio)
    name = name or (f"mirror_{type[0]}_w{w}_l{l}_{label}" + (f"_u{units}" if units > 1 else "")
                    + ("_2row" if rows == 2 else "")).replace(".", "p")
    ports = ([] if diode else ["D0"]) + ["G"] + [drains[n] for n in names[1:]] + [source]
    cell = Cell(name, ports=ports + ([body] if body != source else []))
    rows_units = [[names[index] for index in row] for row in slots]
    return _rows_in_ring(cell, type, w_units, l_units, rows_units, drains, gates, source, body)


def _well(name, w, l, units, nets, source):
    """One row of a p-channel pair in its own n-well ring on the pair's common source."""
    cell = Cell(name)
    drains = {device: drain for device, (drain, gate) in nets.items()}
    gates = {device: gate for device, (drain, gate) in nets.items()}
    fingers, regions, devices = unit_row(units, drains, gates, source, source)
    row = Row("pfet", w, l, fingers, regions, devices,
              sd_tracks=[source] + list(drains.values()),
              gate_tracks=list(gates.values()) + [source], track=TRACK_VIA2,
              heights={source: SOURCE_TRACK}).draw(cell)
    for device in cell.devices:
        if device.dummy:
            device.name = f"{device.name}_{source}"
    _enclose(cell, [row], "pfet", source)
    return cell, row


def _exits(row, nets):
    """(x, net) where a met3 drop may leave the row: over a gate for a source or drain
    track, and between two gates for a gate track, away from every contact."""
    candidates = []
    for index in range(len(row.fingers)):
        centre = row.gate_x(index) + row.lengths[index] // 2
        candidates += [(centre, net) for net in nets if net in row.track_boxes]
    for index in range(1, len(row.fingers)):
        centre = row.region_x(index) + SD_WIDTH // 2
        for net in nets:
            if net in row.gate_boxes:
                left, _, right, _ = row.gate_boxes[net]
                if left + route.GATE_REACH <= centre <= right - route.GATE_REACH:
                    candidates.append((centre, net))
    return candidates


def _allocate(candidates, wanted):
    """One x for each wanted (net, place), every two a column pitch apart."""
    chosen, taken = {}, []
    for x, net in sorted(candidates):
        for key in wanted:
            if key[0] == net and key not in chosen and \
                    all(abs(x - other) >= route.COLUMN_PITCH for other in taken):
                chosen[key] = x
                taken.append(x)
                break
    if len(chosen) < len(wanted):
        raise ValueError(f"the wells are too short to bring out {len(wanted)} nets; "
                         f"use more fingers")
    return chosen


def quad_common_centroid(w, l, fingers, pattern="ABBABAAB", name=None):
    """The CFDDA's p-channel input quad in four n-wells, two a pair on each diagonal.

    Pair one (devices MP1 and MP2) sits top left and bottom right, pair two (MP3 and MP4)
    top right and bottom left. Each well holds one row of its pair, interdigitated as
    `pattern`, with an end dummy on the well's net, in an n-well ring tied to the pair's
    common source (S12 or S34). The wells are placed symmetrically, so all four devices
    share one centroid. `fingers` counts each device's fingers in one well. The nets of
    each pair meet in met2 jogs in the channel between the upper and lower wells. Ports
    are D1 D2 D3 D4 G1 G2 G3 G4 S12 S34.
    """
    w_units, l_units = _size("pfet", w, l)
    fingers = inputs.count("fingers", fingers)
    letters = pattern * _repeats(pattern, fingers, 2)
    name = name or f"quad_p_w{w}_l{l}_f{fingers}".replace(".", "p")
    cell = Cell(name, ports=["D1", "D2", "D3", "D4", "G1", "G2", "G3", "G4", "S12", "S34"])

    pairs = {
        1: ({"MP1": ("D1", "G1"), "MP2": ("D2", "G2")}, "S12"),
        2: ({"MP3": ("D3", "G3"), "MP4": ("D4", "G4")}, "S34"),
    }
    wells, nets = {}, {}
    for pair, (devices, source) in pairs.items():
        first, second = devices
        units = [first if letter == "A" else second for letter in letters]
        wells[pair] = _well(f"{name}_{pair}", w_units, l_units, units, devices, source)[0]
        nets[pair] = [net for drain_gate in devices.values() for net in drain_gate] + [source]
    # both wells have one drawing, so pair two's nets land where pair one's do
    row = _well(f"{name}_0", w_units, l_units,
                [("MP1" if letter == "A" else "MP2") for letter in letters], pairs[1][0], "S12")[1]
    twin = {net: nets[1][index] for pair in nets for index, net in enumerate(nets[pair])}

    # each well centred on its n-well, the four placed symmetrically about the origin
    well = wells[1].bbox(tech.NWELL)
    ring = wells[1].bbox(tech.TAP)
    centre_x, centre_y = (well.left + well.right) // 2, (well.bottom + well.top) // 2
    order = nets[1] + nets[2]
    channel = len(order) * route.JOG_PITCH // 2 + CHANNEL_MARGIN
    reach_x = tech.HV_NWELL_SPACE // 2 + well.right - centre_x
    reach_y = max(tech.HV_NWELL_SPACE // 2 + well.top - centre_y,
                  channel + ring.top - centre_y)
    places = {
        "top_left": (1, -reach_x - centre_x, reach_y - centre_y),
        "bottom_right": (1, reach_x - centre_x, -reach_y - centre_y),
        "top_right": (2, reach_x - centre_x, reach_y - centre_y),
        "bottom_left": (2, -reach_x - centre_x, -reach_y - centre_y),
    }
    for pair, dx, dy in places.values():
        cell.add(wells[pair], dx, dy)
    _merge_devices(cell)

    # a met3 drop from each well to its net's jog; the two wells on a side share x
    candidates = _exits(row, nets[1])
    drops = {}
    for side in ("left", "right"):
        wanted = [(net, place) for place, (pair, _, _) in places.items()
                  if place.endswith(side) for net in nets[pair]]
        drops.update(_allocate([(x, net) for x, generic in candidates
                                for net in twin if twin[net] == generic], wanted))
    for index, net in enumerate(order):
        y = (2 * index - len(order) + 1) * route.JOG_PITCH // 2
        ends = []
        for place, (pair, dx, dy) in places.items():
            if net not in nets[pair]:
                continue
            kind, box = (("track", row.track_boxes[twin[net]]) if twin[net] in row.track_boxes
                         else ("gate", row.gate_boxes[twin[net]]))
            moved = (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
            x = drops[(net, place)] + dx
            route.column(cell, x, _land(cell, kind, moved, x), y)
            ends.append(x)
            if place.startswith("top"):
                layer = tech.MET2 if kind == "track" else tech.MET1
                cell.pin(net, layer, db.Box(*moved))
        route.jog(cell, y, *ends)
    _mark_hv(cell)
    return cell
