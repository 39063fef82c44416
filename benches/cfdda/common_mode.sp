* CFDDA common mode (design review R10, R18): follower set-up (Rf = 20 kOhm from OUT to X,
* 10 pF || 100 kOhm to VREF = 0.9 V, code 4) with IN1, IN2 and IN3 together at 0.7, 0.9 and
* 1.1 V. Hand-written. Prints each tail's current at each level (ita_ua, itb_ua) and
* tail_loss_pct, the larger loss of the two tails at 1.1 V against its current at VREF.
* The block is built from its four parts, as cfdda is, so that each tail's well and sources
* (STA, STB) take their current through a meter of the bench's own.
.param vref=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vcm CM 0 {vref}
Vref REF 0 {vref}
Vt2 T2 0 {vdd}
Vt1 T1 0 0
Vt0 T0 0 0
Xbias VDD 0 NB PB PD OFF cfdda_bias
Xfe VDD 0 CM CM CM X X Z NB PB PD PT CPT STA STB cfdda_fe
Xbuf VDD 0 Z OUT OUT NB PB T2 T1 T0 OFF cfdda_buf
Xok VDD 0 PT CPT PB OFF OK cfdda_ok
Vta VDD STA 0
Vtb VDD STB 0
Rf OUT X 20k
CL OUT 0 10p
RL OUT REF 100k

.control
* plots: op1 at VREF, op2 at 0.7 V, op3 at 1.1 V
op
let ita_ua = abs(i(Vta))*1e6
let itb_ua = abs(i(Vtb))*1e6
print ita_ua itb_ua
alter Vcm dc = 0.7
op
let ita_ua = abs(i(Vta))*1e6
let itb_ua = abs(i(Vtb))*1e6
print ita_ua itb_ua
alter Vcm dc = 1.1
op
let ita_ua = abs(i(Vta))*1e6
let itb_ua = abs(i(Vtb))*1e6
print ita_ua itb_ua
let loss_a = 100*(op1.ita_ua - ita_ua)/op1.ita_ua
let loss_b = 100*(op1.itb_ua - itb_ua)/op1.itb_ua
let tail_loss_pct = max(loss_a, loss_b)
print tail_loss_pct
.endc
.end
