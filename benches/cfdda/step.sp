* CFDDA step and ramp: follower set-up (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to
* VREF = 0.9 V), code 4. Hand-written.
* A step of IN1 from 0.8 V to 1.0 V and back, each level held 60 us in the full form and 20 us
* in the short form that sign-off runs: slew_rise_vus and slew_fall_vus (OUT from 10 % to 90 %
* of the step), settle_rise_us and settle_fall_us (to within 1 %, 2 mV). The hand value of
* the large-step rising slew is (I(MP13) + I_extra)/Cz, with I(MP13) = I0 and the branch's
* largest extra current I0/4 (once its I0/4 reference), I0/4 read from that reference
* at rest and Cz from a kit MIM of Cz's size beside the block: slew_ratio is the measured rising
* slew over it, fall_over_rise the falling slew over the rising one.
* Ramps of IN1 over 400 mV (0.7 V to 1.1 V) at 0.4, 1, 2 and 3 times the branch's threshold
* rate I(MP12)/(2 k Cz) = I0/(2 Cz), over the second half of each ramp (from 50 % to 95 % of
* it): ripple_mv is the peak-to-peak of OUT - IN1 about its own least-squares line there (a lag
* that grows steadily, as when the ramp outruns the slew, is not ripple), lag_change_mv the
* plain peak-to-peak of OUT - IN1, and iextra_ua the branch's largest current into Z.
.param vref=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vrate RATE 0 0
Vfall FALL 0 0
* the step's hold at each level, and the largest time step of the transients
.param hold = {full_form ? 60u : 20u}
.csparam t_fall = {5u + hold}
.csparam t_rise_end = {4u + hold}
.csparam t_end = {5u + 2*hold}
.csparam tmax = {full_form ? 20n : 50n}
* the ramps at 0.4 and 1 times the threshold, where the branch idles
.csparam tmax_idle = {full_form ? 20n : 100n}
.csparam full_form = {full_form}
B1 IN1 0 V = {vref} - v(SPAN)/2 + min(max(time - 5u, 0)*v(RATE), v(SPAN)) - min(max(time - 5u - hold, 0)*v(FALL), v(SPAN))
Vspan SPAN 0 0.2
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
* a MIM of Cz's size, to read Cz at this corner
Vct CT 0 dc 0 ac 1
XCT CT 0 sky130_fd_pr__cap_mim_m3_1 w=87 l=87
.save all @m.xdut.xfe.xmpz.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
* plots: ac1, tran1 the step, then one a ramp; the branch's reference is read at the AC
* run's operating point
ac lin 1 1meg 1meg
let i0q = abs(@m.xdut.xfe.xm9r4.msky130_fd_pr__pfet_g5v0d10v5[id])
let cz = mag(i(Vct))/(2*pi*1e6)
let cz_pf = cz*1e12
print cz_pf
let i0_ua = 4*ac1.i0q*1e6
print i0_ua
let hand_vus = 5*ac1.i0q/cz/1e6
print hand_vus
let thr = 4*ac1.i0q/(2*cz)
let thr_vus = thr/1e6
print thr_vus
* the step
alter Vrate dc = 2e7
alter Vfall dc = 2e7
tran $&tmax $&t_end
let e = abs(v(OUT) - v(OUT)[0] - 0.2)
meas tran t10r WHEN v(OUT)=0.82 RISE=1
meas tran t90r WHEN v(OUT)=0.98 RISE=1
meas tran t90f WHEN v(OUT)=0.98 FALL=1 FROM=$&t_fall
meas tran t10f WHEN v(OUT)=0.82 FALL=1 FROM=$&t_fall
let slew_rise_vus = 0.16/(t90r - t10r)/1e6
let slew_fall_vus = 0.16/(t10f - t90f)/1e6
print slew_rise_vus slew_fall_vus
let slew_ratio = slew_rise_vus/ac1.hand_vus
let fall_over_rise = slew_fall_vus/slew_rise_vus
print slew_ratio fall_over_rise
let er = abs(v(OUT) - 1.0)
let ef = abs(v(OUT) - 0.8)
meas tran tsr WHEN er=2m CROSS=LAST FROM=5u TO=$&t_rise_end
meas tran tsf WHEN ef=2m CROSS=LAST FROM=$&t_fall TO=$&t_end
let settle_rise_us = (tsr - 5u)*1e6
let settle_fall_us = (tsf - t_fall)*1e6
print settle_rise_us settle_fall_us
alter Vfall dc = 0
* the ramps span 400 mV, 0.7 V to 1.1 V
alter Vspan dc = 0.4
* the ramps: one a factor of the threshold rate
foreach f 0.4 1 2 3
  let r = $f*ac1.thr
  alter Vrate dc = $&r
  * the full form runs 10 us past the ramp's end, the short form 1 us past the window
  let tstop = full_form ? 15u + 0.4/r : 6u + 0.95*0.4/r
  let ramp_tmax = $f lt 1.5 ? tmax_idle : tmax
  tran $&ramp_tmax $&tstop
  let ta = 5u + 0.5*0.4/($f*ac1.thr)
  let tb = 5u + 0.95*0.4/($f*ac1.thr)
  let e = v(OUT) - v(IN1)
  meas tran emax MAX e FROM=$&ta TO=$&tb
  meas tran emin MIN e FROM=$&ta TO=$&tb
  let lag_change_mv = (emax - emin)*1e3
  print lag_change_mv
  * the ripple about the least-squares line a + b (time - ta) over the window
  let tt = time - ta
  let te = tt*e
  meas tran ie INTEG e FROM=$&ta TO=$&tb
  meas tran ite INTEG te FROM=$&ta TO=$&tb
  let w = tb - ta
  let det = w*w*w*w/3 - w*w*w*w/4
  let fa = (ie*w*w*w/3 - ite*w*w/2)/det
  let fb = (w*ite - w*w/2*ie)/det
  let res = e - fa - fb*tt
  meas tran rmax MAX res FROM=$&ta TO=$&tb
  meas tran rmin MIN res FROM=$&ta TO=$&tb
  let ripple_mv = (rmax - rmin)*1e3
  print ripple_mv
  let iz = abs(@m.xdut.xfe.xmpz.msky130_fd_pr__pfet_g5v0d10v5[id])
  meas tran izmax MAX iz FROM=$&ta TO=$&tb
  let iextra_ua = izmax*1e6
  print iextra_ua
end
.endc
.end
