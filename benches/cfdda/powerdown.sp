* CFDDA power-down and wake-up, with PD and TRIM from the controller (design/cfdda/cfdda_ctrl.v)
* in ngspice's d_cosim, clocked at 32 kHz, and OK back into it. Hand-written.
* Load 10 pF || 100 kOhm to VREF = 0.9 V, Rf = 20 kOhm from OUT to X, code 4. One transient:
*   ipd_na      supply current with PD asserted, VDD settled
*   wake runs   VDD settled, PD released by en: follower with IN1 at 0.7 V (a), follower with
*               IN1 at 1.1 V (b), gain 8 (Rg = Rf/7 to VREF) with IN1 at 1.1 V from Z at VSS (c).
*               wake_us is the time from PD falling to OUT within 1 % of its expected value (IN1,
*               or VREF + 8 (IN1 - VREF)) for good; an end value more than 1 % off, or no PD
*               edge, reads 10000. peak_mv is OUT's largest excursion past the expected value.
*   ramp run d  gain 8 with IN1 at 1.1 V, VDD from 0 V over 1 ms, en raised 300 us into the ramp
*               (benches/cfdda/powerup.sp has the 10 ms ramp).
* ready_margin_us, in every run, is the time from OUT settled to ready rising; a run in which
* ready does not rise, or whose OUT ends more than 1 % off, reads -10000.
.param vref=0.9
.param g8=2857.142857

* supply: settled for the wake runs, then a ramp from 0 V
Vdd VDD 0 pwl(0 {vdd} 1480u {vdd} 1490u 0 1580u 0 2580u {vdd} 2950u {vdd})

* inputs: IN1 at 0.7 V in run a, 1.1 V from 470 us on
Vin1 IN1 0 pwl(0 0.7 470u 0.7 471u 1.1)
Vin2 IN2 0 {vref}
Vin3 IN3 0 {vref}
Vref REF 0 {vref}
* gain 8 from 980 us on (run c and the ramp)
Vg8 G8 0 pwl(0 0 980u 0 981u 1)
Sg8 X XG G8 0 swg
Rg XG REF {g8}
.model swg sw(vt=0.5 vh=0.1 ron=1m roff=1e13)

Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 OK cfdda
Rf OUT X 20k
CL OUT 0 10p
RL OUT REF 100k

* the controller's enable and trim request (code 4)
Ven EN_A 0 pwl(0 0 20u 0 20.01u 1 450u 1 450.01u 0 560u 0 560.01u 1 960u 1 960.01u 0
+ 1080u 0 1080.01u 1 1480u 1 1480.01u 0 1880u 0 1880.01u 1)
Vreq2 REQ2_A 0 1
Vreq1 REQ1_A 0 0
Vreq0 REQ0_A 0 0
.include $ROOT/benches/cfdda/controller.inc

* 1 for the full form, which runs every wake run whatever the first one gives
.csparam full_form = {full_form}

.control
* In the short form a block that does not wake in the first run reads 10000 and -10000 without
* the rest of the transient, which under the fault reference_stuck was four fifths of each run.
stop when time > 450u
tran 2u 2950u

* supply current in power-down, VDD settled
meas tran ipd AVG i(Vdd) FROM=10u TO=19u
let ipd_na = -ipd*1e9
print ipd_na

* OUT more than 1 % off 0.7 V at the end of run a, which the run's own end check fails too
meas tran out_a FIND v(OUT) AT=449u
let dead = abs(out_a - 0.7) gt 0.007
if dead and not full_form
  let wake_a_us = 10000
  let margin_a_us = -10000
  let wake_us = 10000
  let ready_margin_us = -10000
  print wake_a_us margin_a_us wake_us ready_margin_us
  quit
end
delete all
resume

* ready as a 0/1 level
let rdy = v(READY_D)
let pdl = v(PD)/max(v(VDD), 0.1)
let oklv = v(OK)/max(v(VDD), 0.1)

* wake run a: 20 us to 450 us, expected 0.7 V
let target = 0.7
let lo = 20u
let hi = 450u
let inw = (time ge lo) and (time le hi)
let band = 0.01*target
let e = abs(v(OUT) - target)*inw + 0.5*band*(1 - inw)*(time gt hi) + 2*band*(time lt lo)
meas tran set_a WHEN e=band CROSS=LAST
meas tran end_a FIND e AT=449u
meas tran peak_a MIN v(OUT) FROM=20u TO=450u
let peak_a_mv = (target - peak_a)*1e3
let pw = (1 - pdl)*inw
meas tran pdlow_a MAX pw
let wake_a_us = 10000
if pdlow_a gt 0.5
  meas tran pd_a WHEN pdl=0.5 FALL=1 TD=20u
  let wake_a_us = (set_a - pd_a)*1e6
end
if end_a gt band
  let wake_a_us = 10000
end
let rw = rdy*inw
meas tran rmax_a MAX rw
let margin_a_us = -10000
if rmax_a gt 0.5
  meas tran ready_a WHEN rw=0.5 RISE=LAST
  let margin_a_us = (ready_a - set_a)*1e6
end
if end_a gt band
  let margin_a_us = -10000
end
print wake_a_us margin_a_us peak_a_mv

* wake run b: 540 us to 960 us, expected 1.1 V
let target = 1.1
let lo = 540u
let hi = 960u
let inw = (time ge lo) and (time le hi)
let band = 0.01*target
let e = abs(v(OUT) - target)*inw + 0.5*band*(1 - inw)*(time gt hi) + 2*band*(time lt lo)
meas tran set_b WHEN e=band CROSS=LAST
meas tran end_b FIND e AT=959u
meas tran peak_b MAX v(OUT) FROM=540u TO=960u
let peak_b_mv = (peak_b - target)*1e3
let pw = (1 - pdl)*inw
meas tran pdlow_b MAX pw
let wake_b_us = 10000
if pdlow_b gt 0.5
  meas tran pd_b WHEN pdl=0.5 FALL=1 TD=540u
  let wake_b_us = (set_b - pd_b)*1e6
end
if end_b gt band
  let wake_b_us = 10000
end
let rw = rdy*inw
meas tran rmax_b MAX rw
let margin_b_us = -10000
if rmax_b gt 0.5
  meas tran ready_b WHEN rw=0.5 RISE=LAST
  let margin_b_us = (ready_b - set_b)*1e6
end
if end_b gt band
  let margin_b_us = -10000
end
print wake_b_us margin_b_us peak_b_mv

* wake run c: 1060 us to 1480 us, gain 8, expected 2.5 V
let target = 0.9 + 8*0.2
let lo = 1060u
let hi = 1480u
let inw = (time ge lo) and (time le hi)
let band = 0.01*target
let e = abs(v(OUT) - target)*inw + 0.5*band*(1 - inw)*(time gt hi) + 2*band*(time lt lo)
meas tran set_c WHEN e=band CROSS=LAST
meas tran end_c FIND e AT=1479u
meas tran peak_c MAX v(OUT) FROM=1060u TO=1480u
let peak_c_mv = (peak_c - target)*1e3
let pw = (1 - pdl)*inw
meas tran pdlow_c MAX pw
let wake_c_us = 10000
if pdlow_c gt 0.5
  meas tran pd_c WHEN pdl=0.5 FALL=1 TD=1060u
  let wake_c_us = (set_c - pd_c)*1e6
end
if end_c gt band
  let wake_c_us = 10000
end
let rw = rdy*inw
meas tran rmax_c MAX rw
let margin_c_us = -10000
if rmax_c gt 0.5
  meas tran ready_c WHEN rw=0.5 RISE=LAST
  let margin_c_us = (ready_c - set_c)*1e6
end
if end_c gt band
  let margin_c_us = -10000
end
print wake_c_us margin_c_us peak_c_mv

* ramp run d: VDD from 0 V over 1 ms from 1580 us, en at 1880 us
let lo = 1580u
let hi = 2930u
let inw = (time ge lo) and (time le hi)
let e = abs(v(OUT) - target)*inw + 0.5*band*(1 - inw)*(time gt hi) + 2*band*(time lt lo)
meas tran set_d WHEN e=band CROSS=LAST
meas tran end_d FIND e AT=2929u
let rw = rdy*inw
meas tran rmax_d MAX rw
let margin_d_us = -10000
if rmax_d gt 0.5
  meas tran ready_d WHEN rw=0.5 RISE=LAST
  let margin_d_us = (ready_d - set_d)*1e6
end
if end_d gt band
  let margin_d_us = -10000
end
print margin_d_us

let wake_us = max(max(wake_a_us, wake_b_us), wake_c_us)
let ready_margin_us = min(min(margin_a_us, margin_b_us), min(margin_c_us, margin_d_us))
let peak_mv = max(max(peak_a_mv, peak_b_mv), peak_c_mv)
print wake_us ready_margin_us peak_mv
.endc
.end
