* CFDDA working minimum and OK trip point on slow supply ramps. Hand-written.
* Follower set-up (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to VREF = 0.9 V), code 4,
* PD low. VDD falls from 3.6 V to 2.3 V over 2 ms and rises back over 2 ms, once with IN1, IN2
* and IN3 together at VREF and once at 1.1 V.
*   working_min_v  VDD on the way down where either input tail, with the inputs at 1.1 V, first
*                  carries 1 % less than with the inputs at VREF at the same VDD (the tail_loss
*                  row's criterion); the tail currents are read from the tail cascodes by name
*   ok_trip_down_v, ok_trip_up_v  VDD where OK falls on the way down and rises on the way up,
*                  inputs at 1.1 V
*   trip_over_min_v  ok_trip_down_v - working_min_v, and trip_headroom_v  3.0 V - ok_trip_up_v
.param vref=0.9
Vdd VDD 0 pwl(0 3.6 100u 3.6 2100u 2.3 2200u 2.3 4200u 3.6 4300u 3.6)
Vpd PD 0 0
Vcm CM 0 {vref}
Vref REF 0 {vref}
BT2 T2 0 V = v(VDD)
Vt1 T1 0 0
Vt0 T0 0 0
Xdut VDD 0 CM CM CM X OUT PD T2 T1 T0 OK cfdda
Rf OUT X 20k
CL OUT 0 10p
RL OUT REF 100k
.save v(VDD) v(OK) v(OUT) @m.xdut.xfe.xmptac.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xfe.xmptbc.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
* plots: tran1 at VREF and tran2 its copy on a 1 us grid, tran3 at 1.1 V and tran4 its copy
tran 1u 4300u 0 5u
let ita = abs(@m.xdut.xfe.xmptac.msky130_fd_pr__pfet_g5v0d10v5[id])
let itb = abs(@m.xdut.xfe.xmptbc.msky130_fd_pr__pfet_g5v0d10v5[id])
linearize ita itb
alter Vcm dc = 1.1
tran 1u 4300u 0 5u
let ita = abs(@m.xdut.xfe.xmptac.msky130_fd_pr__pfet_g5v0d10v5[id])
let itb = abs(@m.xdut.xfe.xmptbc.msky130_fd_pr__pfet_g5v0d10v5[id])
linearize v(VDD) v(OK) ita itb
let okl = v(OK)/v(VDD)
meas tran ok_trip_down_v FIND v(VDD) WHEN okl=0.5 FALL=1
meas tran ok_trip_up_v FIND v(VDD) WHEN okl=0.5 RISE=LAST
let loss_a = 100*(1 - ita/tran2.ita)
let loss_b = 100*(1 - itb/tran2.itb)
let loss = (loss_a + loss_b + abs(loss_a - loss_b))/2
meas tran working_min_v FIND v(VDD) WHEN loss=1 RISE=1
let trip_over_min_v = ok_trip_down_v - working_min_v
let trip_headroom_v = 3.0 - ok_trip_up_v
print trip_over_min_v trip_headroom_v
.endc
.end
