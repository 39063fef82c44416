* CFDDA unity follower: Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to VREF = 0.9 V, code 4
* Hand-written. Prints iq_ua (the block's supply current at rest), bw_khz (closed loop from IN1)
* and pm_deg (the current-feedback loop, broken between OUT and Rf with a Tian probe). The X
* stage's own loop in this set-up is the gain bench's at gain 1.
.param vref=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin1 IN1 0 dc {vref} ac 0
Vin2 IN2 0 {vref}
Vin3 IN3 0 {vref}
Vref REF 0 {vref}
Vt2 T2 0 {vdd}
Vt1 T1 0 0
Vt0 T0 0 0
Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 OK cfdda
* current-feedback loop probe between OUT and Rf
Vc OUT NRF dc 0 ac 0
Ic 0 NRF dc 0 ac 0
Rf NRF X 20k
CL OUT 0 10p
RL OUT REF 100k


.control
* plots: ac1 closed loop, with its operating point op1; ac2 ac3 current-feedback loop
option keepopinfo
alter @Vin1[acmag] = 1
ac dec 50 1k 100meg
let iq_ua = -op1.i(Vdd)*1e6
print iq_ua
let g = db(v(OUT))
meas ac g0 FIND g AT=1k
let g3 = g0 - 3
meas ac bw WHEN g=g3 CROSS=1
let bw_khz = bw/1e3
print bw_khz
alter @Vin1[acmag] = 0
alter @Vc[acmag] = 1
ac dec 50 1k 100meg
alter @Vc[acmag] = 0
alter @Ic[acmag] = 1
ac dec 50 1k 100meg
alter @Ic[acmag] = 0
let t = -1/(1 - 1/(2*(ac2.i(Vc)*v(NRF) - ac2.v(NRF)*i(Vc)) - ac2.v(NRF) - i(Vc)))
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac cf_ugf WHEN tmag=0 CROSS=1
meas ac cf_ph FIND tph AT=cf_ugf
let pm_deg = 180 + cf_ph
print pm_deg
.endc
.end
