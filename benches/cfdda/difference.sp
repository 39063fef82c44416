* CFDDA difference: V1 - V2 = d stepped over +-200 mV, V3 at VREF = 0.9 V, follower set-up
* (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to VREF), code 4. Hand-written.
* Drive 1 moves V1 alone (V2 = VREF); drive 2 splits d about VREF (V1 = VREF + d/2,
* V2 = VREF - d/2). d is a staircase through 0, +-50, +-100, +-150 and +-200 mV, each level
* held 60 us and read at its end as the DC value; the gain error at each level is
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
Vd D 0 dc -0.19 pwl(
+ 0u -0.19 30u -0.19 30.1u -0.2 90.1u -0.2
+ 90.2u -0.15 150.2u -0.15 150.3u -0.1 210.3u -0.1
+ 210.4u -0.05 270.4u -0.05 270.5u 0 330.5u 0
+ 330.6u 0.05 390.6u 0.05 390.7u 0.1 450.7u 0.1
+ 450.8u 0.15 510.8u 0.15 510.9u 0.19 530.9u 0.19
+ 531u 0.2 591u 0.2 591.1u 0.2 651.1u 0.2
+ 651.2u 0.15 711.2u 0.15 711.3u 0.1 771.3u 0.1
+ 771.4u 0.05 831.4u 0.05 831.5u 0 891.5u 0
+ 891.6u -0.05 951.6u -0.05 951.7u -0.1 1011.7u -0.1
+ 1011.8u -0.15 1071.8u -0.15 1071.9u -0.2 1131.9u -0.2)
* drive selector: 0 for drive 1, 1 for drive 2
Vs S 0 dc 0 pwl(0 0 591u 0 591.1u 1)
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

.control
* the first level alone: a loop that rings or oscillates there has no gain to measure, and its
* transient over the whole staircase took up to 1331 s a run under the fault rf_shorted
tran 1u 30u
meas tran ring_v PP v(OUT) FROM=20u TO=30u
let ring_mv = ring_v*1e3
print ring_mv
if ring_mv gt 1
  let gain_error_pct = 1000
  print gain_error_pct
  quit
end
tran 1u 1132u

* drive 1, levels -200 to +200 mV
meas tran a0 FIND v(OUT) AT=90.1u
meas tran a1 FIND v(OUT) AT=150.2u
meas tran a2 FIND v(OUT) AT=210.3u
meas tran a3 FIND v(OUT) AT=270.4u
meas tran a4 FIND v(OUT) AT=330.5u
meas tran a5 FIND v(OUT) AT=390.6u
meas tran a6 FIND v(OUT) AT=450.7u
meas tran a7 FIND v(OUT) AT=510.8u
meas tran a8 FIND v(OUT) AT=591u
* drive 2, from +200 mV down
meas tran b8 FIND v(OUT) AT=651.1u
meas tran b7 FIND v(OUT) AT=711.2u
meas tran b6 FIND v(OUT) AT=771.3u
meas tran b5 FIND v(OUT) AT=831.4u
meas tran b4 FIND v(OUT) AT=891.5u
meas tran b3 FIND v(OUT) AT=951.6u
meas tran b2 FIND v(OUT) AT=1011.7u
meas tran b1 FIND v(OUT) AT=1071.8u
meas tran b0 FIND v(OUT) AT=1131.9u
* 15 us after the 10 mV steps onto -200 mV and +200 mV
meas tran o_lo FIND v(OUT) AT=45.1u
meas tran o_hi FIND v(OUT) AT=546u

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
