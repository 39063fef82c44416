* CFDDA output swing (design review R2): non-inverting amplifier, Rf = 20 kOhm from OUT to X
* and Rg = 1.3 kOhm from X to VREF = 0.9 V (gain 16.4), 100 kOhm to VREF on OUT, IN2 and IN3
* at VREF, code 4. Hand-written. IN1 at VREF + 0.2 V asks OUT for 4.2 V and at VREF - 0.2 V
* for -2.4 V, so OUT saturates at every supply while X stays within VREF +- 0.2 V (it divides
* the saturated OUT). Prints high_headroom_v (VDD minus OUT with IN1 at 1.1 V) and
* low_headroom_v (OUT above VSS with IN1 at 0.7 V), with x_high_v and x_low_v beside them.
.param vref=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin1 IN1 0 {vref + 0.2}
Vin2 IN2 0 {vref}
Vin3 IN3 0 {vref}
Vref REF 0 {vref}
Vt2 T2 0 {vdd}
Vt1 T1 0 0
Vt0 T0 0 0
Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 OK cfdda
Rf OUT X 20k
Rg X REF 1.3k
RL OUT REF 100k
CL OUT 0 10p

.control
* plots: op1 with IN1 at 1.1 V, op2 at 0.7 V
op
let high_headroom_v = v(VDD) - v(OUT)
let x_high_v = v(X)
print high_headroom_v x_high_v
alter Vin1 dc = 0.7
op
let low_headroom_v = v(OUT)
let x_low_v = v(X)
print low_headroom_v x_low_v
.endc
.end
