The CFDDA
=========

This guide explains the 3.3 V current-feedback differential difference amplifier to a
colleague who joins the design. It grows with the design: each section says what is built,
and each figure names the run that made it. The plan it follows is the architecture plan,
section The CFDDA; the design review table is doc/design_review.rst.

Status
------

Built so far, in design/cfdda/cfdda.spice (typed by hand but for the resistor chains that
design/cfdda/chains.py writes, kit devices only): the whole block
``cfdda`` as the three subcircuits it is made of, the bias reference ``cfdda_bias`` (with the
bias-good detector), the front end ``cfdda_fe`` (transconductor, X stage with its
slew-enhancement branch, and the Z node), the rail-to-rail class-AB buffer ``cfdda_buf`` and
the OK detector ``cfdda_ok``, and beside it the controller design/cfdda/cfdda_ctrl.v in
Verilog. Fourteen benches in benches/cfdda/ run it on the schematic at all 17 corners: follower,
gain, difference, step, common mode, the buffer alone, swing, supply rejection, trim codes,
power-down, power-up, trim steps and supply ramps, and the offset bench under mismatch (the
difference bench too, for gain_error_mismatch); the bench ok_mismatch reads OK under mismatch
at nine corners; the power-down, power-up and trim-step benches
run the controller inside ngspice (section Power-down, OK and the controller). The tempco
bench reruns eight of them with the kit's xhigh_po temperature coefficient written back in
(section Resistor temperature coefficients). Sign-off runs
the benches in short forms, with shorter holds and coarser time steps where the figures do not
move (section Sign-off time). The sizing script
design/cfdda/sizing.py checks its hand sizes against ngspice. Every row that those benches
measure is met on the schematic except the stretch row trim_tracking (section Trim codes) and
the project's row ok_under_mismatch, which is missed (section Power-down, OK and the
controller).
The front end's quad and tail units were resized for headroom at 3.0 V, which brought the
working minimum under 2.85 V at every corner and OK's trip into its window on nominal devices
(section Input headroom; under mismatch it does not fit at every corner), and
falling_edge_faster is met since the flatter bias reference (sections Bias reference and
Slew). None of the parts is laid out, so the cells are listed with
``layout = ""`` in signoff/cfdda.toml, signoff notes them as not laid out, and each row is
judged on the schematic as its item ROW/schematic while the row itself stays pending for the
extracted netlist. The hand-over views (symbol, LEF, Verilog-A model, datasheet) and the
corner-crossing study are not started, and stand on signoff/pending under the project's own
keys (views:cfdda_NAME, studies:cfdda_crossings).

The bias reference changed at commit 1415a70 (a CTAT branch; section Bias reference), and the
slew branch went back to a gain of one with it (section Slew). A figure below that names a run of
2026-12-25 without a commit was made before that change, on the reference of the multiplier
alone, unless its section says otherwise; every row's figure after it is in section Findings of
the flatter reference, from the CI run of commit 1415a70. Its resistors moved from xhigh_po to
res_high_po on 2026-12-26 (section Resistor temperature coefficients, which gives every row's
figure after that change); a figure of an earlier run comes from the xhigh_po reference.

Models
------

Every figure here comes from ngspice with the models that ``signoff`` supplies
(libs.tech/combined in the kit, with the corner's process, resistor and capacitor files). The
older libs.tech/ngspice library gives noticeably different figures for the same netlist (the
buffer with its bias, RB at 4 x 15 um, drew 11.65 uA at tt, 27 C against 10.74 uA with the combined models), so
figures from it are not compared with these.

signoff/cfdda.toml sets ngspice's option noopiter for every run, so that each operating point
goes straight to gmin stepping. In the runs looked at (the difference and offset decks at
tt_27_3v3, and the two failing samples below) every operating point ended in gmin stepping
anyway: the plain Newton iteration from zero did not converge within ngspice's default limit,
and no point of a DC sweep converged from the one before, with itl2 at its default or at 200
or 1000. Its first step sometimes overflowed the voltage
coefficient of the xhigh_po model in the bias reference's RB (an ngspice error, "out of range
for ^", which voids the run, although ngspice went on to the right answer): in 2 of 500
mismatch samples of the offset bench at ss_m40_3v0 (``signoff sim signoff/cfdda.toml offset
--schematic --samples 500 --corner ss_m40_3v0`` before the option). With the option the
worst figure of each of the twelve rows that the spec group measured before it is unchanged
to the five digits that signoff prints (``signoff run signoff/cfdda.toml --only spec`` on a
copy of the tree, 2026-12-25, against the CI run of commit 149e80f); only the worst figures
were compared, not every corner's. The difference bench's run fell from 11.9 s to 8.1 s.

The difference bench reads its sweep from one transient instead of two DC sweeps. Under
``set ngbehavior=hsa``, which signoff sets, ngspice solves every point of a DC sweep from zero
by gmin stepping instead of from the point before, about 0.5 s a point here: the two sweeps of
nine points took 9.0 s of the 10.3 s that one run took at tt_27_3v3 (user time, one thread).
The input now walks a staircase through the same levels, each held 60 us (20 us in the short
form that sign-off runs, section Sign-off time) and read at its end;
drive 1 climbs from -200 mV to +200 mV and drive 2 comes down from +200 mV, so no step is larger
than 50 mV. A run takes about 3 s. At tt_27_3v3 the levels lie within 3 uV of the DC sweep's.
Over all 137 runs of ``signoff sim signoff/cfdda.toml difference --schematic`` (17 corners and
40 samples at each of three corners, 2026-12-25), gain_error_pct moved by at most 0.0044 %
against the CI run of commit 8459a36: the worst corner stays 0.609 % at ss_m40_3v0_rclow, and
gain_error_mismatch reads 1.835 % at ss_m40_3v0 against 1.834 %. A first order, with drive 2
climbing from -200 mV straight after drive 1's +200 mV, left the first level 250 uV short of
its DC value after 60 us at the cold 3.6 V corners (0.260 % against 0.187 % at ss_m40_3v6).

Under the fault rf_shorted (Rf = 0) the loop has no stable operating point, and its DC
solutions were not unique: the same point gave 0.33 %, 486 %, 562 % and 1757 % with other
iteration and stepping settings, and in the CI run of commit 1415a70 one point at ff_85_3v6
converged to nothing at all, so the bench then needed 200 iterations a point (``.options
itl2=200``) and still read 2.48 % at ss_m40_3v0, under the 3 % limit. The staircase shows the
oscillation at every corner (98.0 % to 1288 %), but its 1.13 ms of oscillating transient took
30 to 1331 s a run (the sign-off of the working tree on eight cores, 2026-12-25). The bench
therefore first simulates the first level alone, 30 us: where OUT moves by more than 1 mV
peak to peak over its last 10 us the loop rings or oscillates, has no gain to measure, and
gain_error_pct reads 1000 without the staircase. Without the fault OUT moves there by less
than 1 uV (6.5e-8 mV at tt_27_3v3); under it by 159 mV to 571 mV, and the fault fails
spec:gain_error at all 17 corners in 49 s of CPU time in all (``signoff sim`` on a patched
copy, 2026-12-25).

Bias reference
--------------

The reference is a beta multiplier in weak inversion with a CTAT current added (design review
R36). MNB1 is one n-unit (W = 4 um, L = 4 um), diode-connected, and MNB2 is eight such units in
parallel, degenerated by RB, four res_high_po segments of W = 0.69 um and L = 122 um (232 kOhm
at tt, 27 C in the sizing script). A 1:1 mirror of p-units, MPB1 (the diode, on PB) and MPB2,
closes the loop. Alone, the multiplier gives a PTAT current, Ip = n UT ln(K I1/Ip)/(n_b RB).
The CTAT branch puts the gate-source voltage of MCT1 (an nfet of W = 40 um, L = 1 um in weak
inversion, fed with about I0/2 by two p-units in series on PB) across RC, 101 segments of RB's
size (5.86 MOhm at tt): MCT1 senses VC and drives GC, and the follower MCT2 (W = 4 um,
L = 1 um) holds VC at MCT1's own VGS and sinks VC/RC from PB. MPB1 therefore carries
Ip + VC/RC, and its mirror gives that sum to MNB1. VC falls as the die warms (0.743 V at -40 C,
0.619 V at 27 C and 0.511 V at 85 C at tt), so the added current is largest at the cold end; it
also raises MNB1's current against MNB2's, which raises Ip through the logarithm, again most at
the cold end. NB and PB feed every unit source of the block, so an n-unit or a p-unit carries
I0, the sum. The first version of the branch used xhigh_po for RB and RC (one and seventeen
segments of 82 um); ngspice holds that model flat over temperature, and the silicon's would
not, so both resistors are now res_high_po (section Resistor temperature coefficients below).
design/cfdda/chains.py writes RB and RC into the netlist as chains of segments from
design/cfdda/sizes.toml.

The branch's own loop (VC, MCT1, GC, MCT2, VC) has GC as its high-impedance node, and MCTC, an
nfet of W = L = 10 um used as a capacitor (about 0.28 pF), compensates it. Without MCTC the loop
had 13 to 24 degrees of margin at 7 to 24 MHz (a Tian probe at MCT2's gate, first version of
the branch, development bench); with it, 64.7 degrees or more at 0.93 to 2.06 MHz (table below).

Start-up, power-down and OFF are as before: SU is high while NB is off, and MST then pulls PB
down; once NB runs, MSUN holds SU low against a pull-up chain of five pfets of W = 0.42 um,
L = 20 um with their gates on NB. PD ties NB to VSS and PB to VDD, presets SU high, opens MST's
path and now also holds GC at VSS (MPDG), so that MCT2 cannot pull PB down while the reference is
off. A first start-up with its pull-up gated by PB drew almost nothing, but ngspice's ``.op``
found the off state at ff, 85 C, 3.6 V (libs.tech/ngspice models), so a bench could start from a
dead reference; the chain on NB removed that state at every corner tried.

I0 at the 17 corners, the old reference (the multiplier alone, RB of four segments of 14.3 um)
from ``make sizing`` at commit 353b00a and the new one from the same script at commit 1415a70
(ngspice's n-unit copy with its drain at VDD, and the script's hand solution), with the
development bench ``make bias-study`` at commit 1415a70 for the new reference alone (start-up
from PD falling to I0 within 1 % of its operating point, the whole bench's current with PD
high, and the CTAT loop's margin), all of 2026-12-25:

.. list-table::
   :header-rows: 1

   * - corner
     - old I0 (uA)
     - new I0 (uA)
     - new, hand (uA)
     - new over old
     - start-up (us)
     - PD (nA)
     - CTAT loop (degrees)
   * - tt_27_3v3
     - 0.502
     - 0.548
     - 0.541
     - 1.09
     - 1.25
     - 0.07
     - 66.8
   * - tt_m40_3v0
     - 0.380
     - 0.498
     - 0.499
     - 1.31
     - 1.71
     - 0.06
     - 67.9
   * - tt_m40_3v6
     - 0.395
     - 0.513
     - 0.508
     - 1.30
     - 1.44
     - 0.07
     - 67.7
   * - tt_85_3v0
     - 0.595
     - 0.576
     - 0.572
     - 0.97
     - 1.10
     - 0.24
     - 66.0
   * - tt_85_3v6
     - 0.613
     - 0.592
     - 0.584
     - 0.97
     - 0.92
     - 0.28
     - 65.8
   * - ss_m40_3v0
     - 0.380
     - 0.508
     - 0.508
     - 1.34
     - 1.82
     - 0.06
     - 68.2
   * - ss_m40_3v6
     - 0.394
     - 0.523
     - 0.518
     - 1.33
     - 1.57
     - 0.07
     - 68.0
   * - ss_85_3v0
     - 0.595
     - 0.587
     - 0.584
     - 0.99
     - 1.21
     - 0.14
     - 66.4
   * - ss_85_3v6
     - 0.613
     - 0.603
     - 0.596
     - 0.98
     - 1.03
     - 0.16
     - 66.2
   * - ff_m40_3v0
     - 0.381
     - 0.489
     - 0.489
     - 1.28
     - 1.59
     - 0.06
     - 67.6
   * - ff_m40_3v6
     - 0.396
     - 0.504
     - 0.498
     - 1.27
     - 1.32
     - 0.07
     - 67.4
   * - ff_85_3v0
     - 0.596
     - 0.566
     - 0.559
     - 0.95
     - 1.00
     - 0.50
     - 65.6
   * - ff_85_3v6
     - 0.613
     - 0.581
     - 0.571
     - 0.95
     - 0.81
     - 0.59
     - 65.4
   * - ss_m40_3v0_rclow
     - 0.453
     - 0.605
     - 0.602
     - 1.34
     - 1.57
     - 0.06
     - 68.8
   * - ss_m40_3v0_rchigh
     - 0.327
     - 0.437
     - 0.439
     - 1.34
     - 2.06
     - 0.06
     - 67.7
   * - ff_85_3v6_rclow
     - 0.737
     - 0.696
     - 0.697
     - 0.94
     - 0.70
     - 0.59
     - 66.1
   * - ff_85_3v6_rchigh
     - 0.526
     - 0.498
     - 0.482
     - 0.95
     - 0.91
     - 0.59
     - 64.7

At -40 C I0 rises by 1.27 to 1.34 times at every process and resistor corner, and at 85 C it
falls to 0.944 to 0.987 times; at tt it moves from 0.380 to 0.595 uA between -40 C and 85 C at
3.0 V before (1.57 times) and from 0.498 to 0.576 uA now (1.16 times). The process now moves I0
a little, through VC: ss gives the most and ff the least (0.508 against 0.489 uA at -40 C,
3.0 V), which helps both ends, because the loop margins are thinnest at the slow corners and the
supply current is highest at the fast ones. The resistor corners scale both parts alike, so the
whole range is 0.437 uA (ss_m40_3v0_rchigh) to 0.696 uA (ff_85_3v6_rclow), 1.59 times, against
0.327 to 0.737 uA, 2.25 times, before. The hand solution is within 3.3 % of ngspice at every
corner (worst ff_85_3v6_rchigh), and its temperature slope, I0 at 85 C over I0 at -40 C for the
six pairs of corners that differ only in temperature, reads 1.145 to 1.151 against ngspice's
1.153 to 1.157 (the script judges it within 5 %).

The same bench ramped VDD from 0 V over 1 ms and over 10 ms with PD low: I0 was within 1 % of
its operating point 57 to 93 us before VDD reached its top on the 1 ms ramp and 519 to 871 us
before it on the 10 ms ramp, and OFF was low at the end of each run, at all 17 corners. With PD
high the whole bench drew 0.06 to 0.59 nA, with OFF high.

How the point was chosen. On the development bench of the reference alone (``.op`` at 17
corners, one n-unit and one p-unit as loads), RB and RC were stepped in segments, and each
candidate that met the issue's bounds on I0 (at least a fifth more at -40 C, no more at 85 C, at
every process and resistor corner) was run through the spec group (``signoff run
signoff/cfdda.toml --only spec`` on a copy of the tree, 2026-12-25):

- RB of seven segments of 20 um and RC of thirty-six, I0 1.43 to 1.54 times at -40 C and 0.85 to
  0.93 times at 85 C, nearly flat over temperature: the gain-8 margin rose to 62.0 degrees at
  ss_m40_3v0_rchigh but fell to 49.7 degrees at ff_85_3v6_rchigh (55.1 before), the X loop fell
  to 48.2 degrees at ss_m40_3v0_rclow (54.9 before), and tail_loss read 1.46 % at ss_m40_3v0,
  past its 1 %. More current at the cold end speeds the X loop towards the buffer's poles and
  takes the tail units nearer their knee at 1.1 V; less at the hot end slows the
  current-feedback loop there. Not kept.
- RB of 82 um and RC of 1394 um (first as 4 x 20.5 um and 68 x 20.5 um), the point kept: every
  schematic row that passed before still passes, and the issue's targets are met (section
  Findings of the flatter reference below).

The length of RB and RC was first split into segments of 20.5 um, then 41 um. Each xhigh_po
segment is a subcircuit with a voltage-dependent body in ngspice, and the CI's time grows with
their number: one difference-bench run at tt_27_3v3 took 3.1 s of user time with the old
reference, 4.6 s with thirty-six segments of 41 um, 4.4 s with nineteen of 82 um and 41 um,
3.4 s with RC in five segments of 279 um and 3.6 s with RC as one ideal resistor (the least of
three runs each, one thread, on this machine). The kept design has eighteen of 82 um, a length
that a serpentine beside Cz can take; the layout (plan step 5.2) draws them. The CFDDA's
sign-off took 2065 s on two cores in the CI run of commit dcbce2d (spec 1382 s, faults 683 s,
most of it the seventeen runs of rf_shorted, whose loop oscillates), against 1280 to 1310 s
before the CTAT branch; the whole .ci/run took 2463 s. Fewer, longer segments of RC are the
lever if the block's sign-off must shrink.

Two cautions. The kit's model file gives the xhigh_po body a temperature coefficient (tc1 of
-1.47e-3 - 5e-7 rs per kelvin in its ``resbody`` model), but the resistance that the sizing
script read was the same at -40 C, 27 C and 85 C (258.7 kOhm for RB), so these simulations
carried none. The section Resistor temperature coefficients below gives what it does and the
change that it brought. And while the point was searched, ngspice's ``.op`` found a false state (PB 0.45 V below VSS,
490 uA) for one candidate near the kept point (RB 4 x 21 um, RC 70 x 20 um, MCT1 fed with
I0/4) at ss_m40_3v6, and one other (tt_m40_3v6) when RB and RC were moved by a few per cent;
with MCT1 fed with I0/2, as kept, 408 operating points (RB and RC each moved by -3 to +5 % and
-2 to +2 %) at 17 corners found none, and neither did the spec group's runs.

Resistor temperature coefficients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice applies no tc1 or tc2 to a resistor whose value is an expression (SkyWater PDK issue
tracker, "ngspice does not apply tc1, tc2 to resistors with equation for r"), and the kit's
xhigh_po body is such a resistor, because its value carries a voltage coefficient. Sign-off
therefore held RB, RC and the OK detector's resistor flat over temperature. The card gives the
body tc1 = -1.47e-3 - 5e-7 rs per kelvin (-2.47e-3 at rs = 2000 ohm/sq) and tc2 = 2.7e-6,
about 25 C, so one 82 um segment is 303.1 kOhm at -40 C and 222.9 kOhm at 85 C against 258.7
kOhm flat. Both currents of the reference are voltages over these resistors. With the
coefficient, VT/RB rises faster than VT, and VC/RC is nearly flat, because VC and RC both fall
as the die warms. I0 then spans 1.62 times from -40 C to 85 C at tt instead of 1.16.

**The tempco bench.** benches/cfdda/tempco.py is a command bench of signoff/cfdda.toml. At run
time it finds the kit's ``sky130_fd_pr__res_xhigh_po`` in the model files that signoff's header
includes, copies it under a new name with the card's tc1, tc2 and tnom (read from the copy's
own ``.model resbody`` line) written into the body's expression through ngspice's ``temper``,
and copies the 0p69 wrapper the same way. In a copy of the cell netlist it points every
instance of both kit names (the 0p69 wrapper, and the generic subcircuit that a segment drawn
off 0.69 um extracts as) at the copies, prints the count of each, and fails if any xhigh_po
instance is left. It then runs the short forms of the follower, gain, powerdown, trim, step,
common-mode and difference decks (bench tempco) and of the supply deck (bench tempco_supply, at
the eleven corners of the supply rows), and prints their figures under the deck's name. The
difference deck, for the row tempco_gain_error, came with the front end of section Input
headroom, because a tail that runs out of headroom shows first in the gain error; it reads
0.495 % at worst (ff_85_3v6_rclow), the same as the sign-off bench at every corner. ngspice's variable
tempco_subset, which only this bench sets, makes the gain deck run gains 1 and 8 and the trim
deck codes 4 and 7, the gains and codes that the tempco rows read. Each tempco row holds its
figure to the limit of its sign-off row at 17 corners. Nothing of the kit is written into the
repository. tests/test_tempco.py holds the copy's segment to the card by hand at -40 C and
85 C within 0.5 % (303.1 and 222.9 kOhm) and to the kit's at 25 C. It fails a missing or
changed model file, a netlist with an xhigh_po width that the swap does not handle and a
planted patch that stops renaming the generic name, and it compares the bench with the sign-off
benches at tt_27_3v3.

