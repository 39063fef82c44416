* n-channel 1:2:4 mirror of two-finger units, W = 2 um, L = 1 um, two units per ratio
* step on two rows, the second row the first reversed
.subckt mirror_n_w2_l1_1to2to4_u2_2row G D1 D2 VSS
XM0_1 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM0_2 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM0_3 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM0_4 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_1 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_2 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_3 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_4 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_5 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_6 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_7 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_8 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_1 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_2 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_3 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_4 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_5 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_6 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_7 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_8 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_9 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_10 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_11 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_12 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_13 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_14 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_15 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2_16 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
