* one 82 um xhigh_po segment under the 0p69 name
.subckt segment A B
XR A B 0 sky130_fd_pr__res_xhigh_po_0p69 l=82
.ends segment
