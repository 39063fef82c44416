* a figure, then a measure that finds nothing
V1 A 0 pwl(0 0 10u 1m)
Xseg A 0 segment
.control
tran 1u 10u
meas tran level FIND v(A) AT=10u
let level_mv = level*1e3
print level_mv
meas tran t_high WHEN v(A)=1 RISE=1
.endc
.end
