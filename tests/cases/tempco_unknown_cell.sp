* an instance of a cell that the netlist does not hold
V1 A 0 1m
Xseg A 0 no_such_cell
.control
op
print i(V1)
.endc
.end
