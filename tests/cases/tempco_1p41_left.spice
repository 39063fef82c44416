* a 1.41 um segment, which the swap does not handle
.subckt pair A B C
XN A B 0 sky130_fd_pr__res_xhigh_po_0p69 l=82
XW B C 0 sky130_fd_pr__res_xhigh_po_1p41 l=82
.ends pair
