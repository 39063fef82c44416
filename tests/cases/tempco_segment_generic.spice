* one 82 um xhigh_po segment under the generic name, as a segment drawn off 0.69 um extracts
.subckt segment A B
XR A B 0 sky130_fd_pr__res_xhigh_po w=0.69 l=82
.ends segment
