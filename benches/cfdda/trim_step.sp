* CFDDA trim code changed while running (design review R6), with PD and TRIM from the controller
* (design/cfdda/cfdda_ctrl.v) in ngspice's d_cosim, clocked at 32 kHz. Hand-written.
* Follower at VREF = 0.9 V (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to VREF). The
* request starts at code 3; in the full form it goes to 4 at 422 us, to 7 at 700 us and to 0 at
* 1016 us, and in the short form that sign-off runs at 297 us, 480 us and 672 us. The changes
* to 4 and to 0 skew the request's bits by 1 ns across a clock edge: bit 2 moves 0.5 ns before
* it and bits 1 and 0 0.5 ns after it, so the controller registers a code that was never asked
* for (7, then 3) for one clock.
*   code_step_max  the largest change of the applied code between two clock edges, read 2 us
*                  after every edge from the one before the change to 4 to the eleventh after
*                  the change to 0; 99 if the code is not 4 just before the change to 7 or 0
*                  10 us before the end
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

* the timeline: the skewed changes to 4 and to 0 at clock edges ka and kb (edge k rises at
* 15.63207 us + k x 31.25 us), the change to 7 at t7, the end at tstop
.param ka = {full_form ? 13 : 9}
.param kb = {full_form ? 32 : 21}
.param t7 = {full_form ? 700u : 480u}
.param tstop = {full_form ? 1400u : 1060u}
.param ea = {15.63207u + ka*31.25u}
.param eb = {15.63207u + kb*31.25u}

* the controller's enable and trim request; its bridge passes each request bit 1.06 ns after
* the bit's ramp starts
Ven EN_A 0 pwl(0 0 20u 0 20.01u 1)
Vreq2 REQ2_A 0 pwl(0 0 {ea - 1.57n} 0 {ea - 1.47n} 1 {eb - 1.57n} 1 {eb - 1.47n} 0)
Vreq1 REQ1_A 0 pwl(0 1 {ea - 0.57n} 1 {ea - 0.47n} 0 {t7} 0 {t7 + 10n} 1 {eb - 0.57n} 1
+ {eb - 0.47n} 0)
Vreq0 REQ0_A 0 pwl(0 1 {ea - 0.57n} 1 {ea - 0.47n} 0 {t7} 0 {t7 + 10n} 1 {eb - 0.57n} 1
+ {eb - 0.47n} 0)
.include $ROOT/benches/cfdda/controller.inc

* the timeline and the largest time step for the control section
.csparam ka = {ka}
.csparam kb = {kb}
.csparam ea = {ea}
.csparam eb = {eb}
.csparam t7 = {t7}
.csparam tstop = {tstop}
.csparam tmax = {full_form ? 1u : 5u}

.control
tran 1u $&tstop 0 $&tmax

let code = 4*v(T2_D) + 2*v(T1_D) + v(T0_D)
* the applied code 2 us after each clock edge from the one before ka to 11 after kb
let k = ka - 1
let k_end = kb + 12
let prev = -1
let step_max = 0
while k lt k_end
  let at = ea + (k - ka)*31.25u + 2u
  meas tran code_k FIND code AT=$&at
  if prev ge 0
    let step_max = max(step_max, abs(code_k - prev))
  end
  let prev = code_k
  let k = k + 1
end
let t_code4 = t7 - 10u
let t_code0 = tstop - 10u
meas tran code_4 FIND code AT=$&t_code4
meas tran code_0 FIND code AT=$&t_code0
let code_step_max = step_max
if abs(code_4 - 4) gt 0.01
  let code_step_max = 99
end
if abs(code_0) gt 0.01
  let code_step_max = 99
end
print code_step_max code_4 code_0

let from_34 = ea - 12u
let from_70 = eb - 10.6u
meas tran hi_34 MAX v(OUT) FROM=$&from_34 TO=$&t_code4
meas tran lo_34 MIN v(OUT) FROM=$&from_34 TO=$&t_code4
meas tran hi_70 MAX v(OUT) FROM=$&from_70 TO=$&t_code0
meas tran lo_70 MIN v(OUT) FROM=$&from_70 TO=$&t_code0
let glitch_34_mv = (hi_34 - lo_34)*1e3
let glitch_70_mv = (hi_70 - lo_70)*1e3
print glitch_34_mv glitch_70_mv
.endc
.end
