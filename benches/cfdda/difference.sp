* CFDDA difference: V1 - V2 = d swept over +-200 mV, V3 at VREF = 0.9 V, follower set-up
* (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to VREF), code 4. Hand-written.
* Drive 1 moves V1 alone (V2 = VREF); drive 2 splits d about VREF (V1 = VREF + d/2,
* V2 = VREF - d/2). The gain error at each point is (OUT(d) - OUT(0))/d - 1, at d = +-50, 100,
* 150 and 200 mV. A transient then steps d from 190 to 200 mV and, after a jump, from -190 to
* -200 mV (drive 1); OUT 15 us after each step must equal the DC value (settle_mv), and its
* gain error counts too. gain_error_pct is the worst of all, in percent.
.param vref=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vd D 0 dc 0 pwl(0 0.19 5u 0.19 5.1u 0.2 20u 0.2 20.1u -0.19 35u -0.19 35.1u -0.2)
E1 IN1 REF D 0 1
E2 IN2 REF D 0 0
Vin3 IN3 0 {vref}
Vref REF 0 {vref}
Vt2 T2 0 {vdd}
Vt1 T1 0 0
Vt0 T0 0 0
Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 cfdda
Rf OUT X 20k
CL OUT 0 10p
RL OUT REF 100k

* 200 iterations for a sweep point started from the one before (ngspice's default is 100):
* under the fault rf_shorted (Rf = 0) at ff_85_3v6, with the bias reference's CTAT branch, one
* point of the second sweep failed both gmin and source stepping, and the run gave no value
* (doc/cfdda.rst, section Models)
.options itl2=200
.control
* plots: dc1 drive 1, dc2 drive 2, tran1
dc Vd -0.2 0.2 0.05
let vo = v(OUT) - v(OUT)[4]
let dd = v(D)
let e_lo = abs(vo[0,3]/dd[0,3] - 1)
let e_hi = abs(vo[5,8]/dd[5,8] - 1)
let ge1 = 100*max(vecmax(e_lo), vecmax(e_hi))
print ge1
alter @E1[gain] = 0.5
alter @E2[gain] = -0.5
dc Vd -0.2 0.2 0.05
let vo = v(OUT) - v(OUT)[4]
let dd = v(D)
let e_lo = abs(vo[0,3]/dd[0,3] - 1)
let e_hi = abs(vo[5,8]/dd[5,8] - 1)
let ge2 = 100*max(vecmax(e_lo), vecmax(e_hi))
print ge2
alter @E1[gain] = 1
alter @E2[gain] = 0
tran 0.2u 50u
meas tran o_hi FIND v(OUT) AT=20u
meas tran o_lo FIND v(OUT) AT=50u
let settle_hi_mv = 1e3*(o_hi - dc1.v(OUT)[8])
let settle_lo_mv = 1e3*(o_lo - dc1.v(OUT)[0])
print settle_hi_mv settle_lo_mv
let ge_t = 100*max(abs((o_hi - dc1.v(OUT)[4])/0.2 - 1), abs((o_lo - dc1.v(OUT)[4])/(-0.2) - 1))
print ge_t
let gain_error_pct = max(max(dc1.ge1, dc2.ge2), ge_t)
print gain_error_pct
.endc
.end
