* p-channel 1:1 mirror of two-finger units, W = 2 um, L = 1 um, on two rows (AB over BA)
* in an n-well tied to VDD
.subckt mirror_p_w2_l1_1to1_u2_2row G D1 VDD
XM0_1 G G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM0_2 G G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM0_3 G G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM0_4 G G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_1 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_2 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_3 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_4 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends
