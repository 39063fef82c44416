* CFDDA buffer alone: unity feedback, loop broken at FB with a Tian probe, 10 pF || 100 kOhm to 0.9 V
* Hand-written. The bias subcircuit feeds it, so I0 follows the corner as it does in the block.
* Prints iq_ua, pm_deg, ugf_khz and gm_db (gain margin) at trim code 0, then at code 4.
.param vin=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin IN 0 {vin}
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0
Xbias VDD 0 NB PB PD OFF cfdda_bias
Xbuf VDD 0 IN X OUT NB PB T2 T1 T0 OFF cfdda_buf
* Tian probe: Vi in series from OUT to the input side X, Ii into X
Vi OUT X dc 0 ac 0
Ii 0 X dc 0 ac 0
CL OUT 0 10p
RL OUT REF 100k
Vref REF 0 0.9

.control
* plots: op1 ac1 ac2 at code 0, op2 ac3 ac4 at code 4
op
let iq_ua = -i(Vdd)*1e6
print iq_ua
alter @Vi[acmag] = 1
alter @Ii[acmag] = 0
ac dec 200 1k 100meg
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 200 1k 100meg
let t = -1/(1 - 1/(2*(ac1.i(Vi)*v(X) - ac1.v(X)*i(Vi)) - ac1.v(X) - i(Vi)))
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac ugf WHEN tmag=0 CROSS=1
meas ac ph_ugf FIND tph AT=ugf
let pm_deg = 180 + ph_ugf
let ugf_khz = ugf/1e3
* gain margin: the largest |T| where the phase is past -180 degrees; where it never gets
* there within the sweep, the margin printed is the lower bound -|T(100 MHz)|
let past = tph lt -180
let gmax = vecmax(past*tmag + (1 - past)*(-1000))
let tend = tmag[length(tmag)-1]
if tend > gmax
  let gmax = tend
end
let gm_db = -gmax
print pm_deg ugf_khz gm_db

* code 4: T2 to the supply, from the solution at code 0
let vdd_v = op1.v(VDD)
alter Vt2 dc = $&vdd_v
op
let iq_ua = -i(Vdd)*1e6
print iq_ua
alter @Vi[acmag] = 1
alter @Ii[acmag] = 0
ac dec 200 1k 100meg
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 200 1k 100meg
let t = -1/(1 - 1/(2*(ac3.i(Vi)*v(X) - ac3.v(X)*i(Vi)) - ac3.v(X) - i(Vi)))
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac ugf WHEN tmag=0 CROSS=1
meas ac ph_ugf FIND tph AT=ugf
let pm_deg = 180 + ph_ugf
let ugf_khz = ugf/1e3
let past = tph lt -180
let gmax = vecmax(past*tmag + (1 - past)*(-1000))
let tend = tmag[length(tmag)-1]
if tend > gmax
  let gmax = tend
end
let gm_db = -gmax
print pm_deg ugf_khz gm_db
.endc
.end
