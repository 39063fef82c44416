* CFDDA working minimum and OK trip point on slow supply ramps. Hand-written.
* Follower set-up (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to VREF = 0.9 V), code 4,
* PD low. VDD falls from 3.6 V to 2.3 V over 2 ms and rises back over 2 ms, once with IN1, IN2
* and IN3 together at VREF and once at 1.1 V.
*   working_min_v  VDD on the way down where either input tail, with the inputs at 1.1 V, first
*                  carries 1 % less than with the inputs at VREF at the same VDD (the tail_loss
*                  row's criterion)
*   vsg_high_v, knee_v  at the working minimum, the larger of the two pairs' VSG above the
*                  inputs (TA or TB less 1.1 V) and the tail's headroom, VDD less that source
*   ok_trip_down_v, ok_trip_up_v  VDD where OK falls on the way down and rises on the way up,
*                  inputs at 1.1 V
*   trip_over_min_v  ok_trip_down_v - working_min_v, and trip_headroom_v  3.0 V - ok_trip_up_v
* The block is built from its four parts, as cfdda is, so that each tail's well and sources
* (STA, STB) take their current through a meter of the bench's own.
.param vref=0.9
Vdd VDD 0 pwl(0 3.6 100u 3.6 2100u 2.3 2200u 2.3 4200u 3.6 4300u 3.6)
Vpd PD 0 0
Vcm CM 0 {vref}
Vref REF 0 {vref}
BT2 T2 0 V = v(VDD)
Vt1 T1 0 0
Vt0 T0 0 0
Xbias VDD 0 NB PB PD OFF cfdda_bias
Xfe VDD 0 CM CM CM X X Z NB PB PD PT CPT STA STB cfdda_fe
Xbuf VDD 0 Z OUT OUT NB PB T2 T1 T0 OFF cfdda_buf
Xok VDD 0 PT CPT PB OFF OK cfdda_ok
Vta VDD STA 0
Vtb VDD STB 0
Rf OUT X 20k
CL OUT 0 10p
RL OUT REF 100k
.save v(VDD) v(OK) v(OUT) v(xfe.ta) v(xfe.tb) i(Vta) i(Vtb)

.control
* plots: tran1 at VREF and tran2 its copy on a 1 us grid, tran3 at 1.1 V and tran4 its copy
tran 1u 4300u 0 5u
let ita = abs(i(Vta))
let itb = abs(i(Vtb))
linearize ita itb
alter Vcm dc = 1.1
tran 1u 4300u 0 5u
let ita = abs(i(Vta))
let itb = abs(i(Vtb))
let source = (v(xfe.ta) + v(xfe.tb) + abs(v(xfe.ta) - v(xfe.tb)))/2
linearize v(VDD) v(OK) ita itb source
let okl = v(OK)/v(VDD)
meas tran ok_trip_down_v FIND v(VDD) WHEN okl=0.5 FALL=1
meas tran ok_trip_up_v FIND v(VDD) WHEN okl=0.5 RISE=LAST
let loss_a = 100*(1 - ita/tran2.ita)
let loss_b = 100*(1 - itb/tran2.itb)
let loss = (loss_a + loss_b + abs(loss_a - loss_b))/2
meas tran working_min_v FIND v(VDD) WHEN loss=1 RISE=1
meas tran tail_source_v FIND source WHEN loss=1 RISE=1
let vsg_high_v = tail_source_v - 1.1
let knee_v = working_min_v - tail_source_v
let trip_over_min_v = ok_trip_down_v - working_min_v
let trip_headroom_v = 3.0 - ok_trip_up_v
print trip_over_min_v trip_headroom_v vsg_high_v knee_v
.endc
.end
