* CFDDA unity follower: Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to VREF = 0.9 V, code 4
* Hand-written. Prints iq_ua (the block's supply current at rest), bw_khz (closed loop from IN1),
* pm_deg (the current-feedback loop, broken between OUT and Rf with a Tian probe) and
* x_loop_pm_deg (the X stage's own loop, broken at MP4's gate with a Tian probe). The X loop is
* measured on a second copy of the block built from its parts, cfdda_bias, cfdda_fe and
* cfdda_buf, because MP4's gate is tied to X inside cfdda; that copy has its own supply.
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

* the copy from parts, with the X-loop probe between X and MP4's gate
Vddp VDDP 0 {vdd}
Xpb VDDP 0 NBP PBP PD OFFP cfdda_bias
Xpf VDDP 0 IN1 IN2 IN3 XP4 XP ZP NBP PBP PD PTP CPTP cfdda_fe
Xpo VDDP 0 ZP OUTP OUTP NBP PBP T2 T1 T0 OFFP cfdda_buf
Vx XP XP4 dc 0 ac 0
Ix 0 XP4 dc 0 ac 0
Rfp OUTP XP 20k
CLP OUTP 0 10p
RLP OUTP REF 100k
* Without this hint, ngspice's operating point put the copy in a false state at
* ff_85_3v6_rchigh (ZP at VSS, OUTP at VDD, the buffer's output gates a volt below VSS,
* 177 uA), with nodes beyond the rails that no junction diode of the schematic clamps; a ramp
* of VDD from 0 V does not reach it. The hint starts the copy where the follower rests. The
* same hint on OUT moved the block itself into another false state at ss_m40_3v6, so the
* block gets none.
.nodeset v(OUTP)={vref} v(ZP)={vref}

.control
* plots: op1; ac1 closed loop; ac2 ac3 current-feedback loop; ac4 ac5 X loop
op
let iq_ua = -i(Vdd)*1e6
print iq_ua
alter @Vin1[acmag] = 1
ac dec 50 1k 100meg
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
alter @Vx[acmag] = 1
ac dec 50 1k 100meg
alter @Vx[acmag] = 0
alter @Ix[acmag] = 1
ac dec 50 1k 100meg
let t = -1/(1 - 1/(2*(ac4.i(Vx)*v(XP4) - ac4.v(XP4)*i(Vx)) - ac4.v(XP4) - i(Vx)))
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac x_ugf WHEN tmag=0 CROSS=LAST
meas ac x_ph FIND tph AT=x_ugf
let x_loop_pm_deg = 180 + x_ph
print x_loop_pm_deg
.endc
.end
