* pfet, two fingers of W = 4 um, L = 8 um, in an n-well ring on B
.subckt pfet_w4_l8_f2 D G S B
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
X2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
.ends