On the netlist of commit fe963b2 the bench renamed 20 segments and read (``signoff sim
signoff/cfdda.toml tempco`` and ``tempco_supply`` on a copy of that commit with this change's
bench, against ``signoff run signoff/cfdda.toml --only spec`` on a copy of the same commit,
2026-12-26):

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - sign-off
     - coefficient restored
   * - supply current, code 4 (30 uA)
     - 26.22 uA, ff_85_3v6_rclow
     - 30.60 uA, ff_85_3v6_rclow
   * - supply current, code 7 (30 uA)
     - 28.59 uA, ff_85_3v6_rclow
     - 33.35 uA, ff_85_3v6_rclow
   * - wake-up (100 us)
     - 88.9 us, ss_m40_3v0_rchigh
     - 105.1 us, ss_m40_3v0_rchigh
   * - gain-8 margin (45 degrees)
     - 53.2 degrees, ff_85_3v6_rchigh
     - 52.0 degrees, ss_m40_3v0_rchigh
   * - X-loop margin (45 degrees)
     - 50.6 degrees, ss_m40_3v0_rclow
     - 53.0 degrees, ss_m40_3v0_rclow
   * - falling over rising slew (1)
     - 1.100, ff_85_3v6_rclow
     - 0.950, ff_85_3v6_rclow
   * - tail loss at 17 corners (1 %)
     - 1.84 %, ss_m40_3v0_rclow
     - 3.90 %, ss_85_3v0
   * - OK's fall less the working minimum (0 V)
     - -0.226 V, ff_85_3v6_rclow
     - -0.252 V, ff_85_3v6_rclow

**The change.** RB and RC are now res_high_po, whose body is an ordinary model resistor, so
ngspice applies its card's tc1 = 0.514e-3 and tc2 = 1.22e-6 (about 30 C). The OK detector's
resistor RX became res_high_po too, and since its VX became an n-diode (section Power-down, OK
and the controller) the detector holds no resistor. The block holds no xhigh_po at all, so the
sign-off run and the run with the coefficient are one simulation. res_high_po is 325 ohm/sq
against 2000, so RB and RC take 105 segments of W = 0.69 um and L = 122 um, 12.8 mm of poly,
against 1.5 mm of xhigh_po before. Three versions
were run through the spec group (``signoff run signoff/cfdda.toml --only spec`` on copies of
the tree, 2026-12-26):

- RB of 4 x 130 um and RC of 84 x 130 um, with the detector as it was (VX from one PB pfet of
  W = 1 um, L = 16 um into 7.05 mm of xhigh_po). I0 lay within 1.4 % of the old reference's at
  the cold corners and 4 to 6 % under it at 85 C, where res_high_po has risen. Every row passed
  except ready_after_slow_ramp, -84.7 us at ff_85_3v6_rclow and below zero at three hot ff
  corners. VX followed I0 down there, OK rose at 2.685 V instead of 2.767 V, and ready rose
  before OUT had settled. ok_trip_over_working_min read -0.278 V, and the tail loss 1.85 % at
  ss_m40_3v0_rclow (sizing script). Not kept.
- The same RB and RC, with VX from ten of those pfets (about I0) into 36 x 130 um of
  res_high_po. The narrow pfets keep the old source's temperature slope, and a resistor of the
  reference's own material takes the resistor corner out of VX. VX at the hot corners came
  back to its old value (1.136 V against 1.135 V at ff_85_3v6_rclow), and every row passed,
  but the gain-8 margin fell to 51.6 degrees at ff_85_3v6_rchigh, where I0 was 0.476 uA
  against 0.498 uA before. ok_trip_over_working_min read -0.221 V and the tail loss 1.85 %.
  Not kept.
- RB of 4 x 122 um, RC of 101 x 122 um and RX of 39 x 122 um, the point kept. A larger share
  of PTAT current brings I0 at 85 C back to its old level with the cold corners where they
  were, and every row met before is met, with the targets of the plan (table below).

I0 at the 17 corners from ngspice: the reference of commit fe963b2 as signed off and with the
coefficient restored (design/cfdda/sizing.py's ngspice_i0 of this change on that commit's
netlist), and the kept reference, which reads the same both ways, with the sizing script's hand
figure (``make sizing`` on the working tree of this change), all of 2026-12-26 (uA):

.. list-table::
   :header-rows: 1

   * - corner
     - fe963b2
     - restored
     - restored over sign-off
     - kept, both ways
     - kept, hand
   * - tt_27_3v3
     - 0.548
     - 0.551
     - 1.01
     - 0.542
     - 0.535
   * - tt_m40_3v0
     - 0.498
     - 0.421
     - 0.84
     - 0.490
     - 0.491
   * - tt_m40_3v6
     - 0.513
     - 0.434
     - 0.85
     - 0.506
     - 0.500
   * - tt_85_3v0
     - 0.576
     - 0.681
     - 1.18
     - 0.566
     - 0.561
   * - tt_85_3v6
     - 0.592
     - 0.699
     - 1.18
     - 0.581
     - 0.573
   * - ss_m40_3v0
     - 0.508
     - 0.428
     - 0.84
     - 0.506
     - 0.507
   * - ss_m40_3v6
     - 0.523
     - 0.442
     - 0.85
     - 0.522
     - 0.517
   * - ss_85_3v0
     - 0.587
     - 0.694
     - 1.18
     - 0.584
     - 0.581
   * - ss_85_3v6
     - 0.603
     - 0.712
     - 1.18
     - 0.600
     - 0.594
   * - ff_m40_3v0
     - 0.489
     - 0.413
     - 0.84
     - 0.475
     - 0.475
   * - ff_m40_3v6
     - 0.504
     - 0.426
     - 0.85
     - 0.490
     - 0.484
   * - ff_85_3v0
     - 0.566
     - 0.668
     - 1.18
     - 0.548
     - 0.541
   * - ff_85_3v6
     - 0.581
     - 0.686
     - 1.18
     - 0.563
     - 0.552
   * - ss_m40_3v0_rclow
     - 0.605
     - 0.514
     - 0.85
     - 0.603
     - 0.598
   * - ss_m40_3v0_rchigh
     - 0.437
     - 0.366
     - 0.84
     - 0.441
     - 0.443
   * - ff_85_3v6_rclow
     - 0.696
     - 0.815
     - 1.17
     - 0.673
     - 0.673
   * - ff_85_3v6_rchigh
     - 0.498
     - 0.594
     - 1.19
     - 0.489
     - 0.472

At tt the old reference moved from 0.498 to 0.576 uA between -40 C and 85 C as signed off, and
from 0.421 to 0.681 uA with the coefficient. The kept one moves from 0.490 to 0.566 uA either
way (1.15 times). At the resistor corners the old one read 0.437 and 0.367 uA at
ss_m40_3v0_rchigh and 0.696 and 0.815 uA at ff_85_3v6_rclow, and the kept one reads 0.441 and
0.673 uA. The sizing script now also gives the hand I0 with the xhigh_po card's coefficient,
against ngspice through the tempco bench's swap. On the old netlist the two agreed within 1.7 %
at every corner (worst ff_85_3v6_rclow), a test holds them within 10 % at tt_85_3v0 on that
reference (tests/cases/bias_xhigh_po.spice), and on the kept netlist both equal the flat
figures.

Every row that the spec group measures, at its worst corner, before (the spec group on a copy
of commit fe963b2) and after (``signoff run signoff/cfdda.toml`` on a copy of the working tree
of this change, on eight cores; the CI run of commit f9a1312 read every value the same), both of
2026-12-26, with the tempco rows of the kept design:

.. list-table::
   :header-rows: 1

   * - row
     - limit or target
     - fe963b2
     - kept
     - kept, tempco row
   * - quiescent_current
     - 30 uA; target 27.2 at ff_85_3v6_rclow
     - 26.22 uA, ff_85_3v6_rclow
     - 25.86 uA, ff_85_3v6_rclow
     - 25.86 uA
   * - trim_quiescent_current
     - 30 uA; target 29 at code 7
     - 28.59 uA, ff_85_3v6_rclow
     - 28.16 uA, ff_85_3v6_rclow
     - 28.16 uA
   * - wake_time
     - 100 us; target 90
     - 88.93 us, ss_m40_3v0_rchigh
     - 86.95 us, ss_m40_3v0_rchigh
     - 86.95 us
   * - gain_phase_margin
     - 45 degrees; target 50 at gain 8
     - 53.18, ff_85_3v6_rchigh
     - 52.55, ff_85_3v6_rchigh
     - 52.55 (gain 8)
   * - x_loop_margin
     - 45 degrees; target 50
     - 50.60, ss_m40_3v0_rclow
     - 50.67, ss_m40_3v0_rclow
     - 50.67
   * - falling_edge_faster
     - 1; target 1.05
     - 1.100, ff_85_3v6_rclow
     - 1.137, ff_85_3v6_rclow
     - 1.137
   * - follower_bandwidth
     - 100 kHz
     - 124.8 kHz, ss_m40_3v0_rchigh
     - 124.9 kHz, ss_m40_3v0_rchigh
     - 124.9 kHz
   * - slew_vs_hand
     - 0.7 to 1.3
     - 1.046, ss_m40_3v0_rchigh
     - 1.046, ss_m40_3v0_rchigh
     - 1.053, tt_m40_3v6 (17 corners)
   * - slew_branch_ripple
     - 2 mV
     - 0.882 mV, ss_85_3v0
     - 0.920 mV, ss_85_3v0
     - 0.920 mV
   * - tail_loss
     - 1 % (ss_m40_3v0; the tempco row at 17 corners)
     - 0.687 %
     - 0.680 %
     - 1.79 %, ss_m40_3v0_rclow, missed
   * - ok_trip_over_working_min
     - 0 V
     - -0.226 V, 10 of 11 corners missed
     - -0.178 V, 11 of 11 missed
     - the same
   * - ok_trip_headroom
     - 0 V
     - 0.039 V, ss_m40_3v0_rclow
     - 0.066 V, ss_85_3v0
     - the same
   * - ready_after_slow_ramp
     - 0 us
     - 56.7 us, ff_85_3v6_rclow
     - 194.9 us, ff_85_3v6_rclow
     -
   * - phase_margin, trim_phase_margin, buffer_phase_margin
     - 45 degrees
     - 72.05, 67.64, 58.79
     - 71.68, 67.83, 58.73
     -
   * - gain_error, gain_error_mismatch
     - 3 %
     - 0.610 %, 1.834 %
     - 0.596 %, 1.544 %
     -
   * - offset_3sigma
     - 15 mV
     - -10.54 mV, ss_m40_3v0
     - -13.74 mV, ss_m40_3v0
     -

The offset and the gain error under mismatch moved because the new segments change the order
in which signoff's fixed seeds draw each device's mismatch, so the same 40 seeds fall on other
devices; the input stage did not change. The offset's 3 sigma has read -10.5 to -14.2 mV
across such redraws (section Offset). The two tempco rows that miss stand on signoff/pending
with their figures: the tail loss at 17 corners (1.79 % at ss_m40_3v0_rclow and 1.16 % at
ss_85_3v0; the three references above gave 1.85, 1.85 and 1.79 % at ss_m40_3v0_rclow) and
OK's trip against the working minimum. Both are the input stage's headroom at 3.0 V, which
the reference cannot give: the cold corner with the low resistors has the most current, and
the X loop bounds it there. The spread of OK's fall less the working minimum over the eleven
corners is now 146 mV (-178 to -32 mV), against 235 mV before.

In 272 operating points (RB moved by -3 to +5 % and RC by -2 to +4 %, at 17 corners) the kept
reference found no false state: I0 lay between 0.420 and 0.694 uA.

Findings of the flatter reference
---------------------------------

The issue that brought the CTAT branch set design targets on the schematic, for the layout's
room: at least 52 degrees at gain 8 and 50 degrees on the X loop at every corner, and at
ff_85_3v6_rclow at most 27.2 uA at code 4 and under 30 uA at code 7. Every row that the spec
group measures, before (the CI run of commit 353b00a) and after (the CI run of commit 1415a70,
which also has the slew branch at a gain of one, section Slew), both of 2026-12-25, at 17
corners and the Monte Carlo rows at 40 samples:

.. list-table::
   :header-rows: 1

   * - row
     - limit or target
     - before
     - after
   * - gain_phase_margin (gains 2, 4, 8)
     - 45; target 52
     - 47.99 deg, ss_m40_3v0_rchigh
     - 53.23 deg, ff_85_3v6_rchigh (57.89 at ss_m40_3v0_rchigh)
   * - x_loop_margin (gains 1 and 8)
     - 45; target 50
     - 54.89 deg, ss_m40_3v0_rclow
     - 50.56 deg, ss_m40_3v0_rclow
   * - quiescent_current
     - 30 uA; target 27.2 at ff_85_3v6_rclow
     - 27.19 uA, ff_85_3v6_rclow
     - 26.01 uA, ff_85_3v6_rclow (20.19 uA at tt_27_3v3)
   * - trim_quiescent_current (code 7)
     - 30 uA
     - 29.69 uA, ff_85_3v6_rclow
     - 28.38 uA, ff_85_3v6_rclow
   * - phase_margin
     - 45
     - 65.64 deg
     - 72.05 deg, ss_m40_3v0_rchigh
   * - trim_phase_margin
     - 45
     - 59.62 deg
     - 67.65 deg, ss_m40_3v0_rchigh
   * - buffer_phase_margin
     - 45
     - 55.21 deg
     - 58.79 deg, ss_m40_3v0_rclow
   * - follower_bandwidth
     - 100 kHz
     - 122.1 kHz
     - 124.8 kHz, ss_m40_3v0_rchigh
   * - gain_error
     - 3 %
     - 0.531 %
     - 0.609 %, ss_m40_3v0_rclow
   * - gain_error_mismatch
     - 3 %
     - 1.44 %
     - 1.83 %, ss_m40_3v0
   * - offset_3sigma
     - 15 mV
     - -14.14 mV
     - -10.54 mV, ss_m40_3v0
   * - swing_high, swing_low
     - 0.3 V
     - 57.7 mV, 12.6 mV
     - 57.7 mV, 12.6 mV
   * - tail_loss (ss_m40_3v0)
     - 1 %
     - 0.208 %
     - 0.687 %
   * - slew_branch_ripple
     - 2 mV
     - 1.29 mV
     - 0.89 mV, ss_85_3v0
   * - slew_vs_hand
     - 0.7 to 1.3
     - 1.043 to 1.048
     - 1.043 to 1.046
   * - falling_edge_faster
     - 1
     - 0.869, not met
     - 1.098, ff_85_3v6_rclow
   * - psrr_1khz (stretch)
     - 50 dB
     - 84.8 dB
     - 85.7 dB
   * - trim_tracking (stretch)
     - ±30 %
     - -42.0 to +146.6 %, missed
     - -23.9 to +133.8 %, missed

Every row met before is met after, and all four targets are met. What the cold end gained, the
X loop paid for: with more gm at -40 C its crossover moves towards the buffer's poles, and
ss_m40_3v0_rclow, the corner with the most current at -40 C, keeps only 0.56 degrees over the
target of 50. That is the figure to watch in plan step 5.1: the prototype of design review R35
found that the tails' source-tied wells alone took about 16 degrees off the X loop at gain 1.
The hot corners lost a little at gain 8 (ff_85_3v6_rchigh 55.06 to 53.23 degrees), where I0
is now lower. The tail loss grew with the cold current: the sizing script reads 0.687 % at
ss_m40_3v0, the row's corner, but 1.84 % at ss_m40_3v0_rclow and 1.21 % at ss_85_3v0, which
the row does not judge (0.43 % and 1.34 % before, ``make sizing`` at commit 353b00a). At 3.0 V and a 1.1 V common
mode the tail units run close to their knee, so this is a limit of the input stage's headroom,
left for the step that revisits it.

Buffer
------

The buffer follows the plan (section Topology, part 5). An n-channel pair MN1/MN2 (W = 10 um,
L = 2 um, tail of two n-units) and a p-channel pair MP1/MP2 (the same size, tail of two p-units,
body on its own source) feed folded summing mirrors: M5/M6 (pfet 40/2) with cascodes M7/M8 on CP,
and M9/M10 (nfet 20/2) with cascodes M11/M12 on CN. The floating source M13/M14 biases the
mirrors' input branch, and the floating class-AB control MB1/MB2 sits between the output gates
PG and NG. The translinear loops VDD-MSP1-MSP2-AP and VSS-MSN1-MSN2-AN set the output pair's standby
current, and no more than two gate-source voltages stack between a rail and a current source.
Each stack carries I_SB/2 through devices of half the width that a stack carrying I_SB would
need, so the output pair still rests near I_SB while the two stacks together draw I_SB instead
of 2 I_SB. This departs from the plan's current budget (two stacks of I_SB each, 4.0 uA at
tt): halving them saved 2.0 uA at tt_27_3v3 and 3.0 uA at ff_85_3v6_rclow (buffer and bias at
code 4: 11.30 to 9.29 uA and 16.94 to 13.95 uA), which the front end needed; the buffer's
margins moved by less than a degree. The output pair is MP26
(pfet 40/1) and MN27 (nfet 20/1). Each stack's I_SB/2 comes from unit sources switched by the trim bits:
one unit always, a quarter unit (four units in series) for TRIM[0], half a unit (two in
series) for TRIM[1] and one unit for TRIM[2], so I_SB = 1.0 uA + code x 0.25 uA at tt. OFF clamps PG to VDD and NG to VSS.

Compensation is a Miller capacitor from each output gate to OUT (MIM, 25 um x 25 um, bottom plate
on OUT), each with a nulling resistor of five res_high_po segments (W = 0.69 um, L = 31.5 um) in
series, about 75 kOhm. The nulling resistors were first xhigh_po (W = 0.69 um, L = 26 um, about
75 kOhm); the node between such a resistor and its capacitor is held at DC by the resistor
alone, and in 6 of 17 runs of the difference bench ngspice's operating point failed on an
overflow in that model's voltage coefficient there. res_high_po has no voltage coefficient in
the kit's model.

Between the two, the nulling resistors were transistors in triode (a pfet of W = 0.42 um,
L = 1.5 um with its gate on VSS on PG, an nfet of W = 0.42 um, L = 4.8 um with its gate on VDD
on NG). That held at rest, but not where the block is used hardest. At gain 8 with IN1 at
1.1 V, OUT sits at 2.5 V and sources 86 uA into Rf, Rg and the load; on a 3.0 V supply PG then
falls to 1.55 V, and the pfet, its body on VDD, was left with so little overdrive that its
resistance rose to about 1 MOhm (ngspice .op at ss_m40_3v0, development bench). The loop gain
then stayed near 0 dB from 1 MHz to 6 MHz and crossed again near 13 MHz with -17 degrees of
phase margin at code 4, and the block, woken at gain 8 from Z = 0, settled into an
oscillation of about 200 mV peak to peak on OUT while Z stayed quiet. The buffer bench now also breaks the
loop at those two working points (below), and the triode version reads -16.6 degrees there at
ss_m40_3v0 and 40.2 degrees at ss_85_3v0. Poly resistors of 30, 45, 60, 75 and 90 kOhm were
tried on the same bench at six corners: every value held the heavily loaded point above 89
degrees, and at rest the least code-0 margin rose with the resistor (49.5, 52.7, 55.9, 59.0
and 62.0 degrees) while the least gain margin at the loaded point fell (31.6, 24.9, 19.9, 15.4
and 12.8 dB). 75 kOhm was kept; 90 kOhm read 0.2 degrees more at gain 8 on the gain bench at
17 corners.

The first version used cascoded Miller capacitors from the folding nodes FT2 and FB2 to OUT. Its
loop gain read 84 degrees of phase margin at tt, but a resonance near 6.7 MHz brought the loop
gain back to -6 dB where the phase crossed -180 degrees (development bench, libs.tech/ngspice
models, tt, 27 C, 3.3 V, code 4), so the closed loop peaked by 7 to 13 dB over corners and the
step rang. A series resistor in the cascoded path made it worse (2.7 dB of gain margin with
30 kOhm). Plain Miller capacitors on PG and NG with a nulling resistor gave 14 dB of gain margin
without a resistor, 23 dB with 20 kOhm, 40 dB with 50 kOhm and 30 dB with 100 kOhm; 75 kOhm
kept 31.7 dB or more at every corner with 57 degrees or more of phase margin. The bench
therefore prints the gain margin beside the phase margin, since the phase margin alone missed
this.

The buffer bench (benches/cfdda/buffer.sp) puts the buffer alone in unity feedback, fed by
``cfdda_bias``, into 10 pF in parallel with 100 kOhm to 0.9 V, with the input at 0.9 V, and
breaks the loop at FB with a Tian probe (two AC runs, one with the series voltage source driven
and one with the shunt current source). It prints iq_ua (buffer and bias together), pm_deg,
ugf_khz and gm_db, first at code 0 and then at code 4, and then pm_deg, ugf_khz and gm_db at
code 4 at two working points under the load that Rf and Rg put on OUT: the input 0.5 V below
VDD with 20 kOhm more from OUT to 1.1 V (top), and the input at 0.3 V with 20 kOhm to 0.7 V
(bottom). gm_db is the loop gain's largest magnitude
where its phase is past -180 degrees, on a grid of 200 points a decade (so it reads up to about
0.3 dB high where \|T\| falls at 60 dB a decade); where the phase never gets there within the sweep
(1 kHz to 100 MHz), it is the lower bound -\|T(100 MHz)\|. tests/test_buffer_bench.py runs the
bench on a stand-in of known loop gain (tests/cases/known_loop.spice, one loop with three poles
and one with two) and compares all three figures in every run with the values solved from
that loop gain. The project's row ``buffer_phase_margin`` holds
every pm_deg to at least 45 degrees at all 17 corners.

``signoff sim signoff/cfdda.toml buffer --schematic`` of 2026-12-25:

.. list-table::
   :header-rows: 1

   * - corner
     - iq_ua, code 0 / 4
     - pm_deg, code 0 / 4 / top / bottom
     - ugf_khz, code 0 / 4 / top / bottom
     - gm_db, code 0 / 4 / top / bottom
   * - tt_27_3v3
     - 6.75 / 9.29
     - 63.1 / 76.2 / 111.9 / 105.5
     - 680 / 797 / 675 / 474
     - 35.8 / 34.2 / 20.3 / 28.0
   * - tt_m40_3v0
     - 4.90 / 6.85
     - 60.4 / 74.2 / 110.6 / 104.6
     - 547 / 648 / 649 / 431
     - 38.0 / 36.5 / 20.7 / 27.1
   * - tt_m40_3v6
     - 5.25 / 7.33
     - 62.4 / 76.2 / 111.9 / 104.8
     - 576 / 679 / 691 / 442
     - 37.9 / 35.6 / 19.6 / 26.7
   * - tt_85_3v0
     - 8.06 / 10.98
     - 64.2 / 76.9 / 111.9 / 105.9
     - 727 / 850 / 662 / 493
     - 34.6 / 33.6 / 20.8 / 28.9
   * - tt_85_3v6
     - 8.41 / 11.47
     - 65.6 / 78.4 / 112.9 / 106.0
     - 755 / 882 / 691 / 502
     - 34.3 / 32.9 / 19.7 / 28.8
   * - ss_m40_3v0
     - 4.72 / 6.64
     - 59.0 / 72.6 / 110.2 / 104.3
     - 490 / 583 / 643 / 427
     - 38.3 / 38.3 / 21.1 / 27.4
   * - ss_m40_3v6
     - 5.05 / 7.09
     - 60.9 / 74.6 / 111.5 / 104.4
     - 516 / 612 / 685 / 438
     - 39.1 / 37.4 / 19.7 / 27.1
   * - ss_85_3v0
     - 7.90 / 10.80
     - 62.3 / 75.0 / 111.5 / 105.5
     - 696 / 816 / 656 / 488
     - 35.8 / 34.7 / 20.9 / 29.4
   * - ss_85_3v6
     - 8.23 / 11.26
     - 63.7 / 76.5 / 112.5 / 105.6
     - 722 / 846 / 686 / 497
     - 35.4 / 33.9 / 20.0 / 29.3
   * - ff_m40_3v0
     - 5.08 / 7.07
     - 62.3 / 76.0 / 111.0 / 104.9
     - 601 / 708 / 654 / 435
     - 36.9 / 35.0 / 20.6 / 26.7
   * - ff_m40_3v6
     - 5.45 / 7.57
     - 64.3 / 78.1 / 112.3 / 105.1
     - 633 / 743 / 697 / 446
     - 36.4 / 34.0 / 19.3 / 26.3
   * - ff_85_3v0
     - 8.22 / 11.18
     - 66.1 / 78.8 / 112.4 / 106.3
     - 756 / 882 / 667 / 498
     - 33.6 / 32.7 / 20.5 / 28.6
   * - ff_85_3v6
     - 8.59 / 11.68
     - 67.6 / 80.3 / 113.4 / 106.4
     - 786 / 916 / 697 / 507
     - 33.1 / 32.0 / 19.6 / 28.5
   * - ss_m40_3v0_rclow
     - 5.57 / 7.85
     - 55.2 / 69.3 / 109.4 / 103.4
     - 627 / 749 / 869 / 566
     - 36.7 / 38.0 / 21.7 / 28.2
   * - ss_m40_3v0_rchigh
     - 4.10 / 5.76
     - 62.4 / 75.5 / 110.6 / 104.8
     - 390 / 464 / 492 / 333
     - 39.5 / 38.5 / 20.3 / 26.9
   * - ff_85_3v6_rclow
     - 10.24 / 13.95
     - 63.5 / 76.4 / 112.3 / 104.9
     - 1019 / 1191 / 940 / 668
     - 32.6 / 31.9 / 20.4 / 29.5
   * - ff_85_3v6_rchigh
     - 7.41 / 10.07
     - 71.2 / 83.6 / 113.9 / 107.4
     - 619 / 720 / 534 / 396
     - 33.7 / 32.3 / 19.0 / 27.7

The least phase margin is 55.2 degrees (code 0, ss_m40_3v0_rclow), the least unity-gain
frequency 333 kHz (bottom, ss_m40_3v0_rchigh) and the least gain margin 19.0 dB (top,
ff_85_3v6_rchigh). A closed-loop check on a development bench with
the same models, run with the xhigh_po nulling resistors and before RB was shortened to
4 x 14.3 um and the stacks halved (the probe removed, OUT tied to FB, code 0), read 0.1 dB of peaking and 4.9 %
overshoot on a 200 mV step at tt_27_3v3, 0.7 dB and 5.4 % at ss_m40_3v0_rclow and 0.1 dB and
6.5 % at ff_85_3v6_rclow. After a 10 mV step on the buffer alone with 20 kOhm to 1.1 V at ss_m40_3v0,
with the input at 2.0, 2.3, 2.5 and 2.7 V, OUT moved by less than 1 uV from 20 us to 40 us
after the step with the poly resistors, and by 23 to 173 mV peak to peak with the triode
version (development bench).

What the buffer's figures mean for the current budget: buffer and bias together draw 9.29 uA
at tt_27_3v3 at code 4, and 13.95 uA at ff_85_3v6_rclow, 1.5 times as much. The plan's aim of
27 uA at every corner then leaves the front end about 8.7 uA at tt if it scales the same way.
The plan's thin point (design review R26) drew 10.8 uA in the front end.

Front end
---------

The front end follows the plan (section Topology, parts 2 to 4), with the sizes that the runs
below chose:

- Quad MP1 to MP4: each device two fingers of W = 6 um, L = 13 um (156 um² of gate), each pair's
  well on its common source (TA for MP1/MP2, TB for MP3/MP4). MP1 takes IN1, MP2 IN2, MP3 IN3
  and MP4 the X node; MP1 and MP4 drain to VSS, MP2 into the mirror's diode, MP3 into node A.
- Long p-units (``cfdda_punit``): two pfets of W = 8 um, L = 20 um in series. PT is the diode of
  two of them fed by one n-unit, so each carries I0/2. Each tail is ten of them (2.5 uA at tt,
  3200 um² of gate), cascoded by a pfet of W = 8 um, L = 1 um on CPT, a long p-diode
  (W = 0.5 um, L = 16 um) fed by one n-unit; MP12 is eight (2.0 uA) and MP13 two. The units of
  each tail sit in a well of their own on STA or STB, which the block ties to VDD.
- The quad's W/L and the units' width were set for the input headroom at 3.0 V (section Input
  headroom); until then the quad was two fingers of W = 4 um, L = 20 um and the units
  W = 4 um.
- Mirror: MN5 and MN6 are each two nfets of W = 10 um, L = 20 um in series (400 um²), cascoded
  by MN5C and MN6C (W = 4 um, L = 1 um) on CN, a long n-diode (W = 0.7 um, L = 20 um) fed by
  one p-unit. MN5's gate is taken from the top of its cascode.
- X stage: MN7 is four units of W = 5 um, L = 2 um on node A, MN8 one unit (k = 4); MP12 and
  MP13 as above.
- Slew enhancement, proportional (section Slew below): MN9, half a unit on node A, against an
  I0/4 reference; the excess goes through a 1:2 n-mirror and a p-mirror into Z.
- Cz: a MIM capacitor of 87 um x 87 um (about 15 pF at the typical corner), so
  fc = 1/(2π·k·Rf·Cz) is about 130 kHz.
- PD ties Z to VSS; the reference's own power-down and the bias-good detector hold the rest.

The netlist has no dummy devices. The library's arrays put the end dummies of every row on its
body net, and in this block each matched row's body is also its source net (the quad's wells on
TA and TB, VSS for the n-channel rows, VDD, STA or STB for the long p-units), so each dummy has all four
terminals on one net and LVS drops it, as it does for the library's quad and mirror cells, whose
schematics carry no dummies either (``signoff run signoff/aucor.toml``). A row that ends next
to a terminal off its body net (a series stack that ends on a drain, for example) keeps its
dummies in LVS, and step 5 adds those to the netlist where the layout has them.

The block ``cfdda`` ties MP4's gate to X. The follower and gain benches measure the X loop on a
second copy of the block built from its three parts, with MP4's gate (port X4 of ``cfdda_fe``)
as its own net, because a bench cannot break a net inside the block; the copy has its own
supply so that iq_ua is the block's alone. Without a hint, ngspice's operating point put that
copy in a false state at ff_85_3v6_rchigh (Z at VSS, OUT at VDD, the buffer's output gates a volt
below VSS, 177 uA): the schematic has no junction diodes to clamp nodes beyond the rails. A ramp
of VDD from 0 V over 1 ms settles both copies to OUT = 0.8996 V at that corner, so the state is
not reached from power-up; the benches give the copy a ``.nodeset`` at VREF. The same hint on the
block itself moved the block into another false state at ss_m40_3v6, so the block gets none.
(Both seen with the first front end below.)

Sizing runs
~~~~~~~~~~~

On a development bench: the front end written from a dict of sizes by a script kept outside the
project, with the project's bias and buffer, the models and corner files that signoff uses, and
ngspice in the HSPICE-compatible mode that signoff sets, 2026-12-25. Each point named last below
was then typed into design/cfdda/cfdda.spice and run by signoff at 17 corners.

- A point near the plan's prototype (quad 7/14, two fingers; tails of five w4 l4 units on PB;
  mirror W = 10 um, L = 40 um as two L = 20 um devices in series; MN7 four 10/2 units;
  Cz 20 pF) met the loops at tt_27_3v3, ss_m40_3v0 and ff_85_3v6 but gave 104 kHz of follower
  bandwidth at tt, which leaves nothing for ss_m40_3v0_rchigh, and 1.6 to 2.0 % of gain error at
  +200 mV: the mirror's devices sat in triode (VDS 0.12 to 0.29 V against a VDSAT of 0.33 V).
- Cz 15 pF raised the follower bandwidth to 120 kHz or more at the five corners tried, at
  45.4 degrees of gain-8 margin at ss_m40_3v0_rchigh. A 20/20 mirror with CN from a W = 1 um,
  L = 20 um diode brought the gain error to 0.12 to 0.16 %.
- Tails of long units (W = 4 um, L = 20 um, 400 um² a tail, gm/Id about 5) replaced the w4 l4
  units (80 um², gm/Id about 12), whose tail-to-tail mismatch alone would have been about 2.3 %
  of the tail (1σ), 4 to 5 mV at the input.
- MN7 of W = 5 um units in place of 10 um (half the gate capacitance on node A) raised the
  gain-8 margin at ss_m40_3v0_rchigh from 46.0 to 55.2 degrees and took the X loop's own margin
  at ff_85_3v6_rclow from 63.2 to 51.8 degrees. This point (attempt 1: quad 7/14 x 2, mirror
  20/20, tails of five single long units) met every row with a bench at 17 corners (commit
  "Draw the whole CFDDA as a kit-device schematic ..."), but failed the hand check under
  mismatch below.
- Attempt 2: a squarer quad, 4/20 x 2, which keeps more current in a pair's off device at
  200 mV. Attempt 3: that quad with a lower-gm/Id mirror (two 10/20 in series, CN diode
  W = 0.7 um) and tails of ten units of two 4/20 in series (four times the tail's gate area at
  the same gm/Id). Attempt 3 is the point now in the schematic, with one change that the
  sizing script found afterwards (section Sizing script): CPT's diode went from W = 1 um,
  L = 8 um to W = 0.5 um, L = 16 um, because the tails' long units sat at the edge of
  saturation and carried 13 % less than their design current at ss_m40_3v0.

Gain error under mismatch (design review R23): ±3σ of tail imbalance and of mirror imbalance,
put in by hand on the development bench (an ideal current source on tail B, and a voltage
source in series with MN6's gate), drive 2, the gain error at ±200 mV. The 3σ values come from
the kit's mismatch coefficients: σ(VT) = 12 mV·um/√(WL) for the pfet and 8.2 mV·um/√(WL) for
the nfet, and gm/Id about 5 for the tails: 36 nA for attempts 1 and 2 (400 um² a tail), 16 nA for
attempt 3 (1600 um² a tail), and 1.74 mV on MN6 (400 um²).

.. list-table::
   :header-rows: 1

   * - point
     - corner
     - nominal
     - tail +3σ
     - mirror +3σ
     - both +3σ
     - both -3σ
   * - attempt 1
     - ss_m40_3v0
     - 0.375 %
     - 6.22 %
     - 6.05 %
     - 14.18 %
     - 7.71 %
   * - attempt 1
     - tt_27_3v3
     - 0.061 %
     - 2.27 %
     - 2.40 %
     - 4.88 %
     - 3.85 %
   * - attempt 1
     - ff_85_3v6
     - 0.070 %
     - 1.30 %
     - 1.44 %
     - 2.88 %
     - 2.59 %
   * - attempt 2
     - ss_m40_3v0
     - not run
     - 2.46 %
     - 2.92 %
     - 5.27 %
     - 3.67 %
   * - attempt 3
     - ss_m40_3v0
     - 0.272 %
     - 1.14 %
     - 1.36 %
     - 2.28 %
     - 1.55 %
   * - attempt 3
     - tt_27_3v3
     - 0.016 %
     - 0.46 %
     - 0.60 %
     - 1.07 %
     - 1.01 %
   * - attempt 3
     - ff_85_3v6
     - 0.152 %
     - 0.16 %
     - 0.29 %
     - 0.58 %
     - 0.86 %
   * - attempt 3, CPT diode 0.5/16
     - ss_m40_3v0
     - 0.144 %
     - 0.58 %
     - 0.79 %
     - 1.54 %
     - 1.68 %
   * - attempt 3, CPT diode 0.5/16
     - tt_27_3v3
     - 0.238 %
     - 0.17 %
     - 0.30 %
     - 0.73 %
     - 1.16 %
   * - attempt 3, CPT diode 0.5/16
     - ff_85_3v6
     - 0.334 %
     - 0.04 %
     - 0.16 %
     - 0.35 %
     - 0.99 %

Attempt 3 holds the gain error under 3 % with both imbalances at 3σ in the same sense at the
three corners, the hand check that the issue asks for before the block goes on to 17 corners.
The cost was the gain-8 margin at ss_m40_3v0_rchigh, 55.7 degrees with attempt 1, 49.7
degrees with attempt 3 and 51.0 degrees after the CPT change, against 45. The row gain_error_mismatch (40 Monte Carlo samples) comes with the
offset benches.

``signoff sim signoff/cfdda.toml follower|gain|difference --schematic`` of 2026-12-25, with the
poly nulling resistors, at code 4 (iq_ua, bw_khz and pm_deg from the follower bench, the loops and bw_ratio from the gain
bench, the gain error from the difference bench):

.. list-table::
   :header-rows: 1

   * - corner
     - iq_ua
     - bw_khz
     - pm_deg (gain 1)
     - x_loop_pm_deg (gain 1 / 8)
     - pm_deg (gains 2 / 4 / 8)
     - bw_ratio
     - gain_error_pct
   * - tt_27_3v3
     - 18.29
     - 141.1
     - 73.9
     - 58.7 / 62.2
     - 70.7 / 65.1 / 56.4
     - 1.35
     - 0.238
   * - tt_m40_3v0
     - 13.65
     - 140.6
     - 70.7
     - 58.1 / 61.7
     - 67.6 / 62.1 / 53.5
     - 1.38
     - 0.201
   * - tt_m40_3v6
     - 14.37
     - 141.4
     - 71.8
     - 58.3 / 63.3
     - 68.8 / 63.4 / 55.0
     - 1.37
     - 0.214
   * - tt_85_3v0
     - 21.69
     - 141.0
     - 74.5
     - 57.9 / 61.0
     - 71.2 / 65.3 / 56.4
     - 1.35
     - 0.279
   * - tt_85_3v6
     - 22.47
     - 141.2
     - 75.1
     - 59.5 / 62.5
     - 71.9 / 66.2 / 57.5
     - 1.33
     - 0.298
   * - ss_m40_3v0
     - 13.42
     - 139.4
     - 68.7
     - 57.3 / 61.1
     - 65.6 / 60.0 / 51.5
     - 1.40
     - 0.188
   * - ss_m40_3v6
     - 14.12
     - 140.5
     - 69.9
     - 57.5 / 62.8
     - 66.9 / 61.5 / 53.2
     - 1.39
     - 0.200
   * - ss_85_3v0
     - 21.48
     - 140.6
     - 73.9
     - 56.9 / 60.5
     - 70.6 / 64.7 / 55.7
     - 1.36
     - 0.531
   * - ss_85_3v6
     - 22.26
     - 140.9
     - 74.6
     - 58.7 / 62.1
     - 71.4 / 65.6 / 56.9
     - 1.34
     - 0.264
   * - ff_m40_3v0
     - 13.89
     - 141.4
     - 72.3
     - 59.0 / 62.3
     - 69.2 / 63.6 / 55.1
     - 1.36
     - 0.220
   * - ff_m40_3v6
     - 14.63
     - 142.0
     - 73.2
     - 59.1 / 63.7
     - 70.3 / 64.9 / 56.5
     - 1.35
     - 0.228
   * - ff_85_3v0
     - 21.90
     - 141.3
     - 74.9
     - 59.0 / 61.5
     - 71.7 / 65.8 / 56.9
     - 1.33
     - 0.311
   * - ff_85_3v6
     - 22.70
     - 141.5
     - 75.5
     - 60.4 / 62.9
     - 72.4 / 66.7 / 58.0
     - 1.32
     - 0.335
   * - ss_m40_3v0_rclow
     - 15.95
     - 159.1
     - 71.9
     - 54.9 / 63.5
     - 69.1 / 63.9 / 55.6
     - 1.38
     - 0.181
   * - ss_m40_3v0_rchigh
     - 11.60
     - 122.1
     - 65.6
     - 58.4 / 58.9
     - 62.4 / 56.6 / 48.0
     - 1.41
     - 0.195
   * - ff_85_3v6_rclow
     - 27.19
     - 158.9
     - 77.9
     - 58.0 / 64.9
     - 74.9 / 69.6 / 61.2
     - 1.28
     - 0.342
   * - ff_85_3v6_rchigh
     - 19.51
     - 126.2
     - 73.2
     - 62.1 / 61.2
     - 69.8 / 63.9 / 55.1
     - 1.34
     - 0.334

Worst figures, with the slew branch in: supply current 27.19 uA at ff_85_3v6_rclow (18.3 uA at
tt_27_3v3, against the plan's aim of 18.9 uA at tt and 27 uA everywhere); follower bandwidth
122.1 kHz at ss_m40_3v0_rchigh (22 % above the 100 kHz row); follower phase margin 65.6
degrees, and gain-8 margin 48.0 degrees, both at ss_m40_3v0_rchigh; X-loop margin 54.9 degrees
at ss_m40_3v0_rclow (gain 1); gain error 0.531 % at ss_85_3v0. With the triode nulling
resistors the same runs read 119.9 kHz, 66.4, 48.7 and 55.4 degrees. Before the branch the
gain-8 margin there was 51.0 degrees: MN9's half unit on node A costs 2.3 degrees (a whole unit
cost 4.4).

The difference bench also steps d by 10 mV at each end of the sweep: 15 us after each step OUT
lay within 0.013 mV of its value at the end of that level, at every corner (``signoff sim
signoff/cfdda.toml difference --schematic`` with the staircase, 2026-12-25). With Rf = 0 in that bench
(tests/faults/rf_shorted.patch), on attempt 1, the DC sweep still read 0.12 % at tt_27_3v3 and
0.38 % at ss_m40_3v0, but the steps ended 37 mV and 181 mV off at tt_27_3v3 (90.5 %) and 119 mV
and 179 mV off at ss_m40_3v0 (89.2 %) (``signoff sim`` on a patched copy). The fault
``rf_shorted`` holds it, and signoff judges it on the schematic item; with the 15 us windows the
patched bench read 26.8 % to 1762 % at the 17 corners, and with the option noopiter (section
Models) 15.5 % to 911 % (the faults group of ``signoff run signoff/cfdda.toml --only faults``
on a copy of the tree, 2026-12-25): the oscillating loop's figures depend on where its
operating point starts. The oscillating transient is slow to
simulate, so the windows were cut from 140 us to 50, 25 and 15 us (the loop's time constant is
about 1.2 us). With 25 us windows the fault took 951 s of the CI run of commit "Loop over the
gains and the ramps ...", whose .ci/run took 1746 s on two cores.

Common mode
-----------

benches/cfdda/common_mode.sp holds IN1, IN2 and IN3 together at 0.7, 0.9 and 1.1 V in the
follower set-up and prints both tails' currents; the project row tail_loss holds the larger
loss at 1.1 V against the current at VREF to 1 % at all 17 corners (design review R10, R18).
The bench builds the block from its four parts, as ``cfdda`` does, and feeds each tail's units
(their sources and their well, the ports STA and STB of ``cfdda_fe``) from VDD through a 0 V
source of its own, so the figure needs no device name and the extracted parts will keep it.
The supply bench reads the tails the same way. tests/test_tail_meter.py reads the tail
cascodes' drain current beside the meters at ss_m40_3v0_rclow, where the loss is largest:
0.26328 % against 0.26328 %, and a working minimum of 2.8153 V against 2.8145 V. Until this
change both benches read the cascodes by name, and the row was judged at ss_m40_3v0 alone.

``signoff sim signoff/cfdda.toml common_mode --schematic`` of 2026-12-26 on the front end of
section Input headroom: the loss is 0.263 % at worst (ss_m40_3v0_rclow, 2.9416 uA at VREF and
2.9338 uA at 1.1 V), 0.206 % at ss_85_3v0 and 0.179 % at ss_m40_3v0, and at most 0.005 % at
the 3.3 V and 3.6 V corners. Before, it read 1.79 % at ss_m40_3v0_rclow, 1.16 % at ss_85_3v0
and 0.68 % at ss_m40_3v0 (``signoff run signoff/cfdda.toml --only spec`` on a copy of commit
f477d1f, whose tempco bench read the tail loss at 17 corners).

Input headroom
--------------

With the inputs at the top of their range the front end needs VDD of at least 1.1 V, plus the
quad's VSG at its current, plus what the tail needs to keep its current. The working minimum is
that sum: the lowest VDD at which each tail, with the inputs at 1.1 V, keeps within 1 % of its
current at VREF. The supply bench finds it on a slow ramp of VDD and prints its two parts at
that point, the quad's VSG (vsg_high_v, TA or TB less 1.1 V) and the tail's knee (knee_v,
VDD less TA or TB). The plan asks for a working minimum of at most 2.85 V at every corner, so
that OK has a window of at least 150 mV below 3.0 V.

The front end of commit f9a1312 needed 2.82 to 3.04 V, above 3.0 V at ss_85_3v0 and
ss_m40_3v0_rclow. At ss_m40_3v0_rclow, the corner with the most current, the quad (two fingers
of W = 4 um, L = 20 um, about 1.5 uA a device) took 1.575 V of VSG and the tail 0.361 V. The quad
was that narrow because a wider one steers more of its tail at ±200 mV, and the gain error
under mismatch grows with it (section Sizing runs). The tail's long units, two pfets of
W = 4 um, L = 20 um in series with gm/Id about 5, have a soft knee: at 1 % of loss they need
well over their VDSAT.

We tried the levers on copies of the tree with the supply and common-mode benches at their
corners and the difference bench under 40 mismatch samples at ss_m40_3v0 (``signoff sim``,
2026-12-26). The working minimum is the largest over the eleven corners of the supply rows,
the tail loss the largest over 17.

.. list-table::
   :header-rows: 1

   * - front end
     - working minimum (V)
     - tail loss (%)
     - gain_error_mismatch (%)
   * - commit f9a1312: quad 4/20, units W = 4 um
     - 3.034, ss_m40_3v0_rclow
     - 1.79
     - 1.54
   * - the tail cascodes left out
     - 3.023
     - 1.42
     - not run
   * - units W = 12 um
     - 2.927
     - 0.49
     - 1.48
   * - units W = 20 um
     - 2.900
     - 0.50
     - not run
   * - units W = 32 um
     - 2.886
     - 0.55
     - not run
   * - quad 6/13, units W = 4 um
     - 2.892
     - not run
     - 2.25
   * - quad 5/16, units W = 12 um
     - 2.843
     - 0.35
     - 1.75
   * - quad 6/13, units W = 12 um
     - 2.784
     - 0.29
     - 2.24
   * - quad 8/10, units W = 12 um
     - 2.721
     - 0.21
     - 3.64, missed
   * - quad 6/13, units W = 8 um (kept)
     - 2.815
     - 0.26
     - 2.25

Leaving the cascodes out gained only 13 mV, and the tail loss still read 1.42 %, so the
cascode was not what set the minimum. Wider units lower their VDSAT at the same L, and their current
mismatch stays about the same, since in strong inversion it goes with 1/L; past W = 12 um the
gain is small. The quad's W/L is the larger lever: two fingers of W = 6 um, L = 13 um (about
the same gate area, so the same offset) take 0.14 V off the VSG at ss_m40_3v0_rclow, and the
gain error under mismatch rises from 1.54 to 2.25 %. At 8/10 it passed 3 %. Units of
W = 12 um gave 30 mV more than W = 8 um, but their gate capacitance on PT slowed the gain-8
wake-up from 86.95 to 90.84 us at ss_m40_3v0_rchigh, past the 90 us kept for the layout; at
W = 8 um it reads 88.91 us. VREF stays at 0.9 V, since the front end alone reached the target.

The kept point's working minimum, both ways (the supply bench and the tempco bench's supply
deck, ``signoff run signoff/cfdda.toml --only spec`` on a copy of the working tree of this
change, 2026-12-26, volts):

.. list-table::
   :header-rows: 1

   * - corner
     - before
     - now
     - VSG at 1.1 V
     - knee
   * - ss_m40_3v0_rclow
     - 3.034
     - 2.815
     - 1.431
     - 0.284
   * - ss_m40_3v0
     - 2.973
     - 2.777
     - 1.407
     - 0.269
   * - ss_m40_3v0_rchigh
     - 2.930
     - 2.749
     - 1.390
     - 0.259
   * - tt_m40_3v0
     - 2.915
     - 2.727
     - 1.361
     - 0.265
   * - ss_85_3v0
     - 3.011
     - 2.724
     - 1.279
     - 0.345
   * - tt_27_3v3
     - 2.937
     - 2.698
     - 1.292
     - 0.306
   * - ff_m40_3v0
     - 2.857
     - 2.677
     - 1.315
     - 0.261
   * - tt_85_3v0
     - 2.947
     - 2.670
     - 1.230
     - 0.340
   * - ff_85_3v6_rclow
     - 2.966
     - 2.668
     - 1.212
     - 0.356
   * - ff_85_3v0
     - 2.883
     - 2.617
     - 1.182
     - 0.334
   * - ff_85_3v6_rchigh
     - 2.822
     - 2.580
     - 1.160
     - 0.319

The tempco bench reads the same figures, since the block holds no xhigh_po. The cold corners
now set the minimum through the quad's VSG, and the hot ones need the most knee. The other rows
at their worst corners, before (a copy of commit f477d1f) and after (the same run):

.. list-table::
   :header-rows: 1

   * - row
     - before
     - now
   * - gain_phase_margin
     - 52.55, ff_85_3v6_rchigh
     - 59.77, ff_85_3v6_rchigh
   * - x_loop_margin
     - 50.67, ss_m40_3v0_rclow
     - 54.14, ss_m40_3v0_rclow
   * - wake_time
     - 86.95 us, ss_m40_3v0_rchigh
     - 88.91 us, ss_m40_3v0_rchigh
   * - quiescent_current, trim_quiescent_current
     - 25.86, 28.16 uA
     - 25.88, 28.18 uA
   * - follower_bandwidth
     - 124.9 kHz
     - 123.0 kHz
   * - falling_edge_faster
     - 1.137
     - 1.115
   * - gain_error, gain_error_mismatch
     - 0.596 %, 1.544 %
     - 0.495 %, 2.248 %
   * - offset_3sigma
     - -13.74 mV
     - -12.37 mV
   * - phase_margin, trim_phase_margin
     - 71.68, 67.83
     - 73.07, 68.64
   * - ready_after_settled, ready_after_slow_ramp
     - 100.5, 194.9 us
     - 98.59, 325.6 us
   * - ok_trip_over_working_min, ok_trip_headroom
     - -0.178 V (11 of 11 missed), 0.066 V
     - 0.047 V, ff_m40_3v0; 0.051 V, ss_m40_3v0_rchigh

Node A's headroom with IN3 at the bottom of the range bounds any move of VREF downwards. The
sizing script prints it at 17 corners: with IN3 at 0.7 V, MP3 keeps 0.83 to 0.94 V above its
VDSAT plus 50 mV in ngspice (least at ff_85_3v6_rclow), against 0.87 to 0.96 V with the old
quad, whose VSG was higher (``make sizing`` on the working tree of this change, 2026-12-26).
The sizing script also prints the working minimum by hand as 1.1 V plus the quad's EKV VSG plus
the knee at which the hand tail loses 1 %, beside the supply bench's figures, and holds it
within 60 mV: it reads 8 to 28 mV high, most of it the hand VSG. Below that it prints OK's fall
less the working minimum at 17 corners on nominal devices and checks that the spread and the gap
between the rise and the fall fit the narrowest window.

Sizing script
-------------

design/cfdda/sizing.py reads the sizes from design/cfdda/sizes.toml (the netlist is typed by
hand from them; tests/test_sizing.py checks that the quad, the mirror, MN7, MN8, the long
p-unit, the cascodes MN6C and MPTAC and the diodes of CN and CPT in the netlist carry those
sizes) and the corners from the lock. At each corner it
extracts from the kit, through ngspice with the same model files and settings as signoff, each
geometry's VT0, slope factor n, specific current Is (k' follows) and lambda, fitting the EKV
interpolation exactly at a third of and three times the current the device carries. It then
solves the bias reference: MNB2's source sits Ip·RB above its body, so the drop on RB times the
body factor n_b equals VGS0(I1) - VGS0(Ip/8), where MNB1's current I1 is Ip plus the CTAT
branch's VC/RC (VC is MCT1's VGS0 at half of I1, from its own fit, and RC the kit resistor's
value at its current); the p-mirror's and the reading copy's channel-length modulation are
counted. ``make sizing`` (and ``make test``) runs it.

The tables of this section below the supply current come from its run at commit 353b00a
(2026-12-25), before the CTAT branch, when I0 was 0.492 uA at tt_27_3v3 by hand; the I0 and
supply-current figures come from its run at commit 1415a70 (in that commit's CI log,
2026-12-25), with the CTAT branch. At 1415a70 every comparison of the script passes, and its
plan targets read "none" missed.

- I0, hand against ngspice, at all 17 corners: within 3.3 % (worst ff_85_3v6_rchigh, -3.3 %;
  ss_m40_3v0_rchigh +0.5 %, ff_85_3v6_rclow +0.2 %), and the temperature slope within 1.0 %
  (section Bias reference). Before the body factor was counted the same solve read 24 % low;
  before the channel-length modulation, 2.7 to 9.9 % low (both with the multiplier alone).
- Operating point of the front end in the follower set-up at tt_27_3v3, ss_m40_3v0 and
  ff_85_3v6, hand against ngspice ``.op``, device by device: every ID within 15 %, VGS within
  60 mV and gm within 25 % (the stacks' gm is not compared). MN7 and MN8 sit in weak inversion
  (IC 0.01 to 0.13), where the square law is far off; the table says so, and the EKV figures
  still match. The first run of the comparison failed at ss_m40_3v0: the tails' long units
  carried 13 % less than their design current (0.165 uA against 0.192 uA), with their upper
  device 0.07 V short of saturation, because CPT (a W = 1 um, L = 8 um diode) left them too
  little source-drain voltage. CPT's diode is now W = 0.5 um, L = 16 um: the units carry 0.97 to
  0.98 of the diode's current, their upper device keeps 0.23 to 0.42 V above VDSAT, and the
  comparison passes at all three corners. The block's rows were run again at 17 corners after
  the change (table above).

- Supply current at rest at all 17 corners, in uA, from the budget in sizes.toml (in units of
  I0: the reference 2.5, its two branches and the CTAT branch's sense device at I0/2, the front
  end 18.25, the buffer's tails 4, its cascode biases 2, its two floating sources 1 each, the
  class-AB stacks I_SB together and the output pair I_SB, with I_SB = (2 + code/2) I0) and the
  hand I0, against ngspice's current for the block as a follower at code 4; within 5.4 % at
  every corner (commit 1415a70; at 353b00a, with the reference at 2 units, within 4.8 %):

  .. list-table::
     :header-rows: 1

     * - corner
       - clean, code 4
       - I_SB source x4
       - code 7
       - ngspice, code 4
     * - tt_27_3v3
       - 19.88
       - 32.86
       - 21.50
       - 20.19
     * - tt_m40_3v0
       - 18.32
       - 30.29
       - 19.82
       - 17.98
     * - tt_m40_3v6
       - 18.68
       - 30.88
       - 20.20
       - 18.74
     * - tt_85_3v0
       - 21.01
       - 34.74
       - 22.73
       - 21.26
     * - tt_85_3v6
       - 21.45
       - 35.46
       - 23.20
       - 21.97
     * - ss_m40_3v0
       - 18.68
       - 30.88
       - 20.21
       - 18.03
     * - ss_m40_3v6
       - 19.04
       - 31.48
       - 20.60
       - 18.78
     * - ss_85_3v0
       - 21.47
       - 35.48
       - 23.22
       - 21.46
     * - ss_85_3v6
       - 21.91
       - 36.22
       - 23.70
       - 22.16
     * - ff_m40_3v0
       - 17.96
       - 29.69
       - 19.43
       - 17.92
     * - ff_m40_3v6
       - 18.31
       - 30.26
       - 19.80
       - 18.70
     * - ff_85_3v0
       - 20.56
       - 33.98
       - 22.24
       - 21.06
     * - ff_85_3v6
       - 20.99
       - 34.69
       - 22.70
       - 21.77
     * - ss_m40_3v0_rclow
       - 22.14
       - 36.59
       - 23.94
       - 21.39
     * - ss_m40_3v0_rchigh
       - 16.15
       - 26.69
       - 17.47
       - 15.59
     * - ff_85_3v6_rclow
       - 25.63
       - 42.37
       - 27.72
       - 26.01
     * - ff_85_3v6_rchigh
       - 17.71
       - 29.28
       - 19.16
       - 18.73

  The widened I_SB source takes the block past 33 uA at eight corners (42.4 uA at
  ff_85_3v6_rclow), so the fault isb_source_widened has corners to fail; code 7 reaches
  27.7 uA at ff_85_3v6_rclow by hand, and the clean figure there is 25.6 uA (26.01 uA in
  ngspice), under the plan's aim of 27 uA. Before the CTAT branch these read 45.3, 29.5 and
  27.2 uA (27.19 uA in ngspice).

.. list-table:: The front end at tt_27_3v3, hand (EKV, I0 = 0.492 uA) against ngspice .op, per finger (``make sizing`` at commit 353b00a, 2026-12-25)
   :header-rows: 1

   * - device
     - IC
     - ID hand / ngspice (uA)
     - VGS hand / ngspice (V)
     - gm hand / ngspice (uS)
     - VDS - VDSAT (V)
     - note
   * - MP1
     - 22.74
     - 0.615 / 0.619
     - 1.449 / 1.436
     - 2.38 / 2.66
     - 1.972
     - 
   * - MP2
     - 22.74
     - 0.615 / 0.611
     - 1.449 / 1.436
     - 2.38 / 2.64
     - 0.852
     - 
   * - MP3
     - 22.74
     - 0.615 / 0.610
     - 1.449 / 1.435
     - 2.38 / 2.64
     - 1.163
     - 
   * - MP4
     - 22.74
     - 0.615 / 0.619
     - 1.449 / 1.436
     - 2.38 / 2.66
     - 1.971
     - 
   * - MN5
     - 20.29
     - 1.231 / 1.221
     - 1.119 / 1.120
     - - / 4.54
     - 0.112
     - stack, gm not compared
   * - MN6
     - 20.29
     - 1.231 / 1.221
     - 1.119 / 1.120
     - - / 4.54
     - 0.111
     - stack, gm not compared
   * - MN7
     - 0.03
     - 0.492 / 0.500
     - 0.811 / 0.809
     - 8.92 / 8.77
     - 0.833
     - square law off (IC = 0.03)
   * - MN8
     - 0.03
     - 0.492 / 0.500
     - 0.811 / 0.809
     - 8.92 / 8.77
     - 0.833
     - square law off (IC = 0.03)
   * - MPTAIL
     - 17.28
     - 0.246 / 0.246
     - 1.408 / 1.401
     - - / 0.72
     - 0.332
     - stack, gm not compared

- Offset at tt_27_3v3: the follower's output shift for 1 mV in series with each device's gates
  (the injected sensitivity), beside the hand coefficient (1 for a quad device, 2·gm_n/gm_p for
  a mirror device, gm_tail/gm_p for a tail, Rf·k·gm8 for MN7 and MN8, Rf·k·gm13 for MP12 and
  MP13), each times its device's σ(VT) from the plan's A_VT (12 mV·um for the pfet, 8.2 mV·um
  for the nfet). The hand and injected coefficients agree within 12 %, and the script and
  tests/test_sizing.py hold them within 35 %, which a factor of 2 fails. The total is σ = 3.31 mV, 3σ = 9.9 mV,
  against the row's 15 mV for \|mean\| + 3σ, without the buffer, the bias and any systematic
  offset; MN8, a single 10 um² unit, is the largest term.

  .. list-table:: Offset terms at tt_27_3v3 (``make sizing`` at commit 353b00a, 2026-12-25)
     :header-rows: 1

     * - device
       - hand coefficient
       - injected
       - σ(VT) (mV)
       - σ at the input (mV)
     * - MP1
       - 1.000
       - 0.998
       - 0.949
       - 0.947
     * - MP2
       - 1.000
       - 0.998
       - 0.949
       - 0.947
     * - MP3
       - 1.000
       - 1.000
       - 0.949
       - 0.949
     * - MP4
       - 1.000
       - 1.000
       - 0.949
       - 0.949
     * - MN5
       - 2.724
       - 2.629
       - 0.410
       - 1.078
     * - MN6
       - 2.724
       - 2.639
       - 0.410
       - 1.082
     * - tail A
       - 2.249
       - 2.257
       - 0.300
       - 0.677
     * - tail B
       - 2.249
       - 2.266
       - 0.300
       - 0.680
     * - MN7
       - 0.713
       - 0.706
       - 1.297
       - 0.915
     * - MN8
       - 0.713
       - 0.698
       - 2.593
       - 1.810
     * - MP12
       - 0.172
       - 0.194
       - 0.335
       - 0.065
     * - MP13
       - 0.172
       - 0.195
       - 0.671
       - 0.131

Node A, rx and the X loop
~~~~~~~~~~~~~~~~~~~~~~~~~

The script also prints, at all 17 corners, the figures that the plan's section Bandwidth and
stability asks of it. At each corner one ngspice deck runs the block as a follower, reads every
device on node A and on X at its operating point, moves each offset group's gates by 1 mV in
turn, and then holds the three inputs together at 0.7 V and at 1.1 V. The script finds the
devices on a node by its net in the netlist (on node A, MP3's and MN6C's drains and the gates of
MN7, MN8 and the slew detector MN9), so a change to the slew branch or to the buffer's nulling
resistors needs no edit, and a node that carries anything other than a kit transistor or a MIM
capacitor stops the run. The corners run three at a time, one ngspice each, and the whole
script took 61 s on three cores and 96 s on two (``make sizing`` at commit 353b00a, 2026-12-25; 145 s in the CI at commit 1415a70).

Each device's share of C_A is the kit's own intrinsic value at its operating point (ngspice's
``[cgg]`` for a gate, ``[cdd]`` for a drain), its gate overlaps and its junction
(``[capbd]``). BSIM4 keeps the overlaps out of ``[cgg]``, so the script computes them from the
model's cgso, cgdo, cgsl and cgdl at the device's bias, as BSIM4 does. They are 20 fF of the
136 fF at tt_27_3v3, and without them the sum read 15 % below the AC reading of the node (table
of checks below). MN7's four units and MN8 make 118 fF of C_A, and the slew detector MN9 14 fF.
The schematic gives no drain areas (the kit's default is ad = pd = 0), so its junctions are only
0.1 to 0.4 fF a drain. A development run with Aucor's 0.29 um drain strips (ad = 0.29 um · W)
gave MP3's and MN6C's drains 1.36 and 1.26 fF each, 3 fF more on node A (2 %), which the
extracted netlist will carry.

.. list-table:: Node A at tt_27_3v3, capacitance by device in fF (``make sizing`` at commit 353b00a, 2026-12-25)
   :header-rows: 1

   * - instance
     - terminal
     - intrinsic
     - overlap
     - junction
     - total
   * - XMP3_1
     - d
     - 0.02
     - 0.81
     - 0.42
     - 1.25
   * - XMP3_2
     - d
     - 0.02
     - 0.81
     - 0.42
     - 1.25
   * - XMN6C
     - d
     - 0.12
     - 1.28
     - 0.11
     - 1.51
   * - XMN7_1
     - g
     - 20.39
     - 3.16
     - 0.00
     - 23.54
   * - XMN7_2
     - g
     - 20.39
     - 3.16
     - 0.00
     - 23.54
   * - XMN7_3
     - g
     - 20.39
     - 3.16
     - 0.00
     - 23.54
   * - XMN7_4
     - g
     - 20.39
     - 3.16
     - 0.00
     - 23.54
   * - XMN8
     - g
     - 20.39
     - 3.16
     - 0.00
     - 23.54
   * - XMN9
     - g
     - 12.62
     - 1.60
     - 0.00
     - 14.22

The X node's impedance at the closed-loop corner follows from the plan's rx(f) ≈ R_X·f/f_x for
an integrating X loop of unity-gain frequency f_x, which gives \|rx(fc)\| = 2π·fc·C_A/(gm_in·gm7).
Here gm_in = gm3·gm4/(gm3 + gm4) is what the pair MP3/MP4 puts into node A, and
fc = 1/(2π·k·Rf·Cz) takes Cz as the kit gives it (15.19 pF at the nominal capacitor corner,
13.49 and 16.97 pF at the low and high ones). All gm are EKV figures. MN7 sits at IC 0.01 to
0.20, where the square law would read gm7 2.6 to 9.8 times high, and the script notes that.

The X-loop gain at DC is gm_in·R_A·gm7·(R_X' || Rf), the loop through MN7 with Z held, so that
OUT sits at AC ground. With Z free, the current-feedback path through MN8, Z and the buffer adds
far more at low frequency (85 dB at 1 kHz in the follower bench's probe). R_A is MP3's drain,
degenerated by MP4's source, against MN6C over MN6's stack. The first run took λ from the fits
(the drain from 1 V to 2 V, the gate 0.3 V above VT0) and read 154 at VREF at tt_27_3v3 against
ngspice's 223, just past its 30 % tolerance. MP3, MN6C and MN6 sit near their knees, MN6's lower
half in triode, where that λ reads 1.5 times too much for MP3 and 4 and 66 times too little for
MN6C and MN6's stack. The script now reads λ at each device's own VGS and VDS, from the hand
levels of A, TB, CN and MN6C's source, and reads 209 against 223.

The X loop's crossover and margin come from a nodal model of nodes A, X, Z and OUT. Node A has
R_A and C_A and is fed by the pair. X has R_X', C_X (MN7's and MP12's drains and MP4's gates,
whose coupling to TB counts by the share of X that TB does not follow), Rf to OUT and, at gain 8,
Rg = 2.86 kOhm. Z has Ro and Cz and is fed by MN8. The buffer is a follower of one pole, both
input pairs' gm over both Miller capacitors (2.53 pF together, from the kit), with the output
impedance (1/g_out)·s/(s + ω_b), g_out being the output pair's gm at I_SB; the buffer's gm are
I/(n·UT), as in weak inversion. Two parts of the model were found by breaking the loop in ngspice
on development benches of 2026-12-25. MP3's drain charge moves with its source and body on TB
(cds + cdb, 104 fF at tt_27_3v3), which puts a right-half-plane zero near 8 MHz into the current
into node A, and OUT's own impedance adds to Rf. With ngspice's own small-signal values in the
model, leaving out the zero raised the gain-1 margin from 55.5 to 74.3 degrees, and leaving out
OUT's impedance raised it to 70.8 degrees, where the Tian probe reads 59.0 degrees. Holding OUT
with 1 F in the ngspice copy likewise moved the probe's reading from 2.52 MHz and 59.0 degrees to
2.08 MHz and 72.5 degrees. The hand margins read 0.5 to 4.9 degrees below the follower and
gain benches' x_loop_pm_deg at every corner (table of the front end above).

.. list-table:: Node A, rx and the X loop, hand (``make sizing`` at commit 353b00a, 2026-12-25)
   :header-rows: 1

   * - corner
     - C_A (fF)
     - C_X (fF)
     - fc (kHz)
     - gm_in (uS)
     - gm7 (uS)
     - \|rx(fc)\| (Ohm)
     - 8·\|rx(fc)\| (kOhm)
     - X-loop gain at -200 / 0 / +200 mV
     - UGF (MHz) / margin, gain 1
     - UGF (kHz) / margin, gain 8
   * - tt_27_3v3
     - 136.0
     - 173.5
     - 131.0
     - 2.38
     - 35.67
     - 1316
     - 10.53
     - 270 / 209 / 173
     - 2.44 / 55.5
     - 239 / 59.6
   * - tt_m40_3v0
     - 138.0
     - 172.3
     - 131.0
     - 2.46
     - 36.07
     - 1278
     - 10.23
     - 309 / 217 / 172
     - 2.49 / 55.9
     - 244 / 60.3
   * - tt_m40_3v6
     - 138.0
     - 172.4
     - 131.0
     - 2.49
     - 36.83
     - 1238
     - 9.91
     - 314 / 221 / 176
     - 2.56 / 55.7
     - 252 / 61.1
   * - tt_85_3v0
     - 135.0
     - 174.2
     - 131.0
     - 2.35
     - 36.11
     - 1308
     - 10.46
     - 237 / 191 / 160
     - 2.47 / 55.5
     - 243 / 60.2
   * - tt_85_3v6
     - 135.1
     - 174.3
     - 131.0
     - 2.38
     - 36.83
     - 1270
     - 10.16
     - 240 / 193 / 162
     - 2.54 / 55.3
     - 250 / 61.0
   * - ss_m40_3v0
     - 137.1
     - 172.3
     - 131.0
     - 2.43
     - 36.04
     - 1287
     - 10.30
     - 309 / 218 / 174
     - 2.48 / 55.7
     - 243 / 60.1
   * - ss_m40_3v6
     - 137.2
     - 172.4
     - 131.0
     - 2.46
     - 36.80
     - 1247
     - 9.98
     - 314 / 222 / 178
     - 2.55 / 55.5
     - 250 / 60.9
   * - ss_85_3v0
     - 134.0
     - 174.2
     - 131.0
     - 2.32
     - 36.01
     - 1317
     - 10.54
     - 244 / 198 / 167
     - 2.47 / 55.3
     - 242 / 60.0
   * - ss_85_3v6
     - 134.1
     - 174.2
     - 131.0
     - 2.35
     - 36.73
     - 1279
     - 10.23
     - 247 / 201 / 169
     - 2.53 / 55.1
     - 249 / 60.7
   * - ff_m40_3v0
     - 138.8
     - 172.3
     - 131.0
     - 2.49
     - 36.10
     - 1270
     - 10.16
     - 310 / 216 / 170
     - 2.50 / 56.1
     - 246 / 60.5
   * - ff_m40_3v6
     - 138.9
     - 172.5
     - 131.0
     - 2.52
     - 36.86
     - 1230
     - 9.84
     - 314 / 220 / 174
     - 2.57 / 55.9
     - 253 / 61.3
   * - ff_85_3v0
     - 136.0
     - 174.3
     - 131.0
     - 2.38
     - 36.24
     - 1299
     - 10.39
     - 229 / 183 / 151
     - 2.48 / 55.6
     - 244 / 60.5
   * - ff_85_3v6
     - 136.2
     - 174.3
     - 131.0
     - 2.40
     - 36.96
     - 1260
     - 10.08
     - 232 / 185 / 153
     - 2.55 / 55.4
     - 251 / 61.2
   * - ss_m40_3v0_rclow
     - 137.3
     - 174.8
     - 147.5
     - 2.65
     - 42.17
     - 1139
     - 9.11
     - 348 / 254 / 206
     - 3.07 / 53.7
     - 311 / 62.8
   * - ss_m40_3v0_rchigh
     - 137.0
     - 170.0
     - 117.2
     - 2.26
     - 31.40
     - 1421
     - 11.37
     - 278 / 190 / 150
     - 2.08 / 56.9
     - 195 / 57.7
   * - ff_85_3v6_rclow
     - 137.1
     - 176.7
     - 147.5
     - 2.65
     - 43.84
     - 1094
     - 8.75
     - 244 / 197 / 163
     - 3.21 / 53.3
     - 328 / 64.4
   * - ff_85_3v6_rchigh
     - 135.5
     - 172.2
     - 117.2
     - 2.22
     - 31.79
     - 1416
     - 11.33
     - 213 / 168 / 137
     - 2.09 / 56.7
     - 198 / 58.3

Against the plan, the X-loop gain stays above 100 at every corner and at both ends of ±200 mV
(R10), least 137 at +200 mV at ff_85_3v6_rchigh, and the X loop's own margin stays above 45
degrees at gains 1 and 8 (R19). The plan's rule for rx is missed at every corner: \|rx(fc)\| reads
1.09 to 1.42 kOhm against the 625 Ohm that keeps eight times it under Rf/4, so at gain 8 it
counts 8.8 to 11.4 kOhm against 5 kOhm. In the same terms the gain-1 X loop crosses at 2.1 to
3.2 MHz, short of the 4·G·fc (3.8 to 4.7 MHz for G = 8) that the rule implies. The gain-8 phase
margin that the rule stands for is met on the schematic all the same (48.0 degrees or more at
17 corners in the gain bench). The plan therefore keeps the rule as information only and gates
on the margin (the row gain_phase_margin), and the sizing script prints the rule's figures under
a heading that says so and leaves them out of its list of missed plan targets.

Tail, MP3 and offset
~~~~~~~~~~~~~~~~~~~~

The figures of this subsection are of the quad of W = 4 um, L = 20 um and tail units of
W = 4 um; section Input headroom gives the tail and MP3 of the front end that replaced them.
The tail's hand figure takes CPT one diode below VDD, the cascode MPTAC in EKV (forward less
reverse current, so that it holds in triode) and the ten long units with λ read between their
own two source-drain voltages. At ss_m40_3v0, the plan's corner, it reads 0.254 % against
ngspice's 0.208 % (R18 asks at most 1 %). The first run read 0.015 % there, 14 times low, for
three reasons that the script now handles. CPT's narrow diode, fitted with 1 V on its drain,
read its VSG up to 0.1 V high (at tt_27_3v3), so it is fitted at 2 V. EKV's slope factor
overstated the cascode's body effect (its source sits about 0.5 V below VDD) by about 0.1 V, so
the cascode's threshold follows the kit's own body factor, measured at 0.5 V. And λ from 1 V
to 2 V gave half of the units' conductance at their knee.

Beyond the plan's corner the loss passes 1 % at ss_85_3v0 (1.34 % in ngspice) and reads 0.66 %
at tt_85_3v0. At 85 C and 3.0 V CPT's diode takes 2.19 V, so CPT sits at 0.81 V, the cascode is
in triode already at VREF (25 mV across it), and at 1.1 V the units' upper devices reach their
knee (VSD 0.299 V against a VDSAT of 0.297 V). The project's row tail_loss is judged at
ss_m40_3v0 only (R18), so no row fails, but the least room at the top of the common-mode range
is at the hot 3.0 V corners, not at the cold one. There the hand figure reads 44 % and 63 % high,
because the units' current falls steeply at the knee and the hand VSD is 16 mV low.

Node A sits at MN7's VGS (0.71 to 0.92 V) and TB one VSG above IN3, so with IN3 at 0.7 V MP3
keeps 0.87 to 0.96 V above its VDSAT plus 50 mV in ngspice (R20). The hand VDSAT is EKV's
2·UT·√(IC + 1/4) + 3·UT, which reads 16 to 51 mV below BSIM4's vdsat, and the hand VSG of the
quad reads 12 to 31 mV high (as in the operating-point table), so the hand margin reads 29 to
79 mV high. That is past its 60 mV tolerance at the eight corners at 85 C. It is judged at
tt_27_3v3, where it reads 50 mV high.

The offset from the injected sensitivities reads σ = 3.13 to 3.56 mV and 3σ = 9.4 to 10.7 mV
(worst ss_m40_3v0_rclow), with MN8 the largest term at every corner, and the hand coefficients
give a total 1 to 4 % above it. CPT in the table is the hand level; the offset is ngspice's
alone.

.. list-table:: Tail, MP3 and offset, hand / ngspice .op (``make sizing`` at commit 353b00a, 2026-12-25)
   :header-rows: 1

   * - corner
     - CPT (V)
     - tail loss at 1.1 V (%)
     - MP3 VSD (V)
     - MP3 VDSAT (V)
     - MP3 margin (V)
     - offset σ / 3σ (mV)
   * - tt_27_3v3
     - 1.323
     - 0.007 / 0.013
     - 1.338 / 1.326
     - 0.326 / 0.363
     - 0.963 / 0.913
     - 3.31 / 9.94
   * - tt_m40_3v0
     - 1.181
     - 0.114 / 0.095
     - 1.273 / 1.261
     - 0.245 / 0.266
     - 0.978 / 0.946
     - 3.32 / 9.97
   * - tt_m40_3v6
     - 1.772
     - 0.000 / 0.002
     - 1.276 / 1.265
     - 0.247 / 0.270
     - 0.979 / 0.945
     - 3.37 / 10.11
   * - tt_85_3v0
     - 0.867
     - 0.949 / 0.657
     - 1.402 / 1.380
     - 0.400 / 0.446
     - 0.953 / 0.884
     - 3.28 / 9.83
   * - tt_85_3v6
     - 1.450
     - 0.001 / 0.004
     - 1.407 / 1.385
     - 0.404 / 0.452
     - 0.953 / 0.883
     - 3.31 / 9.92
   * - ss_m40_3v0
     - 1.111
     - 0.254 / 0.208
     - 1.289 / 1.277
     - 0.247 / 0.268
     - 0.992 / 0.959
     - 3.33 / 9.98
   * - ss_m40_3v6
     - 1.701
     - 0.000 / 0.002
     - 1.292 / 1.281
     - 0.250 / 0.273
     - 0.993 / 0.958
     - 3.37 / 10.12
   * - ss_85_3v0
     - 0.769
     - 2.180 / 1.335
     - 1.420 / 1.398
     - 0.404 / 0.451
     - 0.967 / 0.897
     - 3.28 / 9.85
   * - ss_85_3v6
     - 1.351
     - 0.007 / 0.010
     - 1.426 / 1.403
     - 0.408 / 0.457
     - 0.968 / 0.897
     - 3.31 / 9.93
   * - ff_m40_3v0
     - 1.247
     - 0.032 / 0.033
     - 1.257 / 1.246
     - 0.242 / 0.263
     - 0.965 / 0.933
     - 3.32 / 9.96
   * - ff_m40_3v6
     - 1.839
     - 0.000 / 0.002
     - 1.260 / 1.250
     - 0.245 / 0.267
     - 0.965 / 0.932
     - 3.37 / 10.10
   * - ff_85_3v0
     - 0.958
     - 0.482 / 0.380
     - 1.384 / 1.362
     - 0.396 / 0.441
     - 0.938 / 0.871
     - 3.27 / 9.82
   * - ff_85_3v6
     - 1.542
     - 0.000 / 0.003
     - 1.389 / 1.367
     - 0.400 / 0.447
     - 0.939 / 0.870
     - 3.30 / 9.91
   * - ss_m40_3v0_rclow
     - 1.034
     - 0.503 / 0.431
     - 1.313 / 1.302
     - 0.265 / 0.293
     - 0.998 / 0.959
     - 3.56 / 10.68
   * - ss_m40_3v0_rchigh
     - 1.172
     - 0.115 / 0.089
     - 1.271 / 1.258
     - 0.233 / 0.249
     - 0.988 / 0.959
     - 3.17 / 9.50
   * - ff_85_3v6_rclow
     - 1.387
     - 0.008 / 0.009
     - 1.437 / 1.410
     - 0.439 / 0.490
     - 0.948 / 0.869
     - 3.54 / 10.63
   * - ff_85_3v6_rchigh
     - 1.657
     - 0.000 / 0.002
     - 1.353 / 1.336
     - 0.370 / 0.414
     - 0.934 / 0.872
     - 3.13 / 9.40

Against ngspice
~~~~~~~~~~~~~~~

At tt_27_3v3 the script checks each new figure against ngspice, on a copy of the block built
from its parts with a Tian probe at MP4's gate, as the follower bench builds it, and the tail at
ss_m40_3v0. C_A is read as Im(I/V)/ω from an AC current into node A at 100 MHz, where the X
loop's gain is down to 0.13. \|rx(fc)\| is V(X) over the part of an AC current into X that does
not leave through Rf, with the loop closed. The X-loop gain at DC is the probe's reading at 1 Hz
with Z held by 1 F, at V1 - V2 = -200, 0 and +200 mV. Each tolerance is tighter than a factor
of 2 or a swapped sign, and a figure past it makes the script exit non-zero, as the
operating-point table does. The script now judges the offset coefficients at tt_27_3v3 within
35 % as well, as the test already did.

.. list-table:: Hand against ngspice (``make sizing`` at commit 353b00a, 2026-12-25)
   :header-rows: 1

   * - figure
     - hand
     - ngspice
     - tolerance
     - check
   * - C_A (fF), AC into A at 100 MHz
     - 136
     - 135.9
     - 10 %
     - ok
   * - \|rx(fc)\| (Ohm), AC into X at 131.0 kHz
     - 1316
     - 1250
     - 25 %
     - ok
   * - X-loop gain at 1 Hz, Z held, -200 mV
     - 270.4
     - 253.3
     - 30 %
     - ok
   * - X-loop gain at 1 Hz, Z held, 0 mV
     - 209.3
     - 222.7
     - 30 %
     - ok
   * - X-loop gain at 1 Hz, Z held, +200 mV
     - 173.4
     - 174.2
     - 30 %
     - ok
   * - X-loop UGF (kHz), gain 1, Tian
     - 2442
     - 2513
     - 25 %
     - ok
   * - X-loop margin (degrees), gain 1, Tian
     - 55.48
     - 58.75
     - 10 degrees
     - ok
   * - X-loop UGF (kHz), gain 8, Tian
     - 239.1
     - 244.0
     - 25 %
     - ok
   * - X-loop margin (degrees), gain 8, Tian
     - 59.63
     - 62.21
     - 10 degrees
     - ok
   * - MP3 VDSAT (V), IN3 at 0.7 V, .op
     - 0.326
     - 0.363
     - 50 mV
     - ok
   * - MP3 margin (V), IN3 at 0.7 V, .op
     - 0.963
     - 0.913
     - 60 mV
     - ok
   * - tail loss at 1.1 V (%), ss_m40_3v0, .op
     - 0.254
     - 0.208
     - 40 %
     - ok

tests/test_sizing.py holds each tolerance just inside and just past it in both senses, the
choices of the larger tail loss, the thinner MP3 finger and the last falling crossing in either
order, the crossing and margin of a known two-pole loop, and the refusal of a missing Cz or
Miller capacitor, a resistor on node A, a garbled overlap value and a sizes file without its
cascodes. It also checks that the one-deck injections agree with one run for each group.

Not yet in the script: the off device's current at ±200 mV against the 3σ tail and mirror
imbalance, and the leakage of the off transistors at ff_85_3v6.

Slew
----

The X stage sources at most I(MP12) into X, so a rising input is slew-limited at
(I(MP13) + I_extra)/Cz, and the slew-enhancement branch supplies I_extra while MN7 carries less
than half of I(MP12). It is proportional, so that it cannot toggle on a ramp (design review
R25): its output is a fixed gain times the amount by which MN7's copy falls short of its
reference, and it carries no current at rest. The step bench (benches/cfdda/step.sp) prints
both edges of a 200 mV follower step, their 1 % settling, the hand value of the rising slew
from the branch's reference current and a kit MIM of Cz's size beside the block, and the OUT
ripple on ramps at 0.4, 1, 2 and 3 times the branch's threshold rate I0/(2 Cz), over
400 mV (0.7 V to 1.1 V).

Three gains were tried (the mirror MDM of two, four and eight units), on the step bench at
tt_27_3v3 and then at 17 corners for the one kept:

- Gain eight, up to 2 I0 into Z, which the plan's 0.75 uA at the slow corner needs: on the ramp
  at three times the threshold the block oscillated, OUT - IN1 swinging between about 120 mV and
  820 mV (tt_27_3v3). While the branch works it adds its gain to MN8's in the current-feedback
  loop, about five times here, which takes the crossover far above the buffer's.
- Gain four: 22 mV on that ramp by the first, plain definition of ripple below.
- Gain two, kept until the flatter reference (end of this section): the rising edge of a
  200 mV step reads 1.04 of its hand value at
  tt_27_3v3 and ss_m40_3v0_rchigh (row slew_vs_hand). The branch idles (about 10 pA at most) on
  the ramps at 0.4 and 1 times the threshold and carries 0.08 to 0.17 uA at 2 times and 0.16 to
  0.36 uA at 3 times. OUT ripple reads 0.03 to 1.28 mV at every ramp and corner (worst
  ss_m40_3v6, 3 times), so the row slew_branch_ripple (2 mV) is met on the schematic.

The ripple is the peak-to-peak of OUT - IN1 about its own least-squares line over the second
half of each ramp. The first definition, the plain peak-to-peak of OUT - IN1 there, read 5.7 to
11.9 mV at 3 times the threshold: that ramp (1.5 I0/Cz) equals the largest slew with this gain,
(I0 + I0/2)/Cz, so OUT falls steadily behind, which is slew limitation, not ripple. The bench
still prints that figure as lag_change_mv. The new definition still fails the gain-eight branch:
56.3 mV at 3 times and 25.7 mV at 2 times (tt_27_3v3), where the plain figure read 57.7 and
25.4 mV.

The falling edge of a 200 mV step is not slew-limited: MN7 and MN8 sink freely, and the edge is
the loop's linear settle (61 mV/us from 10 % to 90 % at tt_27_3v3, 2.6 us, about 2.2 time
constants of the 130 kHz crossover). The rising edge is slew-limited at 49 mV/us there, so the
falling edge is faster at 16 corners (1.04 to 1.77 times), but at ff_85_3v6_rclow the rising
edge reads 80.8 mV/us against 70.2 mV/us falling (0.87), and the row falling_edge_faster is not
met there. Gain eight made the rising edge faster than the falling one at tt_27_3v3 too (0.69).

The cause is in the kind of branch, not in its gain. Over the 17 corners the rising edge spans
29.1 mV/us (ss_m40_3v0_rchigh) to 80.8 mV/us (ff_85_3v6_rclow), 2.78 times, because it follows
I0/Cz: I0 spans 0.314 to 0.704 uA and Cz 16.97 to 13.49 pF. The falling edge follows the
crossover, 1/(2π k Rf Cz), in which only Cz moves, and spans 51.4 to 70.2 mV/us, 1.37 times
(``signoff sim signoff/cfdda.toml step --schematic`` of 2026-12-25). The branch also starts as
soon as MN7 carries less than half of I(MP12), while X - OUT is still above I(MP12)·Rf/2 (20 mV
at tt), and there its gain adds to MN8's, so the end of the rising edge runs on a faster loop
than the falling edge. Without that boost, the rising edge at ff_85_3v6_rclow would slew at
78 mV/us only until the linear rate caught up, at about 80 mV from the end, and take 2.7 us from
10 % to 90 % (59 mV/us, by hand), against the 2.0 us measured.

The wake-up pulls the other way. On a development bench (gain 8, IN1 at 1.1 V, PD released with
Z at VSS, OUT timed to within 1 % of 2.5 V, the poly nulling resistors, 2026-12-25) the block
woke in 106.6 us at ss_m40_3v0_rchigh, 84.5 us at ss_m40_3v0, 66.3 us at tt_27_3v3 and 43.0 us
at ff_85_3v6_rclow, against the 100 us of the wake_time row. A branch whose largest current
follows I0 must therefore be strong enough at ss_m40_3v0_rchigh and weak enough at
ff_85_3v6_rclow at once, and the 2.78 times between them leaves no such size, whatever its gain.

Part of the wake-up is not slew at all: at ss_m40_3v0_rchigh, Z leaves VSS only about 11 us
after PD falls, because PT, the gate node of the tails, MP12, MP13 and the slew reference (some
thirty long p-units) is driven by a single n-unit, and glides from 2.21 V to 1.57 V over about
25 us after power-down (same run), with I(MP13) following it. The power-down step takes that up
with the wake-up bench.

Two more branches were tried on the development bench and the step bench (same models and
settings, 2026-12-25), and neither is kept:

- A branch driven by the X loop's input error instead of MN7's copy: a small second quad
  (pfets of W = 4 um, L = 8 um on tails of one long p-unit each) whose excess of I(MQ2) over
  1.25 I(MQ3) is returned into Z eight times (and, in a second version, four times). With a slope
  below 1/(k·Rf) at every corner, Z can never get more current than the linear loop would give it
  at the same error. It held the falling edge faster at ff_85_3v6_rclow (1.14 with the gain of
  four, 1.003 with eight: after the slew, MN7 stays off for about 0.8 us while node A recovers,
  and Z keeps I(MP13) longer than the linear loop would), but the wake-up took 114.9 and
  102.9 us at ss_m40_3v0_rchigh, because at gain 8 the X loop's error is an eighth of OUT's and
  the branch fades out over the second half of the climb, and its dead zone let OUT's lag keep
  growing through the ramp at three times the threshold: 2.1 to 9.0 mV and 6.3 to 16.9 mV by
  the ripple definition above at tt_27_3v3, ff_85_3v6_rclow and ss_m40_3v0_rchigh, against
  2 mV.
- The present branch with a gain of one (MDM of one unit, up to I0/4 into Z): every slew row
  holds at 17 corners (falling_edge_faster 1.042 at worst, at ff_85_3v6_rclow; ripple 0.86 mV;
  slew_vs_hand 1.045 and 1.049; ``signoff sim signoff/cfdda.toml step --schematic`` with the
  bench's hand value at (I0 + I0/4)/Cz), but the wake-up slows to 123.9 us at
  ss_m40_3v0_rchigh and 97.8 us at ss_m40_3v0, against 106.6 and 84.5 us with the gain of two.

With the old reference the gain of two stayed, because the wake_time row is the specification's
and falling_edge_faster is the project's own, and because the gain of two needed the least from
the power-down step: with PT's settling (above) taken out of the wake-up it would have been near
97 us at ss_m40_3v0_rchigh by the runs above, where the gain of one would still have needed a
wake-up boost of its own. Falling_edge_faster was listed unmet with its best figure, 0.87, and
4.9 to 11.5 us rising and 3.9 to 7.7 us falling were the 1 % settling times of a 200 mV step
(``signoff sim signoff/cfdda.toml step --schematic`` of 2026-12-25, old reference).

The flatter reference (section Bias reference) narrows I0's spread from 2.25 to 1.59 times, and
with it the rising slew's: 32.4 mV/us (ss_m40_3v0_rchigh) to 63.8 mV/us (ff_85_3v6_rclow), 1.97
times, against a falling edge of 53.5 to 70.1 mV/us, with the gain of one. The same development
bench as above (gain 8, IN1 at 1.1 V, PD released with Z at VSS, OUT to within 1 % of 2.5 V, at
all 17 corners, 2026-12-25) woke the block in 81.0 us at worst with the gain of two and in
93.8 us with the gain of one, both at ss_m40_3v0_rchigh (106.8 us with the old reference and the
gain of two, in the same run). The new reference therefore lets the gain of one meet both, and
the branch is back to it: MDM is one unit of MD, up to I0/4 into Z, and the step bench's hand
value is (I0 + I0/4)/Cz. On the step bench at 17 corners (``signoff sim signoff/cfdda.toml step
--schematic`` on a copy of the tree with this circuit, 2026-12-25) falling_edge_faster reads 1.098 at worst
(ff_85_3v6_rclow) to 1.652, slew_branch_ripple 0.89 mV at worst (ss_85_3v0), slew_vs_hand 1.043
and 1.046, and a 200 mV step settles to 1 % in 5.3 to 9.8 us rising and 3.7 to 6.3 us falling.
With the gain of two the new reference had left falling_edge_faster at 0.917 (ff_85_3v6_rclow,
spec group on a copy of the tree). The wake-up's 6.2 us of room at ss_m40_3v0_rchigh is thin:
the powerdown bench (plan step 4) times the same case through the controller, and node A's and
Z's layout capacitance (plan step 5) will slow it.

Offset
------

benches/cfdda/offset.sp is the follower at VREF with every input at VREF; it prints vos_mv,
OUT minus IN1 at the operating point. The noise gain is one, so this is the input-referred
offset, and it includes what the X stage's copies put through Rf. The locked row
offset_3sigma samples mismatch 40 times with fixed seeds at tt_27_3v3, ss_m40_3v0 and
ff_85_3v6 and holds mean ± 3σ within ±15 mV. signoff draws the same seeds, 1 to 40, at each
corner, so the three corners see the same devices and their figures are not independent.

40 samples (the faults group's clean run in ``signoff run signoff/cfdda.toml --only faults``
on a copy of the tree, 2026-12-25, read by design/cfdda/mcstats.py; the spec group's figure
is the same, -14.142 mV) and the sizing script's σ from its injected sensitivities (``make
sizing``, the run in section Sizing script), with the nominal offset (no mismatch; ngspice on
the offset deck with signoff's model header for the corner and the same options, development
run of 2026-12-25):

.. list-table::
   :header-rows: 1

   * - corner
     - nominal (mV)
     - mean (mV)
     - σ (mV)
     - mean - 3σ (mV)
     - mean + 3σ (mV)
     - sizing script σ (mV)
   * - tt_27_3v3
     - -0.961
     - -1.058
     - 4.214
     - -13.701
     - 11.584
     - 3.31
   * - ss_m40_3v0
     - -0.674
     - -0.748
     - 4.184
     - -13.301
     - 11.805
     - 3.33
   * - ff_85_3v6
     - -1.299
     - -1.414
     - 4.243
     - -14.142
     - 11.314
     - 3.30

The row is met at every corner, worst -14.14 mV at ff_85_3v6, 0.86 mV inside the limit.
design/cfdda/mcstats.py reads each sample's log and prints the count, mean, σ (n - 1) and
mean ± 3σ; it fails on a missing log, a missing, doubled, garbled or non-finite value and on
a log with an ngspice error, which signoff voids (tests/test_mcstats.py, with a case of four
samples computed by hand). Its mean ± 3σ equals signoff's own 3sigma figures for the same
samples: -14.1420 and 11.3139 mV at ff_85_3v6 over 40 samples here, and -11.7940 and
9.9977 mV at tt_27_3v3 over 500 (below).

``make mc500`` runs the same bench under 500 samples at tt_27_3v3 and ss_m40_3v0, outside CI
(seeds 1 to 500; the first 40 are CI's), and design/cfdda/mcstats.py prints the figures
(``make mc500`` of 2026-12-25):

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - mean (mV)
     - σ (mV)
     - mean - 3σ (mV)
     - mean + 3σ (mV)
     - sizing script σ (mV)
   * - tt_27_3v3
     - 500
     - -0.898
     - 3.632
     - -11.794
     - 9.998
     - 3.31
   * - ss_m40_3v0
     - 500
     - -0.587
     - 3.620
     - -11.446
     - 10.272
     - 3.33

The whole run took 3 min 10 s of wall time on six cores, which another run shared. Before
the option noopiter (section Models) 2 of the 500 samples at ss_m40_3v0 gave an ngspice error and the run could not be
read; with it every sample runs.

The three σ figures differ, and the 40-sample one most. The gap comes apart as follows, from
two development runs at tt_27_3v3 with the same models and options (a copy of the block
flattened to its 192 transistors, 1 mV put in series with each gate in turn, one
``.op`` a device; and the kit's own draws of each device's threshold shift, read back as each
instance's delvto in every sample of the 500 and less its nominal value):

- The sizing script counts the twelve groups of the front end and treats each series stack
  (MN5's and MN6's two halves, the long p-units' two devices) as one device of the whole
  area. Every one of the 192 transistors, each with the kit's own σ(VT) =
  8.2 mV·um/√(WL) (nfet) or 12 mV·um/√(WL) (pfet), gives 3.38 mV instead of 3.31. The
  upper half of MN5 and MN6 carries 1.73 mV per mV at the output and the lower half 0.90,
  so the stack is not one device (1.13 mV each instead of 1.08; the tails' long units 0.73 mV
  each instead of 0.68). The mirror's cascodes MN5C and MN6C add 0.16 mV each, the bias
  0.05 mV and the buffer 0.004 mV, all in quadrature.
- The draws themselves match the kit's σ(VT): their spread over the 40 samples, device by
  device, is 1.007 of the formula on average (1.012 for the nfets, 1.004 for the pfets). But
  in the first 40 samples the largest terms happen to be drawn wide (MN8 1.09, the upper
  halves of MN5 and MN6 1.06 and 1.05), and the linear sum over those 40 draws reads
  σ = 4.04 mV; over the 500 draws it reads 3.51 mV.
- The rest is the response's departure from a linear sum: sample by sample, the linear
  prediction from the draws misses the simulated offset by 0.25 mV rms over the 40 samples and
  0.24 mV over the 500, which takes 4.04 to 4.21 mV and 3.51 to 3.63 mV.

So the 40-sample σ reads 1.16 times the 500-sample one because of its own draws (a 40-sample
σ has a standard error of about 11 %), and the 500-sample σ reads 1.10 times the script's:
2 % from devices and stack halves that the script does not split, 4 % from the draws of
those 500 seeds (a 500-sample σ has a standard error of about 3 %), and 3.5 % from the
non-linear response. The sampled means sit within 0.12 mV of the nominal offset at each
corner.

The fault ``quad_device_shrunk`` (tests/faults/quad_device_shrunk.patch) draws both fingers of
MP1 at W = 2 um instead of 4 um and keeps L = 20 um, as design review R5 asks. Its current
density then doubles against MP2's, and the offset's mean moves to 146.1 mV at tt_27_3v3,
103.6 mV at ss_m40_3v0 and 182.2 mV at ff_85_3v6 (σ 9.0 to 10.4 mV), so offset_3sigma fails
at every corner, worst 213.3 mV at ff_85_3v6 (the faults group of the same run). signoff
judges the fault on the schematic item, so it is a ``[[fault]]`` that CI runs.

Gain error under mismatch
-------------------------

The project row gain_error_mismatch (design review R23) runs the difference bench under 40
fixed-seed samples at tt_27_3v3, ss_m40_3v0 and ff_85_3v6 and holds mean + 3σ of
gain_error_pct, the worst gain error of the bench's sweeps and settled steps, to 3 %
(``signoff sim signoff/cfdda.toml difference --schematic --samples 40 --corner C``,
2026-12-25, read by design/cfdda/mcstats.py):

.. list-table::
   :header-rows: 1

   * - corner
     - nominal (%)
     - mean (%)
     - σ (%)
     - mean + 3σ (%)
   * - tt_27_3v3
     - 0.238
     - 0.359
     - 0.201
     - 0.961
   * - ss_m40_3v0
     - 0.188
     - 0.548
     - 0.296
     - 1.437
   * - ff_85_3v6
     - 0.335
     - 0.362
     - 0.198
     - 0.955

The row is met at every corner, worst 1.44 % at ss_m40_3v0 against 3 %. The nominal column
is the same bench without mismatch, the row gain_error's own runs.

The hand check of section Sizing runs (the tail and the mirror imbalance both at 3σ, in the
same sense) read up to 1.68 % at ss_m40_3v0, above the sampled 1.44 % there, as a corner case
of two draws at 3σ should. gain_error_pct is the worst magnitude of the bench's points, so its
samples lie on one side of zero and mean + 3σ is only an estimate of their upper tail.

Output swing
------------

benches/cfdda/swing.sp is the non-inverting amplifier of design review R2: Rf = 20 kOhm from
OUT to X, Rg = 1.3 kOhm from X to VREF (a gain of 16.4), 100 kOhm to VREF on OUT, IN2 and IN3
at VREF. IN1 at VREF + 0.2 V asks OUT for 4.2 V and at VREF - 0.2 V for -2.4 V, so OUT
saturates at every supply, while X, which then divides the saturated OUT, stays within VREF ±
0.2 V (1.028 to 1.065 V at the top, 0.7007 V at the bottom). A gain of 12, the least that R2
allows, would ask only 3.3 V of OUT at the top, which a 3.6 V supply can almost give, so the
bench would read the input rather than the swing there. At the top OUT sources about 137 uA
into Rf, Rg and the load at 3.6 V, the plan's 140 uA.

``signoff sim signoff/cfdda.toml swing --schematic`` of 2026-12-25: high_headroom_v (VDD
minus OUT) reads 33.4 to 57.7 mV, worst at ss_85_3v6, and low_headroom_v 5.9 to 12.6 mV,
worst at ss_85_3v0, against 300 mV for both rows. The output device is in triode there, MP26
(W = 40 um, L = 1 um) at the top with PG driven to 0.02 V, and MN27 (W = 20 um) at the bottom
with NG at 3.19 V (tt_27_3v3, the same deck on a development run with printed gates).

The study that R2 asks for runs outside CI: ``python design/cfdda/swing_study.py`` copies the
project once for each variant, makes both devices of MN6 1 % narrow or 1 % wide, or gives the
swing deck gmin = 1e-12 (ngspice's default) or 1e-15, runs the swing bench at all 17 corners,
and fails if a figure moves by 10 mV or more (tests/test_swing_study.py). Its run of
2026-12-25:

.. list-table::
   :header-rows: 1

   * - variant
     - largest move of high_headroom_v (mV)
     - largest move of low_headroom_v (mV)
   * - MN6 1 % narrow
     - +0.003 (ff_85_3v6_rclow)
     - -0.056 (ss_85_3v0)
   * - MN6 1 % wide
     - -0.002 (ff_85_3v6_rclow)
     - +0.056 (ss_85_3v0)
   * - gmin 1e-12
     - 0.000
     - 0.000
   * - gmin 1e-15
     - -0.001 (ss_85_3v6)
     - -0.001 (tt_85_3v6)

Every figure moves by less than 0.06 mV, against 10 mV. The figures no longer hang on the
mirror's mismatch or on gmin, because in this set-up the loop is driven far into saturation
and the output pair sits in triode against its rail, which R2's follower set-up did not do.

Supply rejection
----------------

benches/cfdda/psrr.sp puts 1 V of AC on VDD of the follower at VREF and prints psrr_db, the
supply's AC over OUT's at 1 kHz. ``signoff sim signoff/cfdda.toml psrr --schematic`` of
2026-12-25 reads 84.8 dB (ss_85_3v0) to 90.8 dB (ss_m40_3v0_rclow), against the stretch row's
50 dB.

Trim codes
----------

benches/cfdda/trim.sp sets TRIM to each code 0 to 7 in turn in the follower at VREF and prints,
for each, the supply current iq_ua, the output pair's standby current (the mean of MP26's and
MN27's drain currents) against the plan's I_SB(code) = 1.0 uA + code × 0.25 uA as
isb_error_pct (the stretch row trim_tracking), the same current against the block's own I_SB
(the two class-AB stacks' currents added) as own_error_pct, and pm_deg, the current-feedback
loop's phase margin measured as in the follower bench. Two project rows hold every code:
trim_phase_margin (at least 45 degrees, the plan's goal for every code, design review R9) and
trim_quiescent_current (at most 30 uA, which the plan's budget asks of code 7 too).

``signoff sim signoff/cfdda.toml trim --schematic`` of 2026-12-25, at all 17 corners and
all eight codes:

- trim_phase_margin: 59.6 degrees at worst, at code 0 at ss_m40_3v0_rchigh (R9's case), and
  78.4 degrees at most; at every corner the least margin is code 0's. No code misses the goal
  of 45 degrees.
- trim_quiescent_current: 9.94 uA (code 0, ss_m40_3v0_rchigh) to 29.69 uA (code 7,
  ff_85_3v6_rclow), 0.31 uA inside 30 uA. The sizing script's budget reads 29.49 uA there at
  code 7. At code 4 the bench reads the follower bench's figures (18.29 uA at tt_27_3v3,
  27.19 uA at ff_85_3v6_rclow).
- trim_tracking (stretch): isb_error_pct reads -42.0 % (code 7, ss_m40_3v0_rchigh) to
  +146.6 % (code 0, ff_85_3v6_rclow), and 67 of the 136 figures lie outside ±30 %. Two things
  add up there. The block's own I_SB follows I0, so at code 0 it is 0.63 uA
  (ss_m40_3v0_rchigh) to 1.43 uA (ff_85_3v6_rclow) against the plan's 1.0 uA, and at code 7
  1.67 to 3.81 uA against 2.75 uA (0.97 and 2.59 uA at tt_27_3v3): I0's spread of 0.65 to 1.47
  alone takes the extreme corners past ±30 %. And the output pair carries more than that
  I_SB by a part that does not grow with the code: own_error_pct reads -6.1 % to +75.6 %,
  largest at code 0 and at 85 C (at tt_27_3v3 the pair carries 1.46 uA on 0.97 uA at code 0
  and 2.87 uA on 2.59 uA at code 7). The row stays missed on the schematic. A reference with a
  smaller corner spread, the plan's lever for the current budget too, would take the first
  part. The second is the class-AB loop's: VSG(MSP1) + VSG(MSP2) = VSG(MB1) + VSG(MP26) sets
  the pair's current near I_stack²/I(MB1) where the devices are weak, and MB1's current is
  not a fixed share of I_SB. On a development run at tt_27_3v3 (the trim deck with the loop's
  currents printed) MB1 carried 0.16 uA on a stack current of 0.49 uA at code 0 and 0.57 uA
  on 1.31 uA at code 7, so I_stack/I(MB1) falls from 3.0 to 2.3 while the pair's current over
  the block's I_SB falls from 1.50 to 1.11, in nearly the same proportion. A control whose own
  current follows I_SB would take that part; it is not tried yet.

The fault ``isb_source_widened`` (tests/faults/isb_source_widened.patch) draws every unit
source of I_SB four times as wide (W = 16 um, L = 4 um), the always-on units and the switched
weights alike. At code 4 the block then draws 20.9 uA (ss_m40_3v0_rchigh) to 48.4 uA
(ff_85_3v6_rclow), past 30 uA at 9 of 17 corners (32.7 uA at tt_27_3v3), so
quiescent_current fails (the faults group of the same run as above). The sizing script's
budget reads 20.0 to 45.3 uA for the same fault, 4 to 11 % below ngspice.

Power-down, OK and the controller
---------------------------------

The block is enabled and trimmed through a small controller, design/cfdda/cfdda_ctrl.v, which
the system clocks. It takes an enable request, OK from the block and a requested trim code, all
three asynchronous, and gives the block PD and TRIM[2:0] and the system a ready flag.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk, rst_n
     - input
     - clock (32 kHz in the benches) and asynchronous reset
   * - en
     - input
     - enable request, through two flops; PD is its registered complement, high out of reset
   * - ok
     - input
     - the block's OK; low clears ready and its count at once, and its release is synchronised
   * - req2, req1, req0
     - input
     - requested trim code, through two flops and a register
   * - pd
     - output
     - the block's PD
   * - t2, t1, t0
     - output
     - applied trim code, 4 out of reset, moved one LSB a clock towards the request
   * - ready
     - output
     - high READY_COUNT (4) clocks after OK is seen high with PD low

The count starts from OK, not from PD, so a slow supply ramp cannot raise ready early, and
READY_COUNT with two clocks of synchroniser gives six clock edges, 187.5 us at 32 kHz, above the
slowest wake-up below. Icarus runs the controller's own testbench (tests/cfdda_ctrl_tb.v, 13
cases, in pytest with seven deliberate-bug patches that each must make named cases fail).
``make`` builds it with Verilator through ngspice's vlnggen into build/ctrl/cfdda_ctrl.so, and
the benches powerdown, powerup and trim_step run it inside ngspice through d_cosim, with
adc_bridge and dac_bridge between it and the block and its clock from a digital oscillator
(section Sign-off time). Verilator orders a model's ports for
d_cosim with the edge-sensitive inputs first, so the module lists its inputs in that order and
every Verilator release gives the decks the same port list (a test reads the generated header).
Verilator starts every flop at 0 until the reset edge, so the benches hold PD high themselves
over the first microsecond.

**OK detector** (subcircuit ``cfdda_ok``, in cfdda.spice). A replica of one input finger and of
its tail runs at about I0/8. The tail is a long p-unit narrowed to W = 2 um on PT with its
cascode on CPT, and the input (W = 1 um, L = 19 um, body on its source, the current density of a
quad finger) has its gate at VX. A 2:1 n-mirror sinks half the replica current from OKN against
a reference on PT, so OK is high while the replica keeps about 87 % of its current. The mirror's
units are three nfets of W = 1 um, L = 20 um in series, and the reference is five pfets of
W = 2.22 um, L = 20 um and one of L = 1.5 um in series. These long devices run in strong
inversion, so their mismatch moves the comparison by 1 to 2 %, well inside its margin of about
12 %.

OKB, an inverter of OKN, feeds the output, OK = NOR(NOT OKB, OFF), and also drives XOHS, which
shorts the reference's short device while OKN is high. That raises the reference by 1.5 %, so
OK rises a little above the VDD where it falls. Because the feedback takes its gate from the
inverter that the output sees, the loop regenerates wherever OKB is between the levels, and
neither OKB nor OK can rest there. OFF, high while the reference is off and in power-down, holds
OKN at VDD and OK low.

VX is a diode of twelve nfets of W = 1 um, L = 20 um in series, fed with I0/8 by eight p-units in
series on PB. It is 1.41 V at tt_27_3v3 and rises by 62 mV from -40 C to 85 C at tt, with I0 and
the diode's own small slope, about what the replica needs to follow the input stage over
temperature. VX moves by about 0.3 V for an e-fold of its current, so the bias distribution's
mismatch reaches the trip far less than through I0 times a resistor, which moves by the whole
1.4 V. The detector draws 0.17 uA at tt_27_3v3, 0.15 uA at ss_m40_3v0_rchigh and 0.21 uA at
ff_85_3v6_rclow (operating points of the block as a follower with a meter on the detector's
supply, ``signoff sim`` on a copy of the working tree of this change, 2026-12-26).

**Working minimum and trip point.** The working minimum is the lowest VDD at which each input
tail, with the inputs at 1.1 V, keeps within 1 % of its current with the inputs at VREF (the
tail_loss row's criterion). The supply bench reads it and OK's trip points on slow ramps of VDD
(3.6 V to 2.3 V and back over 2 ms each), and the sizing script prints the same figures at all
17 corners; a test holds the ramp's working minimum to DC operating points at tt_27_3v3 within
10 mV. The plan asks for the trip point between the working minimum and 3.0 V. The supply bench
with nominal devices, ``signoff run signoff/cfdda.toml`` on eight cores on a copy of the
working tree of this change, 2026-12-26 (volts, and OK's fall less the working minimum in mV):

.. list-table::
   :header-rows: 1

   * - corner
     - working minimum
     - OK falls
     - OK rises
     - fall less minimum
   * - tt_27_3v3
     - 2.698
     - 2.784
     - 2.807
     - +86
   * - tt_m40_3v0
     - 2.727
     - 2.800
     - 2.822
     - +74
   * - tt_85_3v0
     - 2.670
     - 2.768
     - 2.794
     - +98
   * - ss_m40_3v0
     - 2.777
     - 2.895
     - 2.916
     - +118
   * - ss_85_3v0
     - 2.724
     - 2.873
     - 2.901
     - +149
   * - ff_m40_3v0
     - 2.677
     - 2.709
     - 2.732
     - +33
   * - ff_85_3v0
     - 2.617
     - 2.664
     - 2.687
     - +47
   * - ss_m40_3v0_rclow
     - 2.815
     - 2.969
     - 2.992
     - +154
   * - ss_m40_3v0_rchigh
     - 2.749
     - 2.836
     - 2.861
     - +88
   * - ff_85_3v6_rclow
     - 2.668
     - 2.765
     - 2.787
     - +97
   * - ff_85_3v6_rchigh
     - 2.579
     - 2.589
     - 2.615
     - +10

OK falls 10 to 154 mV above the working minimum and rises 8 mV or more below 3.0 V
(ss_m40_3v0_rclow), so ok_trip_over_working_min and ok_trip_headroom are met on nominal devices,
with little to spare at ff_85_3v6_rchigh and ss_m40_3v0_rclow. The rise lies 21 to 28 mV above
the fall on these 2 ms ramps. Of that gap 6.7 to 6.9 mV is the detector's hysteresis (the bench
ok_mismatch in its full form, 0.02 V/ms each way, ``make benches-full BENCH=ok_mismatch`` at
tt_27_3v3, ss_m40_3v0_rclow and ff_85_3v6_rchigh on the working tree of this change,
2026-12-26); the rest is the lag of the ramp.

**Under mismatch.** The trip moves with each part's devices by 34 to 39 mV (one sigma), about 30
mV of it from the bias reference's PB diode and core through VX's current and the replica's, 7
mV from the detector's own devices and 8 mV from PT's diode (ss_m40_3v0, each group's mismatch
alone, on a copy of the netlist). The working minimum moves with the same bias, so the fall less
the working minimum spreads less, by 13 to 17 mV. The supply bench under 40 fixed-seed mismatch
samples at each of its corners (``signoff sim signoff/cfdda.toml supply --schematic --samples
40`` on the working tree of this change, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - corner
     - working minimum, sigma
     - fall, sigma
     - fall less minimum: mean, sigma, least
     - parts rising above 3.0 V
     - parts falling below their minimum
   * - tt_27_3v3
     - 24 mV
     - 36 mV
     - 85, 15, +52 mV
     - 0
     - 0
   * - tt_m40_3v0
     - 24 mV
     - 34 mV
     - 73, 14, +44 mV
     - 0
     - 0
   * - tt_85_3v0
     - 25 mV
     - 38 mV
     - 96, 16, +62 mV
     - 0
     - 0
   * - ss_m40_3v0
     - 24 mV
     - 35 mV
     - 116, 14, +85 mV
     - 1
     - 0
   * - ss_85_3v0
     - 25 mV
     - 39 mV
     - 149, 16, +114 mV
     - 1
     - 0
   * - ff_m40_3v0
     - 24 mV
     - 34 mV
     - 32, 13, +3 mV
     - 0
     - 0
   * - ff_85_3v0
     - 25 mV
     - 37 mV
     - 46, 15, +12 mV
     - 0
     - 0
   * - ss_m40_3v0_rclow
     - 25 mV
     - 36 mV
     - 153, 15, +123 mV
     - 14
     - 0
   * - ss_m40_3v0_rchigh
     - 23 mV
     - 34 mV
     - 88, 14, +57 mV
     - 0
     - 0
   * - ff_85_3v6_rclow
     - 26 mV
     - 39 mV
     - 95, 16, +60 mV
     - 0
     - 0
   * - ff_85_3v6_rchigh
     - 24 mV
     - 36 mV
     - 9, 15, -24 mV
     - 0
     - 11

At ss_m40_3v0_rclow the highest working minimum, 2.815 V, leaves the narrowest window, and the
fall there sits 154 mV above it on nominal devices, so the spread does not fit: OK rises above
3.0 V in 14 of the 40 parts. At ff_85_3v6_rchigh the fall sits only 10 mV above the working
minimum, and in 11 of the 40 parts OK stays high down to as much as 24 mV below that part's own
working minimum.

The row ok_under_mismatch judges what a system sees. The bench ok_mismatch (benches/cfdda/
ok_mismatch.sp) raises VDD from 2.3 V to the corner's supply and reads OK 250 us later, then
lets VDD fall from 3.05 V to 2.95 V at 0.1 V/ms; the row needs OK within 10 % of VDD at rest and
the fall at or below 3.0 V in each of 40 fixed-seed samples at nine corners. Run at all 17
corners (``signoff sim signoff/cfdda.toml ok_mismatch --schematic --samples 40``, working tree
of this change, 2026-12-26), it holds at 15 of them. In a share of parts OK stays low at 3.0 V:
13 of 40 at ss_m40_3v0_rclow and 1 of 40 at ss_m40_3v0. Every one of those parts rests with OK
at 0 V, no part at any signed-off corner rests with OK between the levels, and at 3.6 V every
part's OK is high. At ss_85_3v0_rclow, a crossing that sign-off does not run, OK fails at 3.0 V
in a larger share of parts still, and a part without mismatch rises at 3.0 V itself there,
because VX follows I0, which rises at the low resistor corner. The row stays on signoff/pending,
and its three attempts are recorded in signoff/cfdda.toml. A trip sigma of about 11 mV at
ss_m40_3v0_rclow, or a trip about 60 mV lower there with every other corner kept, would fit, and
the present bias gives neither.

**Power-down.** In power-down the bias reference's gates go to the rails, OFF holds the output
pair's gates at their rails, Z and node A are held at VSS, and the detector stops. The OFF
clamps now hold AP at VDD and AN at VSS too: with only the output gates clamped, the floating
class-AB device MB1 conducted from the clamped PG to the clamped NG, 2.58 uA at tt_27_3v3 in an
operating point with PD high (11.6 nA at ff_85_3v6, where AP settled elsewhere). With the clamps
the block draws 0.20 nA (ss_m40_3v0_rclow) to 1.65 nA (ff_85_3v6) with PD high, against
the 100 nA limit (row powerdown_current, the powerdown bench, in the sign-off run of the table
below).

**Wake-up and ready.** The powerdown bench (benches/cfdda/powerdown.sp) releases PD through the
controller with VDD settled, three times: a follower with IN1 at 0.7 V and at 1.1 V, and gain 8
with IN1 at 1.1 V from Z at VSS. wake_us is the time from PD falling to OUT within 1 % of its
expected value for good, and an end value more than 1 % off reads 10000. A fourth run releases
PD 300 us into a 1 ms VDD ramp from 0 V, and the powerup bench does the same 3 ms into a 10 ms
ramp; ready_margin_us is the time from OUT settled to ready rising in each run. The 10 ms
ramp's first 50 mV take 15 us (the bench's header says why). The sign-off run of the trip table
above, at all 17 corners:

.. list-table::
   :header-rows: 1

   * - figure
     - least or largest
     - corner
   * - ipd_na
     - 1.65 nA largest
     - ff_85_3v6
   * - wake_us, follower at 0.7 V
     - 44.3 us largest
     - ff_85_3v6_rchigh
   * - wake_us, follower at 1.1 V
     - 41.7 us largest
     - ss_m40_3v0_rchigh
   * - wake_us, gain 8 from Z at VSS
     - 89.2 us largest (48.6 us least, ff_85_3v6_rclow)
     - ss_m40_3v0_rchigh
   * - ready_margin_us, settled VDD and 1 ms ramp
     - 98.3 us least
     - ss_m40_3v0_rchigh, gain 8
   * - ready_margin_us, 10 ms ramp
     - 149.8 us least
     - ff_85_3v6_rchigh
   * - OUT's largest excursion past its expected value
     - 694.8 mV
     - ss_m40_3v0_rclow, follower at 0.7 V

The excursion is OUT following Z down to VSS when the buffer wakes, before the loop brings it
up to 0.7 V: PD holds Z at VSS so that every wake-up starts from the same state. The fault
reference_stuck (tests/faults/reference_stuck.patch, NB held at VSS, design review R16's dead
amplifier) fails wake_time: its OUT rests at VREF through the load and reads 10000.

The gain-8 run at tt_27_3v3 and at ss_m40_3v0_rchigh, timed from PD falling (the third clock
edge after en, 91.9 us after it in this run):

.. list-table::
   :header-rows: 1

   * - event
     - tt_27_3v3
     - ss_m40_3v0_rchigh
   * - en rises
     - -91.9 us
     - -91.9 us
   * - PD falls
     - 0
     - 0
   * - OUT within 1 % of 2.5 V for good
     - 66.7 us
     - 89.2 us
   * - ready rises (six clock edges after OK is seen)
     - 187.5 us
     - 187.5 us

**Trim steps.** The trim_step bench changes the request from 3 to 4, to 7 and to 0 while the
block runs as a follower at VREF, with the request's bits skewed by 1 ns across a clock edge so
that the controller registers 7, then 3, for one clock. The applied code moves by one LSB a
clock at every corner (row trim_code_step), and OUT moves by 4.4 to 6.8 mV peak to peak over a
change. The fault ctrl_code_jumps (the code loaded straight from the request) fails that row.

Sign-off time
-------------

The block's sign-off must end within 15 minutes on two cores (the architecture plan, section
Build and CI; design review R41), and on a fresh clone of commit ebe5c96 pinned to two cores
it took 1783 s. What a run of a bench costs was measured with ngspice's ``rusage`` on single
runs at tt_27_3v3, one thread, with signoff's own .spiceinit (2026-12-26):

- Expanding the netlist takes about 0.5 s a run, most of it in the kit's transistor
  subcircuits, and 0.8 s for a bench that carries the block and its copy from parts.
- Every operating point goes straight to gmin stepping (section Models): about 500 Newton
  iterations, 0.3 s for the block and 0.8 s for the block and its copy. Every AC run solves
  one of its own.
- A transient costs about 0.6 ms a Newton iteration, three to six iterations a time step.
  Every event of the controller's clock cuts the time step, and so does every corner of a PWL
  source.
- AC points cost almost nothing: the gain bench took 8.62 s with 50 points a decade and 8.68 s
  with 10.

So the decks were changed where the operating points and time steps go. Some changes hold in
both forms of a bench, and the others make a short form, which sign-off runs, beside the full
form.

**Changes in both forms.**

- The controller's clock (benches/cfdda/controller.inc) is a digital oscillator, ngspice's
  d_osc, rising at 15.63207 us + k x 31.25 us, between the trim_step bench's skewed request
  bits as before. The analog pulse through a bridge put two breakpoints 10 ns apart on every
  edge: the powerup bench at ff_85_3v6 took about 600 time steps every 500 us where 50 would
  have done, about 17 an edge.
- The gain bench's copy from parts has its own IN1, so one AC run carries an excitation of the
  block and one of the copy: three AC runs a gain instead of five, and the first operating
  point, which nothing read, is gone.
- The follower bench no longer carries the copy from parts. The X loop in the follower set-up
  is the gain bench's at gain 1, which the row x_loop_margin judges; the follower's own
  x_loop_pm_deg was printed but judged by no row.
- The follower, trim, buffer and step benches read the operating point of an AC run (option
  keepopinfo) instead of solving one of their own before it: three operating points instead of
  six in the follower (with the copy gone), 16 instead of 25 in the trim bench, 8 instead of 12
  in the buffer bench, one instead of two in the step bench.
- The difference bench runs one transient that stops after the first level for the ring check
  and then goes on, instead of two transients, and integrates with Gear's method instead of the
  trapezoidal rule (below).
- The powerup bench's largest time step is 5 us instead of 10 us. The old clock's edges had put
  time steps near OUT's settling on the ramp; without them the stand-in test of
  tests/test_power_benches.py read the ready margin 3.7 us short at 10 us steps, past its 2 us.

**Short forms.** signoff/cfdda.toml has ``form = "short"`` in its [vars] and includes
benches/cfdda/form_$form.inc, which sets the parameter full_form; each deck takes its holds,
steps and timeline from it. ``make benches-full BENCH=step CORNER=tt_27_3v3`` runs a bench in
its full form through ``signoff sim ... -D form=full``. The benches not listed have one form.

.. list-table::
   :header-rows: 1

   * - bench
     - full form
     - short form
   * - difference
     - each level held 60 us, the +190 mV level 20 us; time steps of at most 1 us
     - 20 us and 16 us; 2 us; the first level (30 us) and the 15 us to the settle readings are
       the same
   * - step
     - each level held 60 us; time steps of at most 20 ns; the ramps run 10 us past their end
     - 20 us; 50 ns for the step and for the ramps at 2 and 3 times the threshold, 100 ns for
       the ramps at 0.4 and 1 times it, where the branch idles; the ramps end 1 us past the
       window that is read
   * - powerup
     - VDD from 0 V
     - VDD from 50 mV, the same ramp from 115 us on
   * - trim_step
     - changes to 4, 7 and 0 at 422, 700 and 1016 us, 1400 us in all; time step at most 1 us
     - at 297, 480 and 672 us, 1060 us in all; 5 us
   * - powerdown
     - every run
     - stops after the first wake run when OUT ends more than 1 % off 0.7 V, as under the
       fault reference_stuck; the figures that the rows read are the same
   * - ok_mismatch
     - VDD falls from 3.05 V to 2.4 V at 0.02 V/ms and rises back, and the run prints the
       hysteresis too
     - 3.05 V to 2.95 V at 0.1 V/ms, stopping where OK falls; the fall reads OK 1.4 mV late at
       ss_m40_3v0_rclow (2.975 V against 2.976 V, ``signoff sim`` of both forms on the working
       tree of this change, 2026-12-26)

The difference bench's short form first held each level 20 us under the trapezoidal rule. Its
gain error agreed with the full form within 0.008 percentage points at tt_27_3v3 and
ss_m40_3v0_rclow, but one of 40 mismatch samples at ss_m40_3v0 read 0.388 % against 0.256 %:
after 20 us a level still lay up to 45 uV from the full form's, 27 uV after 30 us and 6 uV after
40 us, and time steps of 2 us instead of 1 us moved the gain error at tt_27_3v3 from 0.227 % to
0.324 %. The error was the integration's, not the circuit's: under Gear's method the same sample
read 0.261 % with 20 us holds and 2 us steps, and 0.258 % with 40 us and 1 us. So both forms now
use Gear's method. Over the same 40 samples the short form reads every sample's gain error within
0.0053 percentage points of the full form's and gain_error_mismatch 1.8341 % against 1.8328 %,
and the full form every sample's within 0.0037 percentage points of the trapezoidal deck of
commit ebe5c96 (``signoff sim signoff/cfdda.toml difference --schematic --samples 40 --corner
ss_m40_3v0``, 2026-12-26). The fault rf_shorted still reads 1000 at all 17 corners, its first
level ringing by 222 mV or more.

**Short against full.** design/cfdda/forms.py runs each bench that has a short form in both
forms at tt_27_3v3 and at the corners where its rows are worst in a sign-off run, and compares
every figure it prints within the tolerance of the figure's kind (``make forms``; its tests are
tests/test_forms.py). The tolerances:

.. list-table::
   :header-rows: 1

   * - kind
     - tolerance
   * - phase
     - 0.5 degrees
   * - bandwidth, time, current, capacitance, slew rate, ratio
     - 1 % (currents at least 1 pA)
   * - gain
     - 0.1 %
   * - gain error
     - 0.02 percentage points
   * - a percentage of a current
     - 1 percentage point
   * - gain margin
     - 0.5 dB
   * - voltage
     - 2 mV
   * - millivolts (glitch, excursion, lag, settle reading)
     - 2 % or 0.05 mV, the larger
   * - ripple
     - 0.05 mV
   * - codes
     - equal

``python design/cfdda/forms.py run`` with the worst corners of the sign-off run below, on the
same copy of the tree (2026-12-26): 111 values compared, none past its tolerance. The short and
full forms of the difference bench were also run under 40 mismatch samples at ss_m40_3v0
(above).
``make forms`` on the fresh clone of commit 26babac, with the worst corners of its CI sign-off
run (section Input headroom's front end), compared 111 values again, none past its tolerance.

==========  =================  =================  ===========  ===========  ==========  =========
bench       corner             figure             short        full         difference  tolerance
==========  =================  =================  ===========  ===========  ==========  =========
step        tt_27_3v3          cz_pf              15.1902      15.1902      0           0.152
step        tt_27_3v3          i0_ua              0.525071     0.525071     0           0.00525
step        tt_27_3v3          hand_vus           0.0432079    0.0432079    0           0.000432
step        tt_27_3v3          thr_vus            0.0172832    0.0172832    0           0.000173
step        tt_27_3v3          slew_rise_vus      0.0450674    0.0450684    -1.08e-06   0.000451
step        tt_27_3v3          slew_fall_vus      0.0615856    0.0614763    +0.000109   0.000615
step        tt_27_3v3          slew_ratio         1.04304      1.04306      -2.5e-05    0.0104
step        tt_27_3v3          fall_over_rise     1.36652      1.36406      +0.00246    0.0136
step        tt_27_3v3          settle_rise_us     7.34675      7.36028      -0.0135     0.0736
step        tt_27_3v3          settle_fall_us     4.23104      4.24615      -0.0151     0.0425
step        tt_27_3v3          lag_change_mv [1]  0.20332      0.20399      -0.00067    0.05
step        tt_27_3v3          lag_change_mv [2]  0.05502      0.05617      -0.00115    0.05
step        tt_27_3v3          lag_change_mv [3]  0.35996      0.36143      -0.00147    0.05
step        tt_27_3v3          lag_change_mv [4]  21.9277      21.9968      -0.0691     0.44
step        tt_27_3v3          ripple_mv [1]      0.0343538    0.0345766    -0.000223   0.05
step        tt_27_3v3          ripple_mv [2]      0.0374707    0.0382469    -0.000776   0.05
step        tt_27_3v3          ripple_mv [3]      0.425606     0.432156     -0.00655    0.05
step        tt_27_3v3          ripple_mv [4]      0.464166     0.463068     +0.0011     0.05
step        tt_27_3v3          iextra_ua [1]      2.30385e-06  2.30466e-06  -8.1e-10    1e-06
step        tt_27_3v3          iextra_ua [2]      2.1048e-06   2.10531e-06  -5.1e-10    1e-06
step        tt_27_3v3          iextra_ua [3]      0.0848465    0.0848464    +1.1e-07    0.000848
step        tt_27_3v3          iextra_ua [4]      0.139568     0.139568     -1e-07      0.0014
step        ff_85_3v6_rclow    cz_pf              13.4899      13.4899      0           0.135
step        ff_85_3v6_rclow    i0_ua              0.664443     0.664443     0           0.00664
step        ff_85_3v6_rclow    hand_vus           0.0615688    0.0615688    0           0.000616
step        ff_85_3v6_rclow    thr_vus            0.0246275    0.0246275    0           0.000246
step        ff_85_3v6_rclow    slew_rise_vus      0.0638165    0.0638239    -7.43e-06   0.000638
step        ff_85_3v6_rclow    slew_fall_vus      0.0702247    0.0700869    +0.000138   0.000701
step        ff_85_3v6_rclow    slew_ratio         1.03651      1.03663      -0.000121   0.0104
step        ff_85_3v6_rclow    fall_over_rise     1.10042      1.09813      +0.00229    0.011
step        ff_85_3v6_rclow    settle_rise_us     5.29911      5.31314      -0.014      0.0531
step        ff_85_3v6_rclow    settle_fall_us     3.93352      3.94772      -0.0142     0.0395
step        ff_85_3v6_rclow    lag_change_mv [1]  0.35854      0.35981      -0.00127    0.05
step        ff_85_3v6_rclow    lag_change_mv [2]  0.1172       0.11574      +0.00146    0.05
step        ff_85_3v6_rclow    lag_change_mv [3]  0.61787      0.61932      -0.00145    0.05
step        ff_85_3v6_rclow    lag_change_mv [4]  22.692       22.6927      -0.0007     0.454
step        ff_85_3v6_rclow    ripple_mv [1]      0.049788     0.0502467    -0.000459   0.05
step        ff_85_3v6_rclow    ripple_mv [2]      0.0676819    0.0682052    -0.000523   0.05
step        ff_85_3v6_rclow    ripple_mv [3]      0.344007     0.344595     -0.000588   0.05
step        ff_85_3v6_rclow    ripple_mv [4]      0.108808     0.111397     -0.00259    0.05
step        ff_85_3v6_rclow    iextra_ua [1]      3.80549e-06  3.80591e-06  -4.26e-10   1e-06
step        ff_85_3v6_rclow    iextra_ua [2]      3.6094e-06   3.60974e-06  -3.43e-10   1e-06
step        ff_85_3v6_rclow    iextra_ua [3]      0.107205     0.10718      +2.55e-05   0.00107
step        ff_85_3v6_rclow    iextra_ua [4]      0.177208     0.177207     +8e-07      0.00177
step        ss_85_3v0          cz_pf              15.1902      15.1902      0           0.152
step        ss_85_3v0          i0_ua              0.559617     0.559617     0           0.0056
step        ss_85_3v0          hand_vus           0.0460507    0.0460507    0           0.000461
step        ss_85_3v0          thr_vus            0.0184203    0.0184203    0           0.000184
step        ss_85_3v0          slew_rise_vus      0.0477165    0.0477149    +1.59e-06   0.000477
step        ss_85_3v0          slew_fall_vus      0.0617932    0.0616193    +0.000174   0.000616
step        ss_85_3v0          slew_ratio         1.03617      1.03614      +3.46e-05   0.0104
step        ss_85_3v0          fall_over_rise     1.29501      1.29141      +0.0036     0.0129
step        ss_85_3v0          settle_rise_us     7.15233      7.16475      -0.0124     0.0716
step        ss_85_3v0          settle_fall_us     4.1238       4.13846      -0.0147     0.0414
step        ss_85_3v0          lag_change_mv [1]  0.26259      0.2636       -0.00101    0.05
step        ss_85_3v0          lag_change_mv [2]  0.05017      0.04931      +0.00086    0.05
step        ss_85_3v0          lag_change_mv [3]  0.95106      0.96412      -0.0131     0.05
step        ss_85_3v0          lag_change_mv [4]  22.5912      22.8607      -0.269      0.457
step        ss_85_3v0          ripple_mv [1]      0.0376794    0.0379382    -0.000259   0.05
step        ss_85_3v0          ripple_mv [2]      0.0442079    0.0438279    +0.00038    0.05
step        ss_85_3v0          ripple_mv [3]      0.882395     0.894922     -0.0125     0.05
step        ss_85_3v0          ripple_mv [4]      0.290483     0.30383      -0.0133     0.05
step        ss_85_3v0          iextra_ua [1]      2.46961e-06  2.47033e-06  -7.24e-10   1e-06
step        ss_85_3v0          iextra_ua [2]      3.51281e-06  3.50087e-06  +1.19e-08   1e-06
step        ss_85_3v0          iextra_ua [3]      0.0910453    0.0910452    +1e-08      0.00091
step        ss_85_3v0          iextra_ua [4]      0.1463       0.1463       +3e-07      0.00146
step        ss_m40_3v0_rchigh  cz_pf              16.9741      16.9741      0           0.17
step        ss_m40_3v0_rchigh  i0_ua              0.420141     0.420141     0           0.0042
step        ss_m40_3v0_rchigh  hand_vus           0.0309399    0.0309399    0           0.000309
step        ss_m40_3v0_rchigh  thr_vus            0.012376     0.012376     0           0.000124
step        ss_m40_3v0_rchigh  slew_rise_vus      0.0323566    0.0323571    -5.04e-07   0.000324
step        ss_m40_3v0_rchigh  slew_fall_vus      0.0535201    0.0534599    +6.03e-05   0.000535
step        ss_m40_3v0_rchigh  slew_ratio         1.04579      1.0458       -1.63e-05   0.0105
step        ss_m40_3v0_rchigh  fall_over_rise     1.65407      1.65218      +0.00189    0.0165
step        ss_m40_3v0_rchigh  settle_rise_us     9.74528      9.76046      -0.0152     0.0976
step        ss_m40_3v0_rchigh  settle_fall_us     6.29116      6.27771      +0.0134     0.0628
step        ss_m40_3v0_rchigh  lag_change_mv [1]  0.167464     0.167575     -0.000111   0.05
step        ss_m40_3v0_rchigh  lag_change_mv [2]  0.06912      0.06926      -0.00014    0.05
step        ss_m40_3v0_rchigh  lag_change_mv [3]  0.29592      0.29617      -0.00025    0.05
step        ss_m40_3v0_rchigh  lag_change_mv [4]  20.864       20.9564      -0.0923     0.419
step        ss_m40_3v0_rchigh  ripple_mv [1]      0.0286459    0.0287316    -8.57e-05   0.05
step        ss_m40_3v0_rchigh  ripple_mv [2]      0.0464847    0.0482461    -0.00176    0.05
step        ss_m40_3v0_rchigh  ripple_mv [3]      0.255035     0.254724     +0.00031    0.05
step        ss_m40_3v0_rchigh  ripple_mv [4]      0.719698     0.726489     -0.00679    0.05
step        ss_m40_3v0_rchigh  iextra_ua [1]      1.44549e-06  1.44562e-06  -1.28e-10   1e-06
step        ss_m40_3v0_rchigh  iextra_ua [2]      1.19951e-06  1.18552e-06  +1.4e-08    1e-06
step        ss_m40_3v0_rchigh  iextra_ua [3]      0.0684034    0.0684056    -2.21e-06   0.000684
step        ss_m40_3v0_rchigh  iextra_ua [4]      0.109923     0.109924     -8e-07      0.0011
difference  tt_27_3v3          ring_mv            5.48337e-08  8.35186e-08  -2.87e-08   0.05
difference  tt_27_3v3          ge1                0.22255      0.2208       +0.00175    0.02
difference  tt_27_3v3          ge2                0.22785      0.2283       -0.00045    0.02
difference  tt_27_3v3          settle_hi_mv       -0.008       0.002        -0.01       0.05
difference  tt_27_3v3          settle_lo_mv       0.0083       -0.0009      +0.0092     0.05
difference  tt_27_3v3          ge_t               0.22655      0.2198       +0.00675    0.02
difference  tt_27_3v3          gain_error_pct     0.22785      0.2283       -0.00045    0.02
difference  ss_m40_3v0_rclow   ring_mv            4.72439e-08  9.58569e-08  -4.86e-08   0.05
difference  ss_m40_3v0_rclow   ge1                0.1786       0.1775       +0.0011     0.02
difference  ss_m40_3v0_rclow   ge2                0.6095       0.60925      +0.00025    0.02
difference  ss_m40_3v0_rclow   settle_hi_mv       -0.004       0.002        -0.006      0.05
difference  ss_m40_3v0_rclow   settle_lo_mv       0.004        0            +0.004      0.05
difference  ss_m40_3v0_rclow   ge_t               0.1806       0.1765       +0.0041     0.02
difference  ss_m40_3v0_rclow   gain_error_pct     0.6095       0.60925      +0.00025    0.02
powerup     tt_27_3v3          ready_margin_us    530.505      530.508      -0.003      5.31
powerup     tt_27_3v3          ok_trip_v          2.82174      2.82175      -7e-06      0.002
powerup     ff_85_3v6_rclow    ready_margin_us    56.666       56.671       -0.005      0.567
powerup     ff_85_3v6_rclow    ok_trip_v          2.76739      2.7675       -0.000115   0.002
trim_step   tt_27_3v3          code_step_max      1            1            0           0
trim_step   tt_27_3v3          code_4             4            4            0           0
trim_step   tt_27_3v3          code_0             0            0            0           0
trim_step   tt_27_3v3          glitch_34_mv       5.1575       5.1575       0           0.103
trim_step   tt_27_3v3          glitch_70_mv       5.7738       5.7734       +0.0004     0.115
==========  =================  =================  ===========  ===========  ==========  =========

**The changed decks against the old ones.** The full forms of the follower, gain, trim, buffer,
step, difference, powerdown, powerup and trim_step benches ran at all 17 corners against the
decks of commit ebe5c96 (``signoff sim`` of both trees, 2026-12-26; forms.py compare, 2244
values; the difference bench again after it took Gear's method). Every figure that a row reads
agrees within its tolerance: the follower's, trim bench's, buffer bench's and step bench's
figures are the same to the digits that ngspice prints, the gain bench's phase margins within
0.0003 degrees, the difference bench's gain error within 0.0019 percentage points and its settle
readings within 0.013 mV, the wake times within 0.08 us, the ready margins within 0.21 us and
ok_trip_v within 0.1 mV. What moved is two kinds of figure that no row reads, both the largest
sampled point of a fast transient, which the old clock's time steps had sampled more finely:

- powerdown's peak_b_mv and peak_c_mv, OUT's excursion past its expected value in the wake runs
  at 1.1 V, by up to 1.05 mV of 8.6 mV and 3.96 mV of 58.0 mV (peak_mv, the largest over the
  runs, is run a's 690 mV and moved by 0.01 mV). At ff_m40_3v6 a run with time steps of at most
  0.1 us read peak_c_mv 59.3 mV; the old deck read 58.0 mV and the new one 54.1 mV.
- trim_step's glitch_34_mv and glitch_70_mv by up to 0.24 mV of 6.3 mV. At ss_m40_3v0_rclow a
  run with steps of at most 50 ns read 5.94 and 6.86 mV; the old deck 5.69 and 6.69 mV and the
  new one 5.91 and 6.86 mV.

**Wall time.** ``signoff run signoff/cfdda.toml`` on a copy of the working tree of this change, pinned to
two cores with nothing else running (2026-12-26), took 807 s: 651 s for the spec group and
156 s for the faults, which signoff runs two at a time in the order of signoff/cfdda.toml, so
the two longest start first. It ended SIGNOFF OPEN with the same 24 of 51 spec items passing and
the same five circuit faults caught as before. The run time of each bench, from each run's deck
to the end of its log:

.. list-table::
   :header-rows: 1

   * - bench or fault
     - runs
     - run time, s
     - longest run, s
   * - difference (17 corners, 120 mismatch samples)
     - 137
     - 285
     - 3.2
   * - gain
     - 17
     - 182
     - 14.4
   * - powerdown
     - 17
     - 162
     - 10.6
   * - trim
     - 17
     - 124
     - 10.1
   * - step
     - 17
     - 114
     - 9.0
   * - powerup
     - 17
     - 99
     - 6.5
   * - offset (120 mismatch samples)
     - 120
     - 98
     - 1.1
   * - trim_step
     - 17
     - 69
     - 4.5
   * - supply
     - 11
     - 44
     - 4.3
   * - buffer, follower, swing, psrr, common_mode
     - 69
     - 94
     - 2.4

Together 1270 s for the spec group's 439 runs. The faults, each from its patch to the end of
its run: quad_device_shrunk 115 s (120 offset runs), ctrl_code_jumps 72 s (the controller
rebuilt, 17 trim_step runs), rf_shorted 54 s, isb_source_widened 27 s, reference_stuck 25 s
(17 powerdown runs, which now stop after the first wake run) and the three layout faults 5 s
each. The sign-off of commit ebe5c96 had taken 1783 s on a fresh clone pinned to two cores
(spec 1474 s, faults 309 s).

``.ci/run`` on a fresh clone of commit cb6c81a, pinned to two cores with an empty HOME
(2026-12-26), was green in 1388 s: make 15 s, pytest 66 s, check-layout 4 s, the sizing script
172 s, the library's sign-off 252 s and the block's 879 s (spec 722 s, faults 157 s). Every bench
ran about a tenth slower there than in the run above, on the same decks, so the block's sign-off
is best taken as 810 to 880 s on this machine.

The tempco benches (section Resistor temperature coefficients) came with the move of RB, RC
and the OK detector's resistor to res_high_po. ``.ci/run`` on a fresh clone of commit f9a1312,
pinned to two cores with an empty HOME (2026-12-26), was green in 1291 s: make 15 s, pytest
100 s, check-layout 4 s, the sizing script 128 s, the library's sign-off 229 s and the block's
814 s (spec 693 s, faults 120 s). The bench tempco took 356 s of run time at 17 corners (24.4 s
at most a corner) and tempco_supply 33 s at 11, and the other decks ran about a quarter faster
than in the table above: difference 224 s, gain 137 s, powerdown 118 s, trim 97 s, step 79 s,
powerup 72 s, trim_step 51 s, offset 85 s. The twenty xhigh_po segments that went were
subcircuits with a voltage-dependent body, which ngspice evaluates at every step (section Bias
reference), while res_high_po's body is a plain resistor; the machine's own spread between runs
is about a tenth.

With the front end of section Input headroom, the tail-loss row at 17 corners and the
difference deck in the tempco bench, ``.ci/run`` on a fresh clone of commit 26babac, pinned the
same way, was green in 1474 s: make 18 s, pytest 125 s, check-layout 4 s, the sizing script
159 s (its hand working minimum adds about fifteen short ngspice runs a corner), the library's
sign-off 262 s and the block's 905 s (spec 779 s, faults 126 s), inside the plan's 20 minutes.
The library's sign-off, which the change does not touch, took 14 % longer than in the run
above, so part of the rise is the machine's.

With the bench ok_mismatch (40 samples at nine corners, 360 runs), ``.ci/run`` on a fresh clone
of commit f8befeb, pinned the same way, was green in 2549 s: make 18 s, pytest 170 s,
check-layout 7 s, the sizing script 187 s, the library's sign-off 478 s and the block's 1688 s
(spec 1484 s, faults 202 s). That is past the plan's 20 minutes for the schematic-level
sign-off, though inside its 35 minutes for the block with faults. The new bench takes about
38 s a corner on two cores (``signoff sim`` of its 40 samples at ss_m40_3v0 and ff_85_3v6,
taskset to two cores, 2026-12-26), about 345 s of the rise. The library's sign-off, which the
change does not touch, took 478 s against 262 s in the run above, so most of the rest is the
machine's.
