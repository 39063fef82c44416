Design review
=============

The document Design review of the plan records one review of the architecture plan, made before design work began, that looked for three kinds of failure across the whole design: ordinary operation, limits and mode changes, and budgets. All of the fixes below are in the plan, and no limit of the specification was eased to make room for them. The last column gives the test or run that covers each finding. Steps 1 and 2 of the plan's order of work (Foundation; Matching primitives and ``aucor check``) are built, and step 3 (CFDDA sizing and schematic, every bench on the schematic); of step 4, the flatter bias reference, the control logic with its power-down, power-up and trim-step benches, the short forms that bring the block's sign-off within its CI budget, the reference under the resistors' temperature coefficients and the input stage's headroom at 3.0 V are built; for the rows not covered yet, that column names the step that builds the test. The static trim bench (the plan's trim bench drives the codes through the controller, which the trim_step bench does for the running changes) and the 500-sample run of step 6 are built already.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With OUT wired directly to X (no Rf), the current-feedback crossover rises above 4 MHz and node A acts as a second integrator, so the loop oscillates. A DC sweep still converges and shows a clean gain error, which hides the fault.
     - All benches keep Rf = 20 kOhm between OUT and X, and the difference sweep is run in the follower set-up.
     - Covered on the schematic: the difference bench steps the input by ±10 mV at each end of its sweep and counts the settled error in gain_error_pct (within 0.013 mV of the level's value 15 us after each step at all 17 corners), and the fault ``rf_shorted`` (tests/faults/rf_shorted.patch, Rf = 0 in that bench) fails spec:gain_error at all 17 corners since the bench reads its sweep from one staircase transient instead of two DC sweeps: its first level already rings by 159 to 571 mV, and the bench reads 1000 for a loop that rings (``signoff sim`` on a patched copy, 2026-12-25; doc/cfdda.rst, section Models). With the DC sweeps and the flatter bias reference it had read 2.48 % at ss_m40_3v0, under the 3 % limit, and one point of the second sweep at ff_85_3v6 had converged only with 200 iterations a point (CI run of commit dcbce2d). The trim bench runs code 0 at all 17 corners with the same Rf (its loop margin reads 67.6 degrees or more).
   * - R2
     - high
     - In the follower, X tracks OUT to within 30 mV and leaves the range of the input pairs beyond about 0.28 V of differential input. The swing figures then depend on the sign of random mismatch and on gmin. At ff, 85 C and 3.6 V the highest OUT was 1.78 V with an ideal buffer and 1.40 V with MN6 made 1 % narrow.
     - Swing is measured in the non-inverting set-up with Rf = 20 kOhm and a gain of 12 or more, IN1 at VREF ± 0.2 V and a 100 kOhm load.
     - Covered on the schematic: the swing bench (Rf = 20 kOhm, Rg = 1.3 kOhm, a gain of 16.4, so that OUT saturates at 3.6 V too) at all 17 corners reads high_headroom_v 57.7 mV and low_headroom_v 12.6 mV at worst against 300 mV, with X within 1.028 to 1.065 V and at 0.7007 V. Outside CI, design/cfdda/swing_study.py reruns it with MN6 1 % narrow and 1 % wide and with gmin at 1e-12 and 1e-15: every figure moves by less than 0.06 mV against 10 mV (doc/cfdda.rst, section Output swing).
   * - R3
     - high
     - An end dummy tied to a rail inside a source-tied input-pair well forward-biases the well. At ff, 85 C and 3.6 V one such dummy made a 2 uA pair draw 20.4 uA, and 20.3 uA with PD asserted, so both current rows fail. The first form of ``aucor check`` would have passed it.
     - Dummies sit on the body net of their row (the well or ring net), which the intent file declares for each row, and each row ends on a source finger on that net. ``aucor check`` fails a dummy on any net other than that of its well.
     - In step 1, ``pair_interdigitated`` puts its end dummies on the body net of the row and ends each row on a source finger on that net, and the p-channel pair test cell ``pair_p_w1_l1_f8`` sits in a separate n-well tied to its common source. In step 2, tests/test_check.py draws the tests/cases layout ``rail_dummies``, a p-channel pair with its dummies on VDD in a well tied to its source S, and ``aucor check`` fails it as a dummy net that is not the well net (and as two ends that are not dummies, when the intent names S). The ``pair_dummy_deleted`` fault in signoff/aucor.toml deletes an end dummy from ``pair_interdigitated`` and ``make check-layout`` catches it. The follower and powerdown benches on a schematic that includes the dummies LVS keeps are not built yet. They come in step 3 (CFDDA sizing and schematic, every bench on the schematic) and step 4 (Control logic with co-simulation, power-down and trim benches).
   * - R4
     - high
     - The current budget counted one class-AB replica branch at 1 uA, but the floating control needs two stacks carrying I_SB each (4 uA). It also assumed a PTAT spread of -40 % to +60 %, while the reference in the kit follows 1/R (a factor of 0.68 to 1.40) and 220 kOhm gives 0.39 uA rather than 0.5 uA. With those numbers the fourfold I_SB fault broke the 30 uA row at no corner.
     - Each stack is budgeted at I_SB (17.9 uA at tt, about 25 uA worst case) and R is chosen by simulation (about 172 kOhm). The sizing script prints the supply current at all 17 corners, clean and with the I_SB source widened fourfold, and requires 10 % of margin on both sides of 30 uA.
     - Covered in part: tests/test_sizing.py compares the sizing script's I0 with ngspice to within 10 % at tt_27_3v3, ff_85_3v6_rclow and ss_m40_3v0_rchigh (the script reads 3.3 % at worst over 17 corners with the CTAT branch, 2.5 % before), and its temperature slope within 5 % at the six pairs of corners that differ only in temperature (1.0 % at worst). The script prints the supply current at 17 corners from the budget, clean (within 4.8 % of ngspice), with the I_SB source widened fourfold (past 33 uA at the seven hot corners, 45.3 uA at worst) and at code 7 (29.5 uA at worst, ff_85_3v6_rclow). The fault ``isb_source_widened`` draws every I_SB unit source four times as wide and fails spec:quiescent_current on the schematic at 16 of 17 corners (27.7 to 46.0 uA, the most at ff_85_3v6_rclow; 9 of 17 corners before the flatter bias reference raised I0 at the cold corners), and the trim bench reads 28.38 uA at code 7 at ff_85_3v6_rclow, under the project row trim_quiescent_current's 30 uA (CI run of commit 1415a70; 29.69 uA before). The kit's I0 spread was 0.65 to 1.47 of tt with the multiplier alone, not 0.68 to 1.40; with the CTAT branch it is 0.80 to 1.27 (doc/cfdda.rst, section Bias reference), and the buffer's stacks now carry I_SB/2 each (section Findings while building step 3).
   * - R5
     - medium
     - The offset budget took half of the mirror term (2·(gm_n/gm_p)·σ(ΔVT)) and half of the tail term (ΔI_T over the gm of one device), and left out the X-stage copies, which reach the output through Rf. Corrected, 3σ plus systematic offset came to 12.8 to 13.7 mV against 15 mV, so a 40-sample fixed-seed run would pass or fail by chance. Halving both W and L of MP1 would not break the row either.
     - Quad W = L = 14 um, tails W = L = 20 um, mirror WL = 400 um², and X-stage copies built from unit fingers in common-centroid arrays, with all terms in the budget. The shrink fault halves W of MP1 and keeps L.
     - Covered in part: tests/test_sizing.py puts 1 mV in series with the gates of each quad device, each mirror device, each tail and each X-stage copy and holds the follower's output shift to the sizing script's hand coefficient within 35 % (they agree within 12 % at tt_27_3v3; the mirror's coefficient is 2·gm_n/gm_p, as this row says). The script's budget from the injected terms reads σ = 3.31 mV, 3σ = 9.9 mV at tt_27_3v3 without the buffer, the bias and systematic offset. Covered on the schematic: the offset bench under 40 samples meets offset_3sigma at tt_27_3v3, ss_m40_3v0 and ff_85_3v6 (worst -10.54 mV at ss_m40_3v0, σ 2.78 to 3.31 mV, in the CI run of commit 1415a70; -14.14 mV and σ 4.18 to 4.24 mV before the flatter bias reference, while the sizing script's σ from injected sensitivities rose from 3.31 to 3.42 mV at tt_27_3v3, so the fall is in the samples, which are not the same draws in a netlist with more devices, and not in the design), and ``make mc500`` reads σ = 3.63 mV at tt_27_3v3 and 3.62 mV at ss_m40_3v0 (means -0.90 and -0.59 mV, 3σ figures -11.79 and -11.45 mV) against 4.21 and 4.18 mV from 40 samples and 3.31 and 3.33 mV from the sizing script; doc/cfdda.rst, section Offset, takes the three σ figures apart. The fault ``quad_device_shrunk`` halves W of MP1 and keeps L, and fails offset_3sigma at every corner (97.9 to 206.1 mV in the CI run of commit 1415a70; mean 103.6 to 182.2 mV before).
   * - R6
     - medium
     - With only PD and TRIM[2:0], the Verilog controller could not order power-up (reference first, then output stage). The output pair left its rails while I0 was still zero, and a running trim change from 3 to 4 could pass through 0 or 7 when the bits skew.
     - A bias-good detector inside the block holds the output pair until the reference runs. The controller moves the applied code by one LSB per clock and raises ready a fixed count of cycles after PD falls.
     - Covered on the schematic: the bias-good detector (OFF) holds the output pair, and since step 4 AP and AN too (see Findings of step 4 below). The controller (design/cfdda/cfdda_ctrl.v) counts ready from OK, not from PD, and walks the code one LSB a clock; its Icarus testbench runs in pytest with seven deliberate-bug patches. The powerdown bench releases PD through the controller in ngspice's d_cosim with VDD settled and 300 us into a 1 ms ramp at all 17 corners and prints wake_us and the peak excursion of OUT (692.6 mV at most, OUT following Z down to VSS before it rises). The trim_step bench moves the request from 3 to 4 and from 7 to 0 with its bits skewed by 1 ns across a clock edge: the applied code moves one LSB a clock at every corner (project row trim_code_step), and the fault ctrl_code_jumps fails that row (doc/cfdda.rst, section Power-down, OK and the controller).
   * - R7
     - medium
     - KLayout picks source and drain from the geometry, so a rule of "gate tied to its source" would also accept a diode-connected end finger (MN5 in the mirror row) as a dummy. Deleting the dummy beside MN5 would then pass.
     - A dummy is a device whose gate and outer diffusion are both on the dummy net declared for its row. A second dummy fault patches the mirror generator.
     - In step 2, tests/test_check.py draws the tests/cases layout ``swapped_dummy``, whose right end dummy has its outer diffusion on what KLayout calls the drain, and ``aucor check`` passes it. It also draws ``mirror_no_left_dummy``, a mirror row that ends in its diode-connected finger, which fails. The ``mirror_dummy_deleted`` fault in signoff/aucor.toml deletes the dummy beside the diode from ``mirror_array``, and ``make check-layout`` fails on mirror_n_w2_l1_1to1_u2, the MN5 and MN6 case, with its gate on G and outer diffusion on VSS. On the block both faults wait for the CFDDA layout (step 5).
   * - R8
     - medium
     - The plan named the wrong edge as the slow one. X sinks freely through MN7 but sources only I(MP12), so the rising edge is limited to I(MP12)/(k·Cz), 37.5 mV/us at tt and about 20 mV/us at the slow corner. The hand check in the datasheet would have carried the swapped edge.
     - The text is corrected, and MP12 is sized for the rising edge.
     - Covered in part: the step bench and the rows slew_vs_hand (rising slew 1.043 to 1.046 of (I(MP13) + I_extra)/Cz at tt_27_3v3 and ss_m40_3v0_rchigh, R17) and falling_edge_faster (1.098 at worst, ff_85_3v6_rclow, since the flatter bias reference; 0.87 before; see R17, R25 below), both met on the schematic in the CI run of commit 1415a70. The recovery time after the swing bench's low-rail overdrive comes with the swing bench.
   * - R9
     - low
     - No row limited the phase margin, and the bandwidth row is only a minimum, so a follower that peaks or is barely stable would pass.
     - A locked row requires a follower phase margin of at least 45 degrees at all corners with the default code. The project also holds all trim codes to 45 degrees as a goal.
     - Covered on the schematic: the follower bench's Tian probe holds phase_margin at 17 corners (72.1 degrees at worst, ss_m40_3v0_rchigh), and the trim bench measures the same loop at every code 0 to 7 at 17 corners for the project row trim_phase_margin: 67.6 degrees at worst, at ss_m40_3v0_rchigh (CI run of commit 1415a70; 65.6 and 59.6 degrees before the flatter bias reference). No code misses the goal.
   * - R10
     - low
     - At ss, -40 C and 3.0 V the tail had about 0 V of margin with a 1.2 V input (VSG 1.38 V against a tail knee of about 0.4 V at gm/Id 5). In addition, 200 mV of differential input steers about 86 % of a tail, not less than 60 %.
     - VREF is lowered to 0.9 V, which puts the inputs at 0.7 V to 1.1 V. The sizing script checks that each tail loses at most 1 % of its current at the top of that range, and prints the X-loop gain at ±200 mV.
     - Covered in part: the common-mode bench and the project row tail_loss at 17 corners, 0.263 % at worst (ss_m40_3v0_rclow) on the schematic since the quad of two fingers of W = 6 um, L = 13 um and tail units of W = 8 um (doc/cfdda.rst, section Input headroom; ``signoff run signoff/cfdda.toml --only spec`` on a copy of that change's working tree, 2026-12-26). Before, the quad of W = 4 um, L = 20 um took 1.575 V of VSG at ss_m40_3v0_rclow and the loss read 1.79 % there, with the row judged at ss_m40_3v0 alone (0.68 %). The sizing script prints the X-loop gain at ±200 mV at 17 corners, least 135 (ff_85_3v6_rchigh, +200 mV; 132 before that change; ``make sizing`` on the change's working tree, 2026-12-26), held against ngspice at tt_27_3v3 within 30 %.

Cases from the second review
----------------------------

A second reading of the plan raised four more cases. Each sets a rule that a bench or block still to be built must keep.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - Rule
     - Status
   * - In a follower whose load returns to VREF, the wake-up row can pass while the amplifier is still off.
     - The powerdown bench holds IN1 at 0.7 V and then at 1.1 V with the load to VREF, times OUT to within 1 % of V1 - V2 + V3, and reports the worse of the two.
     - Covered on the schematic (R14): the powerdown bench's runs with IN1 at 0.7 V and at 1.1 V time OUT against IN1 and read 36.4 and 40.5 us at worst (ss_m40_3v0_rchigh). The fault reference_stuck, a dead reference, fails wake_time. wake_time stays pending for the extracted netlist.
   * - Phase margin is not measured at gains above 1.
     - The sizing script adds the capacitance of node A to the loop gain, and the gain bench prints the phase margin at gains 2, 4 and 8. Each must reach 45 degrees at all corners before layout starts.
     - Covered on the schematic: the gain bench and the project row ``gain_phase_margin``, least 53.2 degrees (ff_85_3v6_rchigh; 57.9 at ss_m40_3v0_rchigh) at 17 corners in the CI run of commit 1415a70 (48.0 degrees at ss_m40_3v0_rchigh before the flatter bias reference). The row stays pending for the extracted netlist. The sizing script adds node A's capacitance to its model of the X loop and prints its margin at gains 1 and 8 (49.2 degrees or more, gain 1 at ss_m40_3v0_rclow).
   * - During a supply ramp, ready can rise before OUT is valid.
     - The controller gets a supply-good input that keeps PD asserted and the ready counter cleared until VDD reaches 3.0 V. The ramp run checks that ready does not rise before OUT has settled.
     - Covered on the schematic (R13): the OK output replaces the supply-good input, and the controller counts from it and clears ready at once when it falls. The project's rows ``ready_after_settled`` (settled VDD and the 1 ms ramp, least 98.6 us, ss_m40_3v0_rchigh) and ``ready_after_slow_ramp`` (the 10 ms ramp, least 56.7 us, ff_85_3v6_rclow) hold it, pending for the extracted netlist. OK's trip point lies below the plan's working minimum at 10 of 11 corners (Findings of step 4 below).
   * - At gain 8, waking up to a high output level can take longer than 100 us.
     - wake_us includes a gain-8 case that starts from Z = 0 with IN1 at 1.1 V. I(MP12) is raised within the current budget, or Z is precharged during wake-up, until that case meets 100 us. The ready count is set from the worst case.
     - Covered on the schematic (R12): the powerdown bench's gain-8 run from Z at VSS reads 88.9 us at worst (ss_m40_3v0_rchigh) through the controller, and the ready count of six clock edges at 32 kHz (187.5 us) lies above it. wake_time stays pending for the extracted netlist.

Findings while building step 2
------------------------------

Building the matching primitives turned up one weakness that the plan did not foresee. The
library's pair-offset row still passes, with thin margin.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - Cause and change
     - Status
   * - A ratioed mirror on one row, or a 1:2:4 mirror on two, reads up to -81 uV of offset from
       its layout alone (``signoff run signoff/aucor.toml`` of 2026-12-25, mirror_p_w2_l1_1to4),
       against the limit of 100 uV, although every centroid agrees within 5 nm.
     - The source strip beside an end dummy serves one active finger instead of two, so the
       device that owns the row's ends sees less source drop. A 1 um source track with a via1
       stack in every source strip cut the 1:2:4 mirror from -90 to -70 uV. The solve of the
       extracted network is in the library guide, section Results.
     - Open. ``mirror_array`` does not yet balance the ends of an unequal ratio. Mirrors in the
       CFDDA (MN7/MN8, MP12/MP13) are sized in step 3 and must be checked against this before
       layout in step 5.

Argument checks
---------------

Tried as a new user would, the foundation's generators drew broken cells from malformed
arguments without a word: a pair whose source was named ``DA`` shorted the source to drain A, a
ring around an inverted box was drawn around the swapped box, and ``mos("nfet", True, 0.5)``
drew a 1 um device. Every primitive now refuses such arguments before it draws, through the
shared checks in ``aucor.inputs``. The calls that exposed the fault, with further cases on
every primitive, are in tests/test_inputs.py, together with the names ``S_1`` and ``VDD``, which
must still pass.

Findings while building step 3
------------------------------

Step 3 (CFDDA sizing and schematic) has built the whole block on the schematic. Where a
simulation contradicted the plan or showed a fault, the design was changed at the cause, as
below. doc/cfdda.rst gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - Cause and change
     - Status
   * - The buffer with cascoded Miller capacitors (from the folding nodes to OUT) read 84 degrees
       of phase margin at tt, yet its closed loop peaked by 7 to 13 dB and its step rang.
     - A resonance near 6.7 MHz brought the loop gain back to -6 dB where its phase crossed
       -180 degrees: the phase margin was large and the gain margin was 6 dB. The compensation is
       now a Miller capacitor on each output gate with a nulling resistor (first 75 kOhm of
       xhigh_po, then a transistor in triode, below), which keeps 26.6 dB or more of gain margin at
       every corner. The buffer bench prints the gain margin beside the phase margin.
     - Covered for the buffer alone: the project row ``buffer_phase_margin`` passes on the
       schematic at all 17 corners, least 55.2 degrees, gain margin 19.0 dB or more (design
       review R24, first part). The follower and gain benches carry the real buffer in every
       loop.
   * - The plan says that the reference's ΔVGS is nearly flat over temperature, so that I0
       follows 1/R.
     - In the kit's models (both the combined set that signoff uses and the older libs.tech/ngspice set) the drop on RB is proportional to absolute
       temperature (65 mV at -40 C, 86 mV at 27 C, 105 mV at 85 C); RB falls as it warms in the
       older set and hardly moves in the combined one, so I0 spans 0.65 to 1.47 of its tt value, with temperature and the resistor corner. The buffer and bias draw
       1.5 times their tt current at ff_85_3v6_rclow, which left the front end about 6.7 uA at tt
       for the plan's aim of 27 uA at every corner. Each class-AB stack of the buffer now carries
       I_SB/2 through half-width devices, which gives back 2.0 uA at tt (3.0 uA at
       ff_85_3v6_rclow) with the output pair's standby current unchanged.
     - The block draws 18.3 uA at tt_27_3v3 and 27.2 uA at ff_85_3v6_rclow at code 4 on the
       schematic, without the OK detector, which is still to come; code 7 draws 29.69 uA there (trim bench) and the widened I_SB source 48.4 uA (fault isb_source_widened). A reference with a smaller
       spread stays one of the plan's levers.
   * - The buffer's xhigh_po nulling resistors made ngspice's operating point fail (an overflow
       in the resistor model's voltage coefficient) in 6 of 17 runs of the difference bench and
       in one of the buffer bench.
     - Every overflow was in the body of the NG side's resistor, whose node towards the Miller
       capacitor only that resistor holds at DC. The nulling resistors became transistors in
       triode, and are now res_high_po, whose model has no voltage coefficient (next row). The
       bias reference's resistor carries DC current and stays xhigh_po.
     - Covered: no run of the buffer, follower, gain, difference or step bench has failed
       since, at 17 corners.
   * - Woken at gain 8 with IN1 at 1.1 V, the block settled into an oscillation of about
       200 mV peak to peak on OUT at ss_m40_3v0, with Z quiet.
     - OUT at 2.5 V sources 86 uA into Rf, Rg and the load, PG falls to 1.55 V on a 3.0 V
       supply, and the triode pfet that nulled PG's Miller capacitor (its body on VDD) rose to
       about 1 MOhm. The buffer's loop gain then crossed again near 13 MHz, -17 degrees at code
       4. The nulling resistors are now five res_high_po segments of W = 0.69 um, L = 31.5 um in
       series (about 75 kOhm), which hold that point above 104 degrees.
     - Covered: the buffer bench now also breaks the loop with OUT 0.5 V below VDD and 20 kOhm
       to 1.1 V, and at 0.3 V with 20 kOhm to 0.7 V, and ``buffer_phase_margin`` holds those
       figures too; the triode version reads -16.6 degrees there at ss_m40_3v0.
   * - The mirror MN5/MN6 (plan: W = 10 um, L = 40 um) sat in triode, and the gain error read 1.6
       to 2.0 % at +200 mV.
     - A low-voltage cascode that holds MN5's and MN6's drains at 0.12 to 0.29 V is below a VDSAT
       of 0.33 V at that gm/Id. A 20/20 mirror with CN from a long n-diode kept them saturated
       (0.12 to 0.46 % at 17 corners). The mirror now in the schematic is again 10/40 (two 10/20
       in series) for R23, with CN from a W = 0.7 um, L = 20 um diode: its drains rest at 0.27 to
       0.32 V at ss_m40_3v0 and 0.46 to 0.50 V at ff_85_3v6 over the sweep, and the gain error
       reads 0.18 to 0.53 % at 17 corners; the sizing script reads the upper device of each 0.09 to
       0.13 V above its VDSAT at tt_27_3v3, ss_m40_3v0 and ff_85_3v6.
     - Covered on the schematic by the difference bench; the hand check under mismatch is open
       (R23 below).
   * - ngspice's operating point can land in a false state, with nodes beyond the rails, because
       the schematic has no junction diodes.
     - Seen on the copy of the block that the follower and gain benches build for the X loop, at
       ff_85_3v6_rchigh; a VDD ramp from 0 V does not reach it. The benches hint that copy to
       VREF.
     - Open as a weakness: a Monte Carlo sample or a new bench can meet such a state again. The
       remedy is junction areas on the schematic's devices.

Cases from the third reading and the prototype
----------------------------------------------

The plan lists R15 to R26 with its fixes. Their state in the project:

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Id
     - What holds it now
     - Still open
   * - R15, R22
     - No follower on node A; MN7 (four units of W = 5 um, L = 2 um) sits on node A itself. The
       gain bench's gain-8 margin, least 53.2 degrees at 17 corners on the schematic (CI run of
       commit 1415a70, ff_85_3v6_rchigh; 48.0 before the flatter bias reference), with the
       slew branch's half unit on node A. The sizing script's table of node A's capacitances
       (C_A 136 fF at tt_27_3v3, within 0.1 % of an AC reading) and \|rx(fc)\| (1.09 to
       1.42 kOhm at 17 corners) shows the plan's rule for rx missed at every corner: eight times
       \|rx(fc)\| is 8.8 to 11.4 kOhm against Rf/4 = 5 kOhm, while the gain-8 margin that the
       rule stands for is met. The plan keeps the rule as information only, the sizing script
       prints it so, and the margin row is the gate.
     - The gain-8 margin has 8.2 degrees to spare (53.2 at ff_85_3v6_rchigh), above the 52 that
       R36 set for the layout's room, and the X loop 5.6 (R19); node A's layout capacitance
       (plan, section Node A in layout, R27, R35) is still to be measured in step 5.1.
   * - R16
     - The powerdown bench times the wake-up only with VDD settled, against the expected value
       (IN1, or 2.5 V at gain 8), and an end value more than 1 % off reads 10000; the ramp runs
       report only the ready margin. wake_time met on the schematic, 88.9 us at worst
       (ss_m40_3v0_rchigh), and the fault reference_stuck (NB held at VSS) fails it.
     - The extracted netlist.
   * - R17, R25
     - The proportional slew-enhancement branch, at a gain of one since the flatter bias
       reference, and the step bench: rising slew 1.043 to 1.046 of its hand value (row
       slew_vs_hand), no toggling, 0.03 to 0.89 mV of ripple on the ramps at 0.4, 1, 2 and 3
       times the threshold at 17 corners (row slew_branch_ripple; ripple taken about the ramp's
       own line, see doc/cfdda.rst, section Slew), and the falling edge faster than the rising
       one at every corner (row falling_edge_faster, 1.098 at worst, ff_85_3v6_rclow), all met
       on the schematic in the CI run of commit 1415a70. With the old reference no gain met both
       this row and the wake-up, because the rising slew followed I0/Cz over 2.78 times and the
       falling edge 1/(k·Rf·Cz) over 1.37 times; the flatter reference takes the rising slew's
       spread to 1.97 times.
     - The gain-8 wake-up, 93.8 us on a development bench at ss_m40_3v0_rchigh, has 6.2 us of
       room under the wake_time row's 100 us before the powerdown bench and the layout; the
       branch's largest current is I0/4 (0.11 uA at ss_m40_3v0_rchigh) against the plan's
       0.75 uA.
   * - R18
     - The common-mode bench and the project row tail_loss at 17 corners, against the tail's
       current with the inputs at VREF: 0.263 % at worst (ss_m40_3v0_rclow), 0.206 % at
       ss_85_3v0 (``signoff run signoff/cfdda.toml --only spec`` on a copy of the working tree
       of the input-headroom change, 2026-12-26). The common-mode and supply benches build the
       block from its parts and read each tail through a meter on its units' sources and well
       (ports STA and STB), and tests/test_tail_meter.py holds the meters to the cascodes'
       drain current at ss_m40_3v0_rclow (0.26328 % both, and a working minimum of 2.8153 V
       against 2.8145 V).
     - The extracted netlist. Before that change the row was judged at ss_m40_3v0 alone
       (0.68 %), and it read 1.79 % at ss_m40_3v0_rclow and 1.16 % at ss_85_3v0: at 3.0 V and a
       1.1 V common mode the quad of W = 4 um, L = 20 um took 1.575 V of VSG, and the tail's
       long units of W = 4 um have a soft knee. A CPT diode of W = 4 um, L = 16 um had spread
       the loss evenly (0.65 % at worst) but left the tail units 18 to 23 % below their design
       current, and leaving the cascodes out gained 13 mV; the quad of two fingers of
       W = 6 um, L = 13 um and units of W = 8 um are kept (doc/cfdda.rst, section Input
       headroom).
   * - R19
     - The project row x_loop_margin: the gain bench's Tian probe at MP4's gate, gains 1 and 8,
       least 50.6 degrees at 17 corners on the schematic (ss_m40_3v0_rclow, CI run of commit
       1415a70; 54.9 before the flatter bias reference, whose extra current at -40 C moves the
       loop's crossover up). The sizing script's model of the X loop reads 49.2 to 57.0 degrees
       at gain 1 and 56.0 to 70.2 at gain 8, and its crossover within 2 % of a Tian probe at
       tt_27_3v3.
     - The extracted netlist (plan step 5): 0.6 degrees over R36's target of 50 at
       ss_m40_3v0_rclow, while R35's prototype found the tails' wells alone worth about 16
       degrees at gain 1. At gain 8 the X loop crosses at only 1.7 to 2.2 times fc (before the
       flatter reference).
   * - R20
     - The sizing script prints MP3's margin with IN3 at 0.7 V at 17 corners: 0.87 to 0.96 V
       above its VDSAT plus 50 mV in ngspice (node A at 0.71 to 0.92 V), held against .op at
       tt_27_3v3.
     - The hand margin reads 60 to 79 mV high at the eight corners at 85 C, past the tolerance
       that it is judged by at tt_27_3v3.
   * - R21
     - The sizing script's offset terms use the sensitivities found by injecting 1 mV at each
       gate: the mirror's reads 2.63 a device at tt_27_3v3, against 2.72 from 2·gm_n/gm_p. At
       17 corners they give σ = 3.13 to 3.56 mV (3σ 9.4 to 10.7 mV), MN8 the largest term.
     - Covered: the offset bench under 40 and 500 samples; the 500-sample σ reads 1.10 times the script's at tt_27_3v3, which doc/cfdda.rst, section Offset, takes apart (devices the script does not split, the draws of the seeds, the non-linear response).
   * - R23
     - The difference bench at 17 corners on the schematic (worst 0.531 % against 3 %), and the
       hand check with ±3σ of tail and mirror imbalance at tt_27_3v3, ss_m40_3v0 and ff_85_3v6:
       worst 1.68 % with both at -3σ at ss_m40_3v0, after a squarer quad (4/20), a 10/40 mirror,
       tails of four times the area and a lower CPT. The first point read 14.2 % there; doc/cfdda.rst lists
       the three attempts.
     - Covered on the schematic as well: the project row gain_error_mismatch holds mean + 3σ of the difference bench's gain error under 40 samples at tt_27_3v3, ss_m40_3v0 and ff_85_3v6 to 3 %: 1.21 % at tt_27_3v3, 1.83 % at ss_m40_3v0 and 1.23 % at ff_85_3v6 in the CI run of commit 1415a70 (0.96, 1.44 and 0.96 % before the flatter bias reference; doc/cfdda.rst, section Gain error under mismatch). Open: the extracted netlist.
   * - R24
     - The buffer bench and its row buffer_phase_margin (least 58.8 degrees in the CI run of
       commit 1415a70, 55.2 before the flatter bias reference, at rest and under the gain-8 load
       near the top and the bottom of the range); every loop bench uses the real buffer.
     - The extracted netlist.
   * - R26
     - The block meets every row that has a bench at 17 corners on the schematic, at 20.2 uA
       (tt) to 26.0 uA (ff_85_3v6_rclow), with 53.2 degrees at gain 8 (ff_85_3v6_rchigh) and
       falling_edge_faster met, in the CI run of commit 1415a70. The flatter bias reference
       (R36) took the spread of I0 from 2.25 to 1.59 times over the corners, which is what the
       plan asked of a reference with a smaller corner spread; degeneration resistors that track
       it were not needed.
     - The extracted netlist. The offset, swing, trim, mismatch, power-down, wake-up and ready rows hold on the schematic; OK's trip point does not (Findings of step 4 below).

Cases from the review of the layout plan
----------------------------------------

The plan's review lists R27 to R34 from a reading of its layout section, and R35 and R36 from a
prototype on the landed schematic with an extracted quad. Their state in the project:

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Id
     - What holds it now
     - Still open
   * - R27
     - Nothing yet.
     - Node A drawn and extracted first, its capacitance in the schematic and the sizing script
       (plan step 5.1).
   * - R28
     - Nothing yet.
     - Cz, CC1 and CC2 as repeated instances of the drawn MIM unit (plan step 5.2).
   * - R29
     - Nothing yet.
     - The step bench reads MPZ and M9R4 by name; it must read Cz·dV(Z)/dt and a labelled net
       before the extracted netlist (plan step 5.4).
   * - R30
     - Nothing yet.
     - The quad's per-device widths, read from the schematic by the layout script (plan step 5.4).
   * - R31
     - Nothing yet.
     - The floorplan measured from the primitives. The bias reference now adds RC, seventeen
       xhigh_po segments of W = 0.69 um and L = 82 um, and MCT1 (40 um²) and MCTC (100 um²)
       to what the layout must place (plan steps 5.2 and 5.5).
   * - R32
     - Nothing yet.
     - The three layout faults reaching named groups of the block (plan step 5.5).
   * - R33
     - Nothing yet.
     - The array of series stacks (plan step 5.1).
   * - R34
     - The OK detector ``cfdda_ok`` and the pin OK, with the port lists of signoff/cfdda.toml.
     - Its layout (plan step 5).
   * - R35
     - The schematic's room, which R35 found too small for any drawn quad, is now R36's: the
       gain-8 margin is 53.2 degrees at worst and the X loop's 50.6, against the targets of 52
       and 50 (CI run of commit 1415a70, doc/cfdda.rst, section Findings of the flatter
       reference).
     - The node A study with the whole extracted region, tails and wells included (plan step
       5.1). The X loop has 0.6 degrees over its target at ss_m40_3v0_rclow, against about 16
       degrees that the prototype's wells took at gain 1, so the pairs must be drawn short with
       small wells, or the X loop given margin of its own, before the gain-8 margin's room is
       of use.
   * - R36
     - The bias reference with a CTAT branch (doc/cfdda.rst, section Bias reference): I0 at
       -40 C is 1.27 to 1.34 times the old reference's and at 85 C 0.944 to 0.987 times, at
       every process and resistor corner (``make sizing`` at commits 353b00a and 1415a70). On
       the schematic: gain 8 at least 53.2 degrees (ff_85_3v6_rchigh), the X loop at least 50.6
       (ss_m40_3v0_rclow), 26.01 uA at ff_85_3v6_rclow at code 4 and 28.38 uA at code 7, every
       row met before still met (CI run of commit 1415a70). The slow-corner wake-up on a
       development bench: 81.0 us with the old slew branch and 93.8 us with the gain of one,
       which now meets falling_edge_faster (106.8 us with the old reference).
     - The extracted netlist; the powerdown bench now times the wake-up through the
       controller (87.0 us at worst, R16). RB, RC and the OK detector's resistor are
       res_high_po now, whose temperature coefficient ngspice applies (R37).

Cases from the review of step 4's resistors, headroom and CI budget
-------------------------------------------------------------------

The plan's review of its step 4 sections lists R37 to R41. Their state in the project:

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Id
     - What holds it now
     - Still open
   * - R37
     - The tempco bench (benches/cfdda/tempco.py) runs the figures that the xhigh_po coefficient
       moves at 17 corners, the step bench's three rows among them, and its rows hold them to
       the sign-off limits. With the coefficient, the reference of commit fe963b2 read 30.60
       and 33.35 uA at codes 4 and 7, a 105.1 us wake-up and falling_edge_faster 0.950. RB and
       RC are now res_high_po and the OK detector holds no resistor, so the block holds no
       xhigh_po and reads the same both ways: falling_edge_faster 1.137, 25.86 and 28.16 uA at ff_85_3v6_rclow, an
       86.95 us wake-up, 52.55 degrees at gain 8 and 50.67 on the X loop (doc/cfdda.rst,
       section Resistor temperature coefficients; ``signoff run`` of the change's working
       tree, 2026-12-26).
     - The extracted netlist.
   * - R38
     - The tempco bench prints the working minimum, the tail loss, the trip figures and the
       gain error (row tempco_gain_error, 0.495 % at worst), and its rows judge them at 17
       corners. With no xhigh_po left, both ways read the same. Since the quad of two fingers of
       W = 6 um, L = 13 um and tail units of W = 8 um the working minimum is 2.580 to 2.815 V
       (ss_m40_3v0_rclow), against 2.822 to 3.034 V before, and the tail loss 0.263 % at worst
       (``signoff run signoff/cfdda.toml --only spec`` on a copy of that change's working tree,
       2026-12-26; doc/cfdda.rst, section Input headroom).
     - The extracted netlist; 35 mV of room to 2.85 V at ss_m40_3v0_rclow.
   * - R39
     - The supply bench and the sizing script print OK's trip points against the working
       minimum, the same both ways. On nominal devices OK falls 10 to 154 mV above the working
       minimum (a spread of 144 mV) and rises 8 mV or more below 3.0 V, so
       ok_trip_over_working_min and ok_trip_headroom and their tempco rows are met at 11
       corners; the rise lies 21 to 28 mV above the fall on the bench's 2 ms ramps, 6.7 to 6.9
       mV of it the detector's hysteresis (``signoff run`` on a copy of the working tree of
       the change, 2026-12-26; doc/cfdda.rst, section Power-down, OK and the controller).
     - The extracted netlist. Under mismatch the fall less the working minimum spreads by 13
       to 17 mV (one sigma), which does not fit the window at ss_m40_3v0_rclow and
       ff_85_3v6_rchigh; the row ok_under_mismatch is missed and pending.
   * - R40
     - The swap renames and counts both kit names, fails on any xhigh_po instance left, and
       tests/test_tempco.py plants a patch that stops renaming the generic name, which must
       fail on a netlist with one generic segment.
     - The bench reads cfdda's netlist alone, which holds the parts that the gain deck's X loop
       and the common-mode and supply decks' tail meters need only on the schematic; once the
       block is extracted those figures move to a bench on the parts.
   * - R41
     - Sign-off runs the block's benches in short forms, and design/cfdda/forms.py holds each
       short form to its full form at tt_27_3v3 and at the corners where its rows are worst
       (doc/cfdda.rst, section Sign-off time). The block's sign-off took 807 s on two cores on a
       copy of the working tree of the change and 879 s in ``.ci/run`` on a fresh clone of
       commit cb6c81a (1388 s in all), 2026-12-26, against 1783 s for commit ebe5c96. With the
       tempco benches (389 s of run time) and the reference on res_high_po, which made the
       other decks about a quarter faster, it took 814 s in ``.ci/run`` on a fresh clone of
       commit f9a1312 pinned to two cores (1291 s in all), 2026-12-26. With the tail-loss row at 17
       corners, the front end of the input-headroom change and the difference deck in the
       tempco bench it took 905 s on a fresh clone of commit 26babac (1474 s in all, with the
       library's unchanged sign-off 14 % slower than in the run before). With the bench
       ok_mismatch, about 345 s of it, it took 1688 s on a fresh clone of commit f8befeb (2549 s
       in all, with the library's unchanged sign-off 478 s against 262 s), past the 20 minutes.
     - Extraction and the parts' own sign-off add more in step 5; the block's sign-off is
       past the plan's 20 minutes for the schematic level.

Findings of step 4
------------------

Building the controller, the OK detector and the power-down benches found three more cases,
and the tempco bench a fourth.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - Cause and change
     - Status
   * - With PD high the block drew 2.58 uA at tt_27_3v3 (an operating point with PD high),
       26 times the power-down limit, and 11.6 nA at ff_85_3v6.
     - OFF held PG at VDD and NG at VSS, but the floating class-AB device MB1 between them had
       its gate on AP, which floated low, so it conducted from one clamp to the other. OFF now
       also holds AP at VDD and AN at VSS, and PD holds node A at VSS, so MN7 no longer sinks
       from X through the feedback network in power-down.
     - Covered on the schematic: powerdown_current, 0.20 to 1.38 nA at 17 corners through the
       controller (doc/cfdda.rst, section Power-down, OK and the controller).
   * - The plan puts OK's trip point between the working minimum (each tail within 1 % with the
       inputs at 1.1 V) and 3.0 V, and expected about 2.86 V at the slow corner. The block as
       sized needs 2.98 V at ss_m40_3v0, 3.01 V at ss_85_3v0 and 3.04 V at ss_m40_3v0_rclow.
     - The window is empty at two corners and 24 mV wide at ss_m40_3v0. The detector kept rises
       below 3.0 V everywhere (39 mV below at worst) and falls 37 to 226 mV below the working
       minimum at 10 of 11 corners. A fixed VX set by hand at each corner would not fit four
       corners with the present long p-units; at W = 12 um instead of 4 um every corner fits,
       with a VX of about 1.30 V held within about 10 mV, which none of the three VX circuits
       studied comes near.
     - Covered on the schematic since the input-headroom change (R38, R39): the quad of two
       fingers of W = 6 um, L = 13 um and tail units of W = 8 um put the working minimum at
       2.580 to 2.815 V, and OK falls 10 to 154 mV above it and rises 8 mV or more below 3.0 V
       on nominal devices. ready_after_slow_ramp reads 149.8 us at worst (ff_85_3v6_rchigh).
   * - Under ``set ngbehavior=hsa``, which signoff sets, ngspice solves every point of a DC
       sweep from zero by gmin stepping, about 0.5 s a point in the block.
     - The difference bench reads its sweep from one staircase transient: 3 s a run instead of
       10 s, within 0.0044 % of the DC sweep over all 137 runs, and the fault rf_shorted is now
       caught at all 17 corners instead of 16, by a first check that reads 1000 for a loop
       that rings.
     - Covered (doc/cfdda.rst, section Models).
   * - A reference of res_high_po with the detector's VX left on xhigh_po passed every row
       but ready_after_slow_ramp, -84.7 us at ff_85_3v6_rclow: OK rose at 2.685 V instead of
       2.767 V, before OUT had settled.
     - VX was I0/10 into xhigh_po, which had cancelled RB's and RC's resistance while they
       were xhigh_po too. With them on res_high_po, whose resistance rises 6 % from -40 C to
       85 C, VX fell with I0 at the hot corners. VX then became ten of the same pfets into 39
       res_high_po segments, which brought it back at the hot corners (1.181 V at
       ff_85_3v6_rclow) for about 0.5 uA more supply current; it is now an n-diode fed with
       I0/8 (next row).
     - Covered on the schematic: ready_after_slow_ramp 149.8 us at worst (ff_85_3v6_rchigh;
       doc/cfdda.rst, section Power-down, OK and the controller).
   * - Under mismatch OK stayed low or rested mid-level in a share of parts.
     - VX, I0 into a resistor, carried the bias's mismatch; now an n-diode, with feedback from
       OKB.
     - Open: 14 of 680 parts stay low at 3.0 V.

