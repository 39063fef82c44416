* nfet, W = 4 um, L = 8 um, one finger, in a p+ tap ring on B
.subckt nfet_w4_l8_f1 D G S B
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
.ends
