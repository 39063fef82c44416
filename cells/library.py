"""The library's test cells, each signed off alone."""

import sys

from aucor import mos, nwell_ring, pair_interdigitated, ptap_ring
from aucor.rings import clearance
from aucor.tech import DBU, um

def ringed(ring, type, name):
    device = mos(type, 2, 0.5, 1, ring=False)
    kind = "ptap" if ring is ptap_ring else "nwell"
    inner = clearance(device, kind).enlarged(um(1), um(1))
    box = tuple(value * DBU for value in (inner.left, inner.bottom, inner.right, inner.top))
    return ring(box, net="B", around=device, name=name)


CELLS = {
    "nfet_w2_l0p5_f1": lambda: mos("nfet", 2, 0.5, 1),
    "nfet_w2_l0p5_f4": lambda: mos("nfet", 2, 0.5, 4),
    "nfet_w4_l8_f1": lambda: mos("nfet", 4, 8, 1),
    "nfet_w4_l8_f2": lambda: mos("nfet", 4, 8, 2),
    "pfet_w2_l0p5_f1": lambda: mos("pfet", 2, 0.5, 1),
    "pfet_w2_l0p5_f4": lambda: mos("pfet", 2, 0.5, 4),
    "pfet_w4_l8_f1": lambda: mos("pfet", 4, 8, 1),
    "pfet_w4_l8_f2": lambda: mos("pfet", 4, 8, 2),
    # n-channel pair on the substrate, common source on VSS
    "pair_n_w1_l1_f8": lambda: pair_interdigitated("nfet", 1, 1, 8, source="VSS"),
    # p-channel pair in its own n-well tied to the common source, as the CFDDA's input pairs
    "pair_p_w1_l1_f8": lambda: pair_interdigitated("pfet", 1, 1, 8, source="S"),
    # the public rings drawn around a bare device, 1 um clear of its contents
    "ring_ptap_nfet_w2_l0p5": lambda: ringed(ptap_ring, "nfet", "ring_ptap_nfet_w2_l0p5"),
    "ring_nwell_pfet_w2_l0p5": lambda: ringed(nwell_ring, "pfet", "ring_nwell_pfet_w2_l0p5"),
}


def build(folder, names=None):
    for name in names or CELLS:
        cell = CELLS[name]()
        if cell.name != name:
            raise ValueError(f"{name} builds a cell named {cell.name}")
        cell.write(folder)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2:])
