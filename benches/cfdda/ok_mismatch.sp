* CFDDA OK under device mismatch: a rise to the corner's supply, then a slow fall of VDD through
* 3.0 V. Hand-written. The whole block as a follower (Rf = 20 kOhm from OUT to X, 10 pF ||
* 100 kOhm to VREF = 0.9 V), IN1, IN2 and IN3 together through 1 kOhm each, code 4, PD low, OK
* unloaded. VDD starts at 2.3 V, below every trip, and rises to the corner's supply over 50 us
* with the inputs at VREF. From 300 us, with the inputs at 1.1 V, it moves to 3.05 V over 50 us
* and falls to 2.95 V at 0.1 V/ms, where the row's limit lies; this fall reads OK about 2 mV
* late. The full form falls to 2.4 V at 0.02 V/ms and rises back to 3.05 V.
*   ok_rest_v       OK at 300 us, and iq_rest_ua the supply current then
*   ok_trip_down_v  the highest VDD on the fall at which OK is below half of VDD, 2.95 V if OK
*                   stays high down to 2.95 V
*   ok_margin_v     the smaller of 3.0 V less ok_trip_down_v and ok_rest_v less 90 % of VDD
*   full form only: ok_fall_v and ok_rise_v, the highest VDD at which OK is below half of VDD
*                   on the whole fall and on the rise, and hysteresis_mv between them
.param vref=0.9
.param rate = {full_form ? 0.02 : 0.1}
.param bottom = {full_form ? 2.4 : 2.95}
.param tfall = {350u + (3.05 - bottom)/rate*1m}
.param tstop = {full_form ? 2*tfall - 250u : tfall}
Vdd VDD 0 pwl(0 2.3 50u {vdd} 300u {vdd} 350u 3.05 {tfall} {bottom} {tfall + 100u} {bottom}
+ {2*tfall - 250u} 3.05)
Vpd PD 0 0
Vcm CM 0 pwl(0 {vref} 300u {vref} 301u 1.1)
Rin1 CM IN1 1k
Rin2 CM IN2 1k
Rin3 CM IN3 1k
Vref REF 0 {vref}
BT2 T2 0 V = v(VDD)
Vt1 T1 0 0
Vt0 T0 0 0
Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 OK cfdda
Rf OUT X 20k
CL OUT 0 10p
RL OUT REF 100k
.save v(VDD) v(OK) i(Vdd)

.csparam supply = {vdd}
.csparam tfall = {tfall}
.csparam tstop = {tstop}
.csparam full_form = {full_form}

.control
* in the short form a part whose OK falls needs no more of the ramp
if full_form = 0
  stop when time > 301u when v(OK) < 0.3
end
tran 1u $&tstop 0 5u
meas tran ok_rest_v FIND v(OK) AT=300u
meas tran iq FIND i(Vdd) AT=300u
let iq_rest_ua = -iq*1e6
print ok_rest_v iq_rest_ua
let low = v(OK) lt 0.5*v(VDD)
let falling = (time ge 300u) and (time le tfall)
let ok_trip_down_v = vecmax(v(VDD)*low*falling*(v(VDD) ge 2.95))
if ok_trip_down_v < 2.95
  let ok_trip_down_v = 2.95
end
print ok_trip_down_v
let margin_trip = 3.0 - ok_trip_down_v
let margin_rest = ok_rest_v - 0.9*supply
let ok_margin_v = (margin_trip + margin_rest - abs(margin_trip - margin_rest))/2
print ok_margin_v
if full_form = 1
  let ok_fall_v = vecmax(v(VDD)*low*falling)
  let ok_rise_v = vecmax(v(VDD)*low*(time gt tfall))
  let hysteresis_mv = 1e3*(ok_rise_v - ok_fall_v)
  print ok_fall_v ok_rise_v hysteresis_mv
end
.endc
.end
