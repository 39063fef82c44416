"""Refusals of a primitive's arguments, shared by every primitive so that each refuses alike."""

import math
import numbers
import re

import klayout.db as db

from . import tech

# A net name has to survive a SPICE card, a GDS label and netgen, so it is a letter followed
# by letters, digits and underscores. SPICE folds case, so two names that differ only in
# case are one net there.
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")


def _shown(value):
    return repr(value) if not isinstance(value, float) else str(value)


def net(param, value):
    """A net name, or a ValueError that names the parameter and the value."""
    if not isinstance(value, str):
        raise ValueError(f"{param} = {value!r}: a net name must be a string, "
                         f"not {type(value).__name__}")
    if not NET_NAME.fullmatch(value):
        raise ValueError(f"{param} = {value!r}: a net name must be a letter followed by "
                         f"letters, digits and underscores")
    return value


def cell_name(param, value):
    if not isinstance(value, str) or not CELL_NAME.fullmatch(value):
        raise ValueError(f"{param} = {value!r}: a cell name must be letters, digits and underscores")
    return value


def ports(fixed, named, same=()):
    """Refuse a named net that meets a fixed port or another named net, whatever its case.

    fixed: the port names that the primitive writes itself; named: parameter -> net name;
    same: pairs of parameters that may name one net.
    """
    for param, value in named.items():
        net(param, value)
    allowed = {frozenset(pair) for pair in same}
    taken = {name.upper(): f"the port {name}" for name in fixed}
    for param, value in named.items():
        other = taken.get(value.upper())
        if other is None:
            taken[value.upper()] = param
            continue
        if other in named and frozenset((param, other)) in allowed and named[other] == value:
            continue
        raise ValueError(f"{param} = {value!r} collides with {other}"
                         + (f" = {named[other]!r}" if other in named else ""))


def real(param, value):
    """A real, finite number; bool, str, NaN and inf are refused."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{param} = {value!r}: must be a real number, "
                         f"not {type(value).__name__}")
    if not math.isfinite(value):
        raise ValueError(f"{param} = {_shown(value)}: must be a finite number")
    return value


def length(param, value):
    """A length in um as database units, on the grid."""
    real(param, value)
    try:
        return tech.um(value)
    except ValueError as error:
        raise ValueError(f"{param} = {_shown(value)}: {error}") from None


def count(param, value, what=None):
    """A whole number of at least 1; bool and float are refused."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{param} = {value!r}: {what or param} must be a whole number "
                         f"of at least 1")
    return int(value)


def flag(param, value):
    if not isinstance(value, bool):
        raise ValueError(f"{param} = {value!r}: must be True or False")
    return value


def box(param, value):
    """(left, bottom, right, top) in um as a db.Box, whose right and top lie beyond its left
    and bottom. db.Box itself would swap an inverted pair without a word."""
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 4:
        raise ValueError(f"{param} = {value!r}: the box is (left, bottom, right, top) in um")
    left, bottom, right, top = (length(f"{param}[{index}]", side)
                                for index, side in enumerate(value))
    if right <= left or top <= bottom:
        raise ValueError(f"{param} = {tuple(value)!r}: the box is empty or inverted; its right "
                         f"must lie beyond its left and its top beyond its bottom")
    return db.Box(left, bottom, right, top)
