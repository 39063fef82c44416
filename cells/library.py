"""The library's test cells, each signed off alone."""

import sys

from aucor import (cascode_stack, mirror_array, mos, nwell_ring, pair_common_centroid,
                   pair_interdigitated, ptap_ring, quad_common_centroid)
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
    # the same pairs cross-coupled on two rows
    "pair_cc_n_w1_l1_f8": lambda: pair_common_centroid("nfet", 1, 1, 8, source="VSS"),
    "pair_cc_p_w1_l1_f8": lambda: pair_common_centroid("pfet", 1, 1, 8, source="S"),
    # the CFDDA's input quad, small
    "quad_p_w1_l1_f8": lambda: quad_common_centroid(1, 1, 8),
    # mirrors: 1:1 with the diode next to both end dummies (MN5 and MN6), 1:4, 1:2:4 on two rows
    "mirror_n_w2_l1_1to1_u2": lambda: mirror_array("nfet", 2, 1, [1, 1], units=2),
    "mirror_p_w2_l1_1to4": lambda: mirror_array("pfet", 2, 1, [1, 4]),
    "mirror_n_w2_l1_1to2to4_u2_2row": lambda: mirror_array("nfet", 2, 1, [1, 2, 4], units=2, rows=2),
    "mirror_p_w2_l1_1to1_u2_2row": lambda: mirror_array("pfet", 2, 1, [1, 1], units=2, rows=2),
    # a cascode and a three-high stack
    "stack_n_w2_l1_0p5_f2": lambda: cascode_stack("nfet", 2, [1, 0.5], 2),
    "stack_p_w2_l0p5_1_2_f1": lambda: cascode_stack("pfet", 2, [0.5, 1, 2], 1),
}


def build(folder, names=None):
    for name in names or CELLS:
        cell = CELLS[name]()
        if cell.name != name:
            raise ValueError(f"{name} builds a cell named {cell.name}")
        cell.write(folder)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2:])
