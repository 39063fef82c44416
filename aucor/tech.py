"""SKY130 layer map and the design rules that the generators use."""

DBU = 0.005  # um per database unit (the manufacturing grid)


def um(value):
    """A length in um as an integer number of database units; refuses off-grid values."""
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9:
        raise ValueError(f"{value} um is not on the {DBU} um grid")
    return units


# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
BOUNDARY = (235, 4)

LABEL_OF = {MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL, LI1: LI1_LABEL}
PIN_OF = {MET1: MET1_PIN, MET2: MET2_PIN, MET3: MET3_PIN}

# devices
DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
L_MIN = um(0.5)          # hvpoly.13
W_MIN = um(0.42)         # smallest width the kit's models bin
MV_DIFF_WIDTH = um(0.29)  # hvdifftap.14

# diffusion and tap
MV_DIFF_SPACE = um(0.30)        # hvdifftap.15a
MV_NDIFF_PTAP_SPACE = um(0.37)  # hvdifftap.15b
DIFF_TAP_SPACE = um(0.27)       # difftap.3
TAP_WIDTH = um(0.29)            # hvdifftap.14, kept for tap rings too
MV_NDIFF_NWELL_SPACE = um(0.43)  # hvdifftap.18
NWELL_ENC_MV_PDIFF = um(0.33)   # hvdifftap.17
NWELL_ENC_MV_NTAP = um(0.33)    # hvdifftap.19
MV_PTAP_NWELL_SPACE = um(0.43)  # hvdifftap.20
NWELL_WIDTH = um(0.84)          # nwell.1
HV_NWELL_SPACE = um(2.0)        # nwell.8 in Magic's deck

# implants and markers
SDM_ENC_DIFF = um(0.125)   # nsd.5a, psd.5a
SDM_WIDTH = um(0.38)       # nsd.1, psd.1
HVI_ENC_DIFF = um(0.185)   # hvdifftap.22 is 0.18; Magic writes 0.185
HVI_WIDTH = um(0.6)        # hvi.1
HVNTM_ENC_NDIFF = um(0.185)  # hvntm.3
HVNTM_PTAP_SPACE = um(0.185)  # hvntm.6a
HVNTM_WIDTH = um(0.7)      # hvntm.1

# poly
POLY_EXT_DIFF = um(0.13)   # poly.8
DIFF_EXT_POLY = um(0.25)   # poly.7
POLY_SPACE = um(0.28)      # poly.2 is 0.21; the kit's HV assumptions ask 0.28
POLY_DIFF_SPACE = um(0.075)  # poly.4
POLY_TAP_SPACE = um(0.055)   # poly.5

# licon
LICON_SIZE = um(0.17)        # licon.1
LICON_SPACE = um(0.17)       # licon.2
LICON_GATE_SPACE = um(0.055)  # licon.11
DIFF_ENC_LICON = um(0.04)    # licon.5a
DIFF_ENC_LICON_END = um(0.06)  # licon.5c
TAP_ENC_LICON = um(0.06)     # as Magic's rings draw it
TAP_ENC_LICON_END = um(0.12)  # licon.7
POLY_ENC_LICON = um(0.05)    # licon.8
POLY_ENC_LICON_END = um(0.08)  # licon.8a
PCON_DIFF_SPACE = um(0.235)  # licon.14 is 0.19; licon.9 + psd.5a give 0.235 to p+ diffusion
NPC_ENC_PCON = um(0.10)      # licon.15
NPC_DIFFCON_SPACE = um(0.09)  # licon.4
NPC_WIDTH = um(0.27)         # npc.1
NPC_SPACE = um(0.27)         # npc.2

# local interconnect
LI_WIDTH = um(0.17)          # li.1
LI_SPACE = um(0.17)          # li.3
LI_ENC_LICON_END = um(0.08)  # li.5
LI_AREA = 0.0561             # li.6, um2

# mcon and met1
MCON_SIZE = um(0.17)         # ct.1
MCON_SPACE = um(0.19)        # ct.2
M1_ENC_MCON = um(0.03)       # m1.4
M1_ENC_MCON_END = um(0.06)   # m1.5
M1_WIDTH = um(0.14)          # m1.1
M1_SPACE = um(0.14)          # m1.2
M1_AREA = 0.083              # m1.6, um2

# via1 and met2
VIA_SIZE = um(0.15)          # via.1a
VIA_SPACE = um(0.17)         # via.2
M1_ENC_VIA = um(0.055)       # via.4a
M1_ENC_VIA_END = um(0.085)   # via.5a
M2_ENC_VIA = um(0.055)       # m2.4
M2_ENC_VIA_END = um(0.085)   # m2.5
M2_WIDTH = um(0.14)          # m2.1
M2_SPACE = um(0.14)          # m2.2
M2_AREA = 0.0676             # m2.6, um2

# via2 and met3
VIA2_SIZE = um(0.2)          # via2.1a
VIA2_SPACE = um(0.2)         # via2.2
M2_ENC_VIA2 = um(0.04)       # via2.4
M2_ENC_VIA2_END = um(0.085)  # via2.5
M3_ENC_VIA2 = um(0.065)      # m3.4
M3_WIDTH = um(0.3)           # m3.1
M3_SPACE = um(0.3)           # m3.2
M3_AREA = 0.24               # m3.6, um2

# latch-up
TAP_REACH = um(15.0)         # LU.2, LU.3
