"""Wiring between rows and wells: via2 landings, met3 columns and met2 jogs."""

from . import tech

V1 = tech.VIA_SIZE
V2 = tech.VIA2_SIZE
PAD_X = V2 + 2 * tech.M2_ENC_VIA2_END     # met2 under a via2, 0.37 um
PAD_Y = V2 + 2 * tech.M2_ENC_VIA2         # 0.28 um
COLUMN = V2 + 2 * tech.M3_ENC_VIA2        # met3 column width, 0.33 um
COLUMN_PITCH = COLUMN + tech.M3_SPACE
JOG_PITCH = PAD_Y + tech.M2_SPACE
SD_REACH = V2 // 2 + tech.M2_ENC_VIA2_END          # track end past a via2 centre
GATE_REACH = V1 // 2 + tech.M1_ENC_VIA_END         # gate track end past a via1 centre


def _square(cell, layer, x, y, width, height):
    cell.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def via2(cell, x, y):
    """via2 centred on (x, y) with its met2 and met3 enclosures."""
    _square(cell, tech.VIA2, x, y, V2, V2)
    _square(cell, tech.MET2, x, y, PAD_X, PAD_Y)
    _square(cell, tech.MET3, x, y, COLUMN, COLUMN)


def land_track(cell, track, x):
    """A via2 on a met2 track at x, stretching the track to reach it."""
    left, bottom, right, top = track
    cell.box(tech.MET2, min(left, x - SD_REACH), bottom, max(right, x + SD_REACH), top)
    via2(cell, x, (bottom + top) // 2)


def land_gate(cell, strip, x):
    """via1 and via2 stacked on a met1 gate track at x, stretching the track to reach them."""
    left, bottom, right, top = strip
    cell.box(tech.MET1, min(left, x - GATE_REACH), bottom, max(right, x + GATE_REACH), top)
    y = (bottom + top) // 2
    _square(cell, tech.VIA1, x, y, V1, V1)
    via2(cell, x, y)


def column(cell, x, y0, y1):
    """A met3 column at x between two via2 landings."""
    bottom, top = min(y0, y1), max(y0, y1)
    cell.box(tech.MET3, x - COLUMN // 2, bottom - COLUMN // 2, x + COLUMN - COLUMN // 2,
             top + COLUMN - COLUMN // 2)


def jog(cell, y, x0, x1):
    """A met2 jog at y between two met3 columns, with a via2 at each end."""
    left, right = min(x0, x1), max(x0, x1)
    cell.box(tech.MET2, left - PAD_X // 2, y - PAD_Y // 2, right + PAD_X - PAD_X // 2,
             y + PAD_Y - PAD_Y // 2)
    via2(cell, x0, y)
    via2(cell, x1, y)
