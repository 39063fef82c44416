* both kit names, one in upper case and continued
.subckt pair A B C
XG A B 0 sky130_fd_pr__res_xhigh_po w=0.69 l = 82
XN B C 0
* the model on a continuation line
+ SKY130_FD_PR__RES_XHIGH_PO_0P69 l=82 mult=1
.ends pair
