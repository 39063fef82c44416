* Behavioural stand-in of cfdda for the ok_mismatch bench. Hand-written. OK is VDD while VDD is
* above vtrip (vtrip_up from tswitch on) and 0 V below it, or, with oklevel of 0 or more, that
* fraction of VDD throughout. The block draws VDD/rleak; OUT follows IN1.
.subckt cfdda VDD VSS IN1 IN2 IN3 X OUT PD T2 T1 T0 OK
Rq VDD VSS {rleak}
Eout OUT VSS IN1 VSS 1
BOK OK VSS V = {oklevel} >= 0 ? {oklevel}*v(VDD) : (v(VDD) > (time < {tswitch} ? {vtrip} : {vtrip_up}) ? v(VDD) : 0)
.ends cfdda
