* n-channel 1:1 mirror of two-finger units, W = 2 um, L = 1 um, two units a side in one
* row (ABBA): the diode-connected M0 sits next to both end dummies, as MN5 beside MN6
.subckt mirror_n_w2_l1_1to1_u2 G D1 VSS
XM0_1 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM0_2 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM0_3 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM0_4 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_1 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_2 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_3 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1_4 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
