* Behavioural stand-in for cfdda, for the power-down, power-up and trim-step benches' tests
.param gm=1u gm_low=1u cm=4p vos=0 vtrip=2.9 rleak=33meg

.subckt cfdda VDD VSS IN1 IN2 IN3 X OUT PD T2 T1 T0 OK
* running while PD is below half of VDD; off with no supply
BRUN RUN VSS V = 0.5*(1 + tanh((v(VDD,VSS)/2 - v(PD,VSS) - 0.05)/0.01))

* integrator, with its own gm below IN1 = 0.8 V
BGM GM VSS V = gm_low + (gm - gm_low)*0.5*(1 + tanh((v(IN1,VSS) - 0.8)/0.01))
BINT VSS M I = v(RUN)*v(GM)*(v(IN1,VSS) + vos - v(X,VSS))
CM M VSS {cm}

* M is discharged while PD is high and clamped to 0 V and to VDD - 0.3 V. The clamps are
* conductances rather than a limit on OUT, so that M does not wind up while OUT is held.
BHOLD M VSS I = (1 - v(RUN))*1m*v(M,VSS)
BTOP M VSS I = 1*max(v(M,VSS) - max(v(VDD,VSS) - 0.3, 0), 0) + 1*min(v(M,VSS), 0)

BOUT OUT VSS V = max(min(v(M,VSS), v(VDD,VSS) - 0.3), 0)
BOK OK VSS V = v(VDD,VSS)*v(RUN)*0.5*(1 + tanh((v(VDD,VSS) - vtrip)/0.001))
RLEAK VDD VSS {rleak}

* high-impedance inputs
RX X VSS 1e12
RIN2 IN2 VSS 1e12
RIN3 IN3 VSS 1e12
RT2 T2 VSS 1e12
RT1 T1 VSS 1e12
RT0 T0 VSS 1e12
.ends cfdda
