"""Guard rings: a p+ tap ring on the substrate and an n+ tap ring in an n-well."""

import klayout.db as db

from . import inputs, tech
from .cell import Cell
from .row import spread

C = tech.LICON_SIZE
M = tech.MCON_SIZE
V = tech.VIA_SIZE
CORNER_INSET = tech.um(0.15)   # keeps side contacts clear of the corner rows (licon.2, ct.2)


def clearance(cell, kind):
    """The smallest box that a ring's inner edge may hug around the cell's contents."""
    rules = [
        (tech.DIFF, tech.MV_NDIFF_PTAP_SPACE),
        (tech.POLY, tech.POLY_TAP_SPACE),
        (tech.LI1, tech.LI_SPACE),
        (tech.MET1, tech.M1_SPACE),
        (tech.NPC, max(tech.NPC_DIFFCON_SPACE, tech.PCON_DIFF_SPACE - tech.NPC_ENC_PCON)),
        (tech.NSDM, tech.SDM_ENC_DIFF),
        (tech.PSDM, tech.SDM_ENC_DIFF),
    ]
    if kind == "ptap":
        rules.append((tech.HVNTM, tech.HVNTM_PTAP_SPACE))
    result = db.Box()
    for layer, space in rules:
        found = cell.bbox(layer)
        if not found.empty():
            result += found.enlarged(space, space)
    return result


def draw_ring(cell, inner, width, kind, net):
    """Draw a closed tap ring whose inner edge is `inner` (database units) into `cell`."""
    if width < tech.TAP_WIDTH:
        raise ValueError(f"ring width {width * tech.DBU} um is under {tech.TAP_WIDTH * tech.DBU} um")
    outer = inner.enlarged(width, width)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    implant = tech.PSDM if kind == "ptap" else tech.NSDM
    grow = tech.SDM_ENC_DIFF
    for side in sides:
        for layer in (tech.TAP, tech.LI1, tech.MET1):
            cell.box(layer, side.left, side.bottom, side.right, side.top)
    ring = db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))
    cell.polygon(implant, ring)

    # contacts: along the full top and bottom, between the corners on the sides
    for index, side in enumerate(sides):
        if index < 2:
            row_y = side.bottom + (side.height() - C) // 2
            for x in spread(side.width(), C, tech.LICON_SPACE, tech.TAP_ENC_LICON_END):
                cell.box(tech.LICON, side.left + x, row_y, side.left + x + C, row_y + C)
            row_y = side.bottom + (side.height() - M) // 2
            for x in spread(side.width(), M, tech.MCON_SPACE, tech.TAP_ENC_LICON_END):
                cell.box(tech.MCON, side.left + x, row_y, side.left + x + M, row_y + M)
        else:
            column_x = side.left + (side.width() - C) // 2
            for y in spread(side.height(), C, tech.LICON_SPACE, CORNER_INSET):
                cell.box(tech.LICON, column_x, side.bottom + y, column_x + C, side.bottom + y + C)
            column_x = side.left + (side.width() - M) // 2
            for y in spread(side.height(), M, tech.MCON_SPACE, CORNER_INSET):
                cell.box(tech.MCON, column_x, side.bottom + y, column_x + M, side.bottom + y + M)

    if kind == "nwell":
        grow = tech.NWELL_ENC_MV_NTAP
        well = outer.enlarged(grow, grow)
        cell.box(tech.NWELL, well.left, well.bottom, well.right, well.top)
        marker = well
    else:
        grow = tech.HVI_ENC_DIFF
        marker = outer.enlarged(grow, grow)
    cell.box(tech.HVI, marker.left, marker.bottom, marker.right, marker.top)
    cell.pin(net, tech.MET1, sides[0])
    return sides


def link_track(cell, track, sides):
    """Join a met2 track to the ring's left and right met1 sides through via1."""
    left, bottom, right, top = track
    reach = V // 2 + tech.M2_ENC_VIA_END
    ends = []
    for side in sides[2:]:
        x = (side.left + side.right) // 2
        for y in spread(top - bottom, V, tech.VIA_SPACE, tech.M2_ENC_VIA):
            cell.box(tech.VIA1, x - V // 2, bottom + y, x + V - V // 2, bottom + y + V)
        ends += [x - reach, x + reach]
    cell.box(tech.MET2, min(ends + [left]), bottom, max(ends + [right]), top)


def link_gate(cell, strip, sides):
    """Join a met1 gate track to the ring's left and right met1 sides."""
    left, bottom, right, top = strip
    cell.box(tech.MET1, sides[2].left, bottom, sides[3].right, top)


def _ring(kind, inner, width, net, around, name):
    inputs.net("net", net)
    width_units = inputs.length("width", width)
    if width_units < tech.TAP_WIDTH:
        raise ValueError(f"width = {width}: under the tap's {tech.TAP_WIDTH * tech.DBU} um")
    box = inputs.box("inner", inner)
    if around is not None:
        if not isinstance(around, Cell):
            raise ValueError(f"around = {around!r}: must be a Cell")
        needed = clearance(around, kind)
        if not box.contains(needed.p1) or not box.contains(needed.p2):
            raise ValueError(
                f"inner = {tuple(inner)!r}: the ring's inner box is smaller than its contents, "
                f"which need {tuple(round(v * tech.DBU, 3) for v in (needed.left, needed.bottom, needed.right, needed.top))}")
    cell = Cell(name or f"{kind}_ring", ports=[net])
    if around is not None:
        cell.add(around, pins=True)
        cell.ports = list(dict.fromkeys(around.ports + [net]))
    draw_ring(cell, box, width_units, kind, net)
    return cell


def ptap_ring(inner, width=0.29, net="VSS", around=None, name=None):
    """A closed p+ tap ring on li1 and met1 whose inner edge is `inner` (um)."""
    return _ring("ptap", inner, width, net, around, name)


def nwell_ring(inner, width=0.29, net="VDD", around=None, name=None):
    """A closed n+ tap ring on li1 and met1 in an n-well that covers the ring and its inside."""
    return _ring("nwell", inner, width, net, around, name)
