* CFDDA difference: V1 - V2 = d stepped over +-200 mV, V3 at VREF = 0.9 V, follower set-up
* (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to VREF), code 4. Hand-written.
* Drive 1 moves V1 alone (V2 = VREF); drive 2 splits d about VREF (V1 = VREF + d/2,
* V2 = VREF - d/2). d is a staircase through 0, +-50, +-100, +-150 and +-200 mV, each level
* held 60 us in the full form and 20 us in the short form that sign-off runs, and read at its
* end as the DC value; the gain error at each level is
* (OUT(d) - OUT(0))/d - 1. Drive 1 reaches -200 mV and +200 mV by a 10 mV step from
* -+190 mV, and OUT 15 us after each of those steps must equal the DC value (settle_mv); its
* gain error counts too. gain_error_pct is the worst of all, in percent.
* OUT moving by more than 1 mV peak to peak over the first level's last 10 us marks a loop that
* rings or oscillates, and gain_error_pct then reads 1000 without the staircase.
* One transient instead of two DC sweeps: ngspice under ngbehavior=hsa solves every point of
* a DC sweep from zero by gmin stepping, 0.5 s a point here. At tt_27_3v3 the levels at the
* end of the holds lie within 3 uV of the DC sweep's (doc/cfdda.rst, section Models).
.param vref=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
* the staircase: hold for each level, first for the first level (the ring check reads its last
* 10 us), pre for the +190 mV level, settle from each 10 mV step to its reading, and lv0 to
* lv19 the ends of the levels
.param hold = {full_form ? 60u : 20u}
.param first = 30u
.param pre = {full_form ? 20u : 16u}
.param settle = 15u
.param tr = 0.1u
.param lv0 = {first}
.param lv1 = {lv0 + tr + hold}
.param lv2 = {lv1 + tr + hold}
.param lv3 = {lv2 + tr + hold}
.param lv4 = {lv3 + tr + hold}
.param lv5 = {lv4 + tr + hold}
.param lv6 = {lv5 + tr + hold}
.param lv7 = {lv6 + tr + hold}
.param lv8 = {lv7 + tr + hold}
.param lv9 = {lv8 + tr + pre}
.param lv10 = {lv9 + tr + hold}
.param lv11 = {lv10 + tr + hold}
.param lv12 = {lv11 + tr + hold}
.param lv13 = {lv12 + tr + hold}
.param lv14 = {lv13 + tr + hold}
.param lv15 = {lv14 + tr + hold}
.param lv16 = {lv15 + tr + hold}
.param lv17 = {lv16 + tr + hold}
.param lv18 = {lv17 + tr + hold}
.param lv19 = {lv18 + tr + hold}
Vd D 0 dc -0.19 pwl(
+ 0 -0.19 {lv0} -0.19 {lv0 + tr} -0.2 {lv1} -0.2
+ {lv1 + tr} -0.15 {lv2} -0.15 {lv2 + tr} -0.1 {lv3} -0.1
+ {lv3 + tr} -0.05 {lv4} -0.05 {lv4 + tr} 0 {lv5} 0
+ {lv5 + tr} 0.05 {lv6} 0.05 {lv6 + tr} 0.1 {lv7} 0.1
+ {lv7 + tr} 0.15 {lv8} 0.15 {lv8 + tr} 0.19 {lv9} 0.19
+ {lv9 + tr} 0.2 {lv10} 0.2 {lv10 + tr} 0.2 {lv11} 0.2
+ {lv11 + tr} 0.15 {lv12} 0.15 {lv12 + tr} 0.1 {lv13} 0.1
+ {lv13 + tr} 0.05 {lv14} 0.05 {lv14 + tr} 0 {lv15} 0
+ {lv15 + tr} -0.05 {lv16} -0.05 {lv16 + tr} -0.1 {lv17} -0.1
+ {lv17 + tr} -0.15 {lv18} -0.15 {lv18 + tr} -0.2 {lv19} -0.2)
* drive selector: 0 for drive 1, 1 for drive 2
Vs S 0 dc 0 pwl(0 0 {lv10} 0 {lv10 + tr} 1)
B1 IN1 0 V = {vref} + v(D)*(1 - v(S)/2)
B2 IN2 0 V = {vref} - v(D)*v(S)/2
Vin3 IN3 0 {vref}
Vref REF 0 {vref}
Vt2 T2 0 {vdd}
Vt1 T1 0 0
Vt0 T0 0 0
Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 OK cfdda
Rf OUT X 20k
CL OUT 0 10p
RL OUT REF 100k

