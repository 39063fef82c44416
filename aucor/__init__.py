"""Layout primitives for the SKY130 5 V transistors."""

from .arrays import mirror_array, pair_common_centroid, quad_common_centroid
from .cell import Cell, Device, Pin
from .mos import cascode_stack, mos, pair_interdigitated
from .rings import nwell_ring, ptap_ring

__all__ = ["Cell", "Device", "Pin", "cascode_stack", "mirror_array", "mos", "nwell_ring",
           "pair_common_centroid", "pair_interdigitated", "ptap_ring", "quad_common_centroid"]
