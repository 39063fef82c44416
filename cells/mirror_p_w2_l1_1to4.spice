* p-channel 1:4 mirror of two-finger units, W = 2 um, L = 1 um, in one row (BBABB)
* in an n-well tied to VDD
.subckt mirror_p_w2_l1_1to4 G D1 VDD
XM0_1 G G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM0_2 G G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_1 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_2 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_3 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_4 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_5 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_6 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_7 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XM1_8 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends
