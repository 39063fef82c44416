* CFDDA offset: unity follower at VREF = 0.9 V (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm
* to VREF), code 4, every input at VREF. Hand-written. Prints vos_mv, OUT minus IN1 at the
* operating point in mV; with the noise gain at one this is the input-referred offset, and it
* includes what the X stage's copies put through Rf. signoff samples mismatch for the
* offset_3sigma row; each run is one sample.
.param vref=0.9
Vdd VDD 0 {vdd}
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
op
let vos_mv = 1e3*(v(OUT) - v(IN1))
print vos_mv
.endc
.end
