* Stand-in for cfdda_bias and cfdda_buf with a known loop gain, for the buffer bench's test:
* OUT = A(s) * (IN - FB), A(s) = A0 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), with A0 doubled when
* T2 is at VDD. The poles are R-C nodes driven by ideal sources; OUT is an ideal source, so the
* bench's load does not change the loop. Parameters: a0, p1, p2, p3 (Hz).
.param a0=1000 p1=1k p2=2meg p3=10meg
.subckt cfdda_bias VDD VSS NB PB PD OFF
RNB NB VSS 1meg
RPB PB VSS 1meg
ROFF OFF VSS 1meg
.ends cfdda_bias
.subckt cfdda_buf VDD VSS IN FB OUT NB PB T2 T1 T0 OFF
B1 VSS N1 I = {a0*1e-3}*(1 + v(T2, VSS)/v(VDD, VSS))*(v(IN) - v(FB))
R1 N1 VSS 1k
C1 N1 VSS {1/(6.283185307*p1*1e3)}
E2 N2A VSS N1 VSS 1
R2 N2A N2 1k
C2 N2 VSS {1/(6.283185307*p2*1e3)}
E3 N3A VSS N2 VSS 1
R3 N3A N3 1k
C3 N3 VSS {1/(6.283185307*p3*1e3)}
E4 OUT VSS N3 VSS 1
.ends cfdda_buf
