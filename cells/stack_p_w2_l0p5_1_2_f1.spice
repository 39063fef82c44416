* p-channel stack of three, W = 2 um, L = 0.5, 1 and 2 um from S to D, one stack,
* in an n-well ring on B
.subckt stack_p_w2_l0p5_1_2_f1 D G1 G2 G3 N1 N2 S B
XM1 N1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XM2 N2 G2 N1 B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM3 D G3 N2 B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
.ends
