* CFDDA supply rejection: unity follower (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to
* VREF = 0.9 V), code 4, inputs at VREF, 1 V of AC on VDD. Hand-written. Prints psrr_db,
* the ratio of the supply's AC to OUT's at 1 kHz in dB (positive for rejection).
.param vref=0.9
Vdd VDD 0 dc {vdd} ac 1
Vpd PD 0 0
Vin1 IN1 0 {vref}
Vin2 IN2 0 {vref}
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
ac dec 10 100 10k
let rej = -db(v(OUT))
meas ac psrr_db FIND rej AT=1k
.endc
.end
