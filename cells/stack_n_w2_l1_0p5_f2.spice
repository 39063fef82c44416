* n-channel cascode stack, W = 2 um: M1 (L = 1 um) from S to N1 under M2 (L = 0.5 um)
* from N1 to D, two stacks in parallel, in a p-tap ring on B
.subckt stack_n_w2_l1_0p5_f2 D G1 G2 N1 S B
XM1_1 N1 G1 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_2 N1 G1 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_1 D G2 N1 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XM2_2 D G2 N1 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends
