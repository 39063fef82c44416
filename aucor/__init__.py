"""Layout primitives for the SKY130 5 V transistors."""

from .cell import Cell, Device, Pin
from .mos import mos, pair_interdigitated
from .rings import nwell_ring, ptap_ring

__all__ = ["Cell", "Device", "Pin", "mos", "pair_interdigitated", "nwell_ring", "ptap_ring"]