* the readings' times and the largest time step, for the control section
.csparam lv0 = {lv0}
.csparam lv1 = {lv1}
.csparam lv2 = {lv2}
.csparam lv3 = {lv3}
.csparam lv4 = {lv4}
.csparam lv5 = {lv5}
.csparam lv6 = {lv6}
.csparam lv7 = {lv7}
.csparam lv8 = {lv8}
.csparam lv10 = {lv10}
.csparam lv11 = {lv11}
.csparam lv12 = {lv12}
.csparam lv13 = {lv13}
.csparam lv14 = {lv14}
.csparam lv15 = {lv15}
.csparam lv16 = {lv16}
.csparam lv17 = {lv17}
.csparam lv18 = {lv18}
.csparam lv19 = {lv19}
.csparam t_lo = {lv0 + tr + settle}
.csparam t_hi = {lv9 + tr + settle}
.csparam t_end = {lv19 + tr}
.csparam tmax = {full_form ? 1u : 2u}

.control
* Gear's method: under the trapezoidal rule a level held 20 us lay up to 45 uV from where it
* was after 60 us (6 uV when held 40 us), 0.1 % of gain error on a 50 mV step, and time steps
* of 2 us read the gain error 0.1 % off those of 1 us
option method=gear

* the first level alone: a loop that rings or oscillates there has no gain to measure, and its
* transient over the whole staircase took up to 1331 s a run under the fault rf_shorted
stop when time > $&lv0
tran 1u $&t_end 0 $&tmax
let ring_from = lv0 - 10u
meas tran ring_v PP v(OUT) FROM=$&ring_from TO=$&lv0
let ring_mv = ring_v*1e3
print ring_mv
if ring_mv gt 1
  let gain_error_pct = 1000
  print gain_error_pct
  quit
end
delete all
resume

* drive 1, levels -200 to +200 mV
meas tran a0 FIND v(OUT) AT=$&lv1
meas tran a1 FIND v(OUT) AT=$&lv2
meas tran a2 FIND v(OUT) AT=$&lv3
meas tran a3 FIND v(OUT) AT=$&lv4
meas tran a4 FIND v(OUT) AT=$&lv5
meas tran a5 FIND v(OUT) AT=$&lv6
meas tran a6 FIND v(OUT) AT=$&lv7
meas tran a7 FIND v(OUT) AT=$&lv8
meas tran a8 FIND v(OUT) AT=$&lv10
* drive 2, from +200 mV down
meas tran b8 FIND v(OUT) AT=$&lv11
meas tran b7 FIND v(OUT) AT=$&lv12
meas tran b6 FIND v(OUT) AT=$&lv13
meas tran b5 FIND v(OUT) AT=$&lv14
meas tran b4 FIND v(OUT) AT=$&lv15
meas tran b3 FIND v(OUT) AT=$&lv16
meas tran b2 FIND v(OUT) AT=$&lv17
meas tran b1 FIND v(OUT) AT=$&lv18
meas tran b0 FIND v(OUT) AT=$&lv19
* settle after the 10 mV steps onto -200 mV and +200 mV
meas tran o_lo FIND v(OUT) AT=$&t_lo
meas tran o_hi FIND v(OUT) AT=$&t_hi

let dd = vector(9)*0.05 - 0.2
let va = vector(9)
let va[0] = a0
let va[1] = a1
let va[2] = a2
let va[3] = a3
let va[4] = a4
let va[5] = a5
let va[6] = a6
let va[7] = a7
let va[8] = a8
let vb = vector(9)
let vb[0] = b0
let vb[1] = b1
let vb[2] = b2
let vb[3] = b3
let vb[4] = b4
let vb[5] = b5
let vb[6] = b6
let vb[7] = b7
let vb[8] = b8

let ea = va - a4
let ga_lo = abs(ea[0,3]/dd[0,3] - 1)
let ga_hi = abs(ea[5,8]/dd[5,8] - 1)
let ge1 = 100*max(vecmax(ga_lo), vecmax(ga_hi))
print ge1
let eb = vb - b4
let gb_lo = abs(eb[0,3]/dd[0,3] - 1)
let gb_hi = abs(eb[5,8]/dd[5,8] - 1)
let ge2 = 100*max(vecmax(gb_lo), vecmax(gb_hi))
print ge2

let settle_hi_mv = 1e3*(o_hi - a8)
let settle_lo_mv = 1e3*(o_lo - a0)
print settle_hi_mv settle_lo_mv
let ge_t = 100*max(abs((o_hi - a4)/0.2 - 1), abs((o_lo - a4)/(-0.2) - 1))
print ge_t
let gain_error_pct = max(max(ge1, ge2), ge_t)
print gain_error_pct
.endc
.end
