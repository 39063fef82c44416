* n-channel common-centroid pair, eight fingers a side of W = 1 um, L = 1 um on two
* rows (AABB over BBAA), common source VSS on the substrate; the end dummies are shorted to VSS
.subckt pair_cc_n_w1_l1_f8 DA DB GA GB VSS
XA1 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XA2 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XA3 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XA4 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XA5 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XA6 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XA7 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XA8 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XB1 DB GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XB2 DB GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XB3 DB GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XB4 DB GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XB5 DB GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XB6 DB GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XB7 DB GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XB8 DB GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
