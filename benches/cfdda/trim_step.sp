* CFDDA trim code changed while running (design review R6), with PD and TRIM from the controller
* (design/cfdda/cfdda_ctrl.v) in ngspice's d_cosim, clocked at 32 kHz. Hand-written.
* Follower at VREF = 0.9 V (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to VREF). The
* request starts at code 3; it goes to 4 at 400 us, to 7 at 700 us and to 0 at 1000 us. The
* changes to 4 and to 0 skew the request's bits by 1 ns across a clock edge (the clock passes
* its bridge's 0.6 V at 421.881 us and at 1015.631 us): bit 2 moves 0.5 ns before it and bits 1
* and 0 0.5 ns after it, so the controller registers a code that was never asked for (7, then 3)
* for one clock.
*   code_step_max  the largest change of the applied code between two clock edges, read 2 us
*                  after every edge from 390 us to 1390 us; 99 if the code does not reach 4 by
*                  690 us or 0 by 1390 us
*   glitch_34_mv, glitch_70_mv  OUT's peak-to-peak over each change
.param vref=0.9

Vdd VDD 0 {vdd}
Vin1 IN1 0 {vref}
Vin2 IN2 0 {vref}
Vin3 IN3 0 {vref}
Vref REF 0 {vref}

Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 OK cfdda
Rf OUT X 20k
CL OUT 0 10p
RL OUT REF 100k

* the controller's enable and trim request
Ven EN_A 0 pwl(0 0 20u 0 20.01u 1)
Vreq2 REQ2_A 0 pwl(0 0 421.8805u 0 421.8806u 1 1015.6305u 1 1015.6306u 0)
Vreq1 REQ1_A 0 pwl(0 1 421.8815u 1 421.8816u 0 700u 0 700.01u 1 1015.6315u 1 1015.6316u 0)
Vreq0 REQ0_A 0 pwl(0 1 421.8815u 1 421.8816u 0 700u 0 700.01u 1 1015.6315u 1 1015.6316u 0)
.include $ROOT/benches/cfdda/controller.inc

.control
tran 1u 1400u

let code = 4*v(T2_D) + 2*v(T1_D) + v(T0_D)
* the applied code 2 us after each clock edge from 390 us on
let k = 12
let prev = -1
let step_max = 0
while k lt 44
  let at = 15.625e-6 + k*31.25e-6 + 2e-6
  meas tran code_k FIND code AT=$&at
  if prev ge 0
    let step_max = max(step_max, abs(code_k - prev))
  end
  let prev = code_k
  let k = k + 1
end
meas tran code_4 FIND code AT=690u
meas tran code_0 FIND code AT=1390u
let code_step_max = step_max
if abs(code_4 - 4) gt 0.01
  let code_step_max = 99
end
if abs(code_0) gt 0.01
  let code_step_max = 99
end
print code_step_max code_4 code_0

meas tran hi_34 MAX v(OUT) FROM=410u TO=690u
meas tran lo_34 MIN v(OUT) FROM=410u TO=690u
meas tran hi_70 MAX v(OUT) FROM=1005u TO=1390u
meas tran lo_70 MIN v(OUT) FROM=1005u TO=1390u
let glitch_34_mv = (hi_34 - lo_34)*1e3
let glitch_70_mv = (hi_70 - lo_70)*1e3
print glitch_34_mv glitch_70_mv
.endc
.end
