* p-channel common-centroid pair, eight fingers a side of W = 1 um, L = 1 um on two
* rows (AABB over BBAA), in its own n-well tied to the common source S; the end dummies are shorted to S
.subckt pair_cc_p_w1_l1_f8 DA DB GA GB S
XA1 DA GA S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XA2 DA GA S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XA3 DA GA S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XA4 DA GA S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XA5 DA GA S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XA6 DA GA S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XA7 DA GA S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XA8 DA GA S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XB1 DB GB S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XB2 DB GB S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XB3 DB GB S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XB4 DB GB S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XB5 DB GB S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XB6 DB GB S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XB7 DB GB S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XB8 DB GB S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends
