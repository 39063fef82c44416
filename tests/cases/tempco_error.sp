* a figure, then an ngspice error
V1 A 0 1m
Xseg A 0 segment
.control
op
let r_kohm = -1m/i(V1)/1e3
print r_kohm
let wrong = missing_vector*2
.endc
.end
