* pfet, four fingers of W = 2 um, L = 0.5 um, in an n-well ring on B
.subckt pfet_w2_l0p5_f4 D G S B
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X4 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends
