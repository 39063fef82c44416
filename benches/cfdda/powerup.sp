* CFDDA power-up on a slow supply ramp, with PD and TRIM from the controller
* (design/cfdda/cfdda_ctrl.v) in ngspice's d_cosim, clocked at 32 kHz, and OK back into it.
* Hand-written. Gain 8 (Rf = 20 kOhm from OUT to X, Rg = Rf/7 from X to VREF = 0.9 V),
* IN1 at 1.1 V, load 10 pF || 100 kOhm to VREF, code 4. VDD rises from 0 V over 10 ms from
* 100 us on, and en rises 3 ms into the ramp. The first 50 mV take 15 us, the 1 ms ramp's slope:
* at 85 C ngspice needed about 26 iterations a step for the block's first 40 mV of a 10 ms ramp,
* 100 s of a run, and nothing in the block works below 50 mV. The largest time step is 5 us: at
* 10 us the stand-in test read the ready margin 3.7 us off its hand value, past its 2 us.
*   ready_margin_us  time from OUT settled within 1 % of 2.5 V to ready rising; a run in which
*                    ready does not rise, or whose OUT ends more than 1 % off, reads -10000
*   ok_trip_v        VDD where OK rises for the last time; 99 if it never rises
.param vref=0.9
.param g8=2857.142857

* The short form starts at 50 mV, where the full form's ramp is at 115 us: at ff_85_3v6 the
* full form's first 10 mV took about 2,400 time steps and most of the run's Newton iterations.
.param vstart = {full_form ? 0 : 0.05}
Vdd VDD 0 pwl(0 {vstart} 100u {vstart} 115u 0.05 10100u {vdd} 10500u {vdd})
Vin1 IN1 0 1.1
Vin2 IN2 0 {vref}
Vin3 IN3 0 {vref}
Vref REF 0 {vref}
Rg X REF {g8}

Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 OK cfdda
Rf OUT X 20k
CL OUT 0 10p
RL OUT REF 100k

* the controller's enable and trim request (code 4)
Ven EN_A 0 pwl(0 0 3100u 0 3100.01u 1)
Vreq2 REQ2_A 0 1
Vreq1 REQ1_A 0 0
Vreq0 REQ0_A 0 0
.include $ROOT/benches/cfdda/controller.inc

.control
tran 10u 10520u 0 5u

let rdy = v(READY_D)
let oklv = v(OK)/max(v(VDD), 0.1)
let target = 0.9 + 8*0.2
let band = 0.01*target
* past 10500 us the error reads half the band, so an OUT that never settles crosses there
let inw = time le 10500u
let e = abs(v(OUT) - target)*inw + 0.5*band*(1 - inw)
meas tran set_e WHEN e=band CROSS=LAST
meas tran end_e FIND e AT=10490u
meas tran rmax MAX rdy
let ready_margin_us = -10000
if rmax gt 0.5
  meas tran ready_e WHEN rdy=0.5 RISE=LAST
  let ready_margin_us = (ready_e - set_e)*1e6
end
if end_e gt band
  let ready_margin_us = -10000
end
meas tran okmax MAX oklv
let ok_trip_v = 99
if okmax gt 0.5
  meas tran ok_rise FIND v(VDD) WHEN oklv=0.5 RISE=LAST
  let ok_trip_v = ok_rise
end
print ready_margin_us ok_trip_v
.endc
.end
