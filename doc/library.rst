The Aucor library
=================

Every primitive is a function that returns an ``aucor.Cell``. The cell holds a klayout.db
layout with one top cell, the ports in order, the pins (a label and a pin shape on met1,
met2 or met3 in the top cell) and the device list, with type, W and L of one finger, the
number of fingers and the centre of each finger's channel. ``Cell.subcircuit()`` writes one kit instance a
finger, and ``Cell.write(folder)`` writes ``NAME.gds`` and ``NAME.spice``. Coordinates are
integers in database units of 5 nm, and ``tech.um()`` refuses any size off that grid.

A primitive checks its arguments before it draws anything, with the checks in
``aucor.inputs`` that every primitive shares. A size must be a real, finite number of um on the
grid, and a count a whole number of at least 1, so ``True``, ``"2"``, NaN and inf are refused
rather than read as 1 um or passed on to klayout.db. A net name must be a letter followed by
letters, digits and underscores (``S_1`` and ``VDD`` pass, ``a b``, ``S[0]`` and an empty name
do not), and it must differ from every other port of the cell, in any case, since SPICE folds
case. A pair's body may equal its source, which is the default. A ring's inner box must have its
right beyond its left and its top beyond its bottom, because ``db.Box`` would silently swap an
inverted pair. Each refusal is a ``ValueError`` whose message starts with the parameter and the
value, as in ``source = 'DA' collides with the port DA``.

Drawing
-------

A transistor row is drawn by ``aucor.row.Row``. Source and drain regions are 0.29 um wide
between gates and are contacted to li1 and met1 over their whole width. Each met1 strip rises
to a met2 track above the row, one track a net, and each gate falls in poly to an li1 and met1
track below the row, again one track a net. With one track a net, any assignment of nets to
fingers can be wired, which the pair and the mirror arrays rely on. A row takes one gate length
for all its fingers or one a finger (the cascode stack), and a track may be taller than the
rest, with as many vias from each strip as its height holds. An nfet row gets nsdm
and hvntm, a pfet row psdm, and ``_mark_hv`` merges the thick-oxide marker (hvi) over every
diffusion, tap and poly of the cell.

Rings are four rectangles of tap, li1 and met1, closed at the corners, with licon and mcon rows
on every side. A p-tap ring sits on the substrate. An n-well ring carries an n-well that covers
the ring and everything inside it, so a pfet inside the ring sits in that well, on the ring's
net. ``mos`` and ``pair_interdigitated`` draw their own ring at the smallest legal clearance and
join the body tracks to its sides. ``ptap_ring`` and ``nwell_ring`` take an inner box in um and,
with ``around=``, copy a cell inside and refuse a box smaller than it needs.

In ``pair_interdigitated`` each pattern letter is a unit of two fingers that share a drain, so
the row reads ``body S DA S DB S ... S body`` with a dummy gate at each end. The dummies and the
end regions are on the body net, which is the common source unless ``body`` names another net.
When the body is the source, a dummy has all four terminals on one net and LVS drops it. The
source region next to a dummy carries one finger's current where every other carries two, so a
pattern whose end fingers both belong to A gives A less source drop. ABBA with four fingers a
side read -68 uV (n) and +168 uV (p) in the pairs bench. The default ABBABAAB ends on A at one
side and B at the other and shares one centroid.

Arrays
------

``pair_common_centroid``, ``mirror_array`` and ``quad_common_centroid`` build their rows from
the same two-finger units as the pair, with a dummy on the body net at each end of every row.
Their tracks are 0.28 um tall, so that a via2 can land on them, and the source track is 1 um
tall (see Results). Rows are stacked bottom to top 0.3 um apart, and a net that more than one
track carries is joined by a met3 column right of the rows, with a via2 on each of its met2
tracks and a via1 and via2 stack on each of its met1 gate tracks. The body net is joined
through the ring instead.

* ``pair_common_centroid(type, w, l, fingers, pattern="AB")`` draws the pattern on one row and
  the pattern with A and B swapped on the row above, so each device holds the same positions
  over the two rows and both centroids fall on the middle of the array. ``fingers`` counts
  each device's fingers over both rows.
* ``mirror_array(type, w, l, ratio, units=1, rows=1, diode=True)`` gives device Mk
  ``ratio[k] * units`` units. On one row, every device's units sit symmetrically about the
  row's centre, which allows at most one odd count (it takes the centre unit). When two
  devices tie for the outermost free places, the lower index goes outside, so a 1:1 mirror of
  two units a side reads ``M0 M1 M1 M0`` with the diode next to both dummies, as MN5 and MN6
  in the CFDDA. On two rows, the second row is the first reversed, which needs every count
  even. With ``diode=True`` M0's drain is the gate net G.
* ``quad_common_centroid(w, l, fingers)`` draws the CFDDA's input quad in four n-wells. Pair
  one (MP1, MP2, wells on S12) sits top left and bottom right, pair two (MP3, MP4, wells on
  S34) top right and bottom left. Each well is one interdigitated row in an n-well ring on its
  pair's source, and the four wells are copies of one drawing placed symmetrically about the
  origin, 2 um apart, so all four devices share one centroid. Every net leaves its two wells
  in a met3 drop to its own met2 jog in the channel between the upper and lower wells.
* ``cascode_stack(type, w, lengths, fingers=1)`` puts M1 to Mn in series on one diffusion, one
  gate length each, from S through N1, N2 and so on to D. Neighbouring stacks share their end
  regions, so every second one is reversed, and the inner nodes are contacted and joined. It
  has no dummies, because nothing in it is matched, and sits in its own ring on B.

Test cells
----------

cells/library.py lists the 21 test cells, cells/*.spice holds their schematics and
cells/*.intent.toml their matching intents, all written by hand. Every cell carries the taps its devices need, because a lone transistor fails
the latch-up rule LU.2 in Magic's full deck.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - nfet_w2_l0p5_f1, nfet_w2_l0p5_f4
     - nfet, W = 2 um, L = 0.5 um, one and four fingers, in a p-tap ring on B
   * - nfet_w4_l8_f1, nfet_w4_l8_f2
     - nfet, W = 4 um, L = 8 um, one and two fingers, in a p-tap ring on B
   * - pfet_w2_l0p5_f1, pfet_w2_l0p5_f4, pfet_w4_l8_f1, pfet_w4_l8_f2
     - the same pfets, each in an n-well ring on B
   * - pair_n_w1_l1_f8
     - n-channel pair, eight fingers a side of W = 1 um, L = 1 um, with its common source on VSS (the substrate), in a p-tap ring on VSS
   * - pair_p_w1_l1_f8
     - p-channel pair of the same size in its own n-well tied to the common source S, as the CFDDA's input pairs
   * - ring_ptap_nfet_w2_l0p5, ring_nwell_pfet_w2_l0p5
     - a bare one-finger device inside ``ptap_ring`` or ``nwell_ring``, 1 um clear of its contents
   * - pair_cc_n_w1_l1_f8, pair_cc_p_w1_l1_f8
     - the two pairs again, cross-coupled on two rows (AABB over BBAA)
   * - quad_p_w1_l1_f8
     - the input quad, W = 1 um, L = 1 um, eight fingers a device in each well
   * - mirror_n_w2_l1_1to1_u2
     - n-channel 1:1 mirror, units of two fingers of W = 2 um, L = 1 um, two a side, one row with the diode at both ends
   * - mirror_p_w2_l1_1to4
     - p-channel 1:4 mirror of the same units on one row (BBABB), on VDD
   * - mirror_n_w2_l1_1to2to4_u2_2row
     - n-channel 1:2:4 mirror, two units a ratio step, on two rows
   * - mirror_p_w2_l1_1to1_u2_2row
     - p-channel 1:1 mirror on two rows (AB over BA)
   * - stack_n_w2_l1_0p5_f2
     - n-channel cascode, W = 2 um, L = 1 um under L = 0.5 um, two stacks
   * - stack_p_w2_l0p5_1_2_f1
     - p-channel stack of three, L = 0.5, 1 and 2 um

A ring with nothing inside is not a test cell, because the sign-off LVS refuses a schematic
with no device.

Layout check
------------

R-C extraction and LVS cannot see whether a row ends in dummies, whether a guard ring is
closed or whether matched devices share a centroid. ``python -m aucor check GDS --intent FILE
[--cell NAME]`` checks exactly those three things against a matching intent, a TOML file that
is written by hand for each cell and never by the code that draws it. ``make check-layout``
runs it on every cell of cells/library.py with cells/NAME.intent.toml, so a cell without an
intent fails.

.. code-block:: toml

   [device.A]
   gate = "GA"
   diffusion = ["DA", "S"]      # the two source and drain nets, in any order
   [device.B]
   gate = "GB"
   diffusion = ["DB", "S"]

   [[row]]                      # every diffusion row that holds fingers of these devices
   devices = ["A", "B"]
   dummy = "S"                  # the well or ring net that the end dummies sit on

   [[ring]]
   net = "S"
   devices = ["A", "B"]

   [[centroid]]
   devices = ["A", "B"]

The cell is extracted flat with KLayout's LayoutToNetlist. A pfet is a gate over p+ diffusion
inside an n-well, with the well as its bulk, and an nfet is a gate over n+ diffusion outside
the n-wells, with the substrate as its bulk (everything outside the wells, which the p+ taps
reach). Every gate polygon is one transistor, and nets take their names from the labels on
li1, met1, met2 and met3. A transistor belongs to device X when its gate is on X's gate net and
its two diffusions are on X's diffusion nets, taken as a set, because KLayout names source and
drain by geometry alone (in our rows it calls the left diffusion the source). A
diode-connected device simply lists its gate net among its diffusions. The three tables are
optional, but an intent needs at least one of them, and every table's keys are required.

.. list-table::
   :header-rows: 1

   * - Rule
     - Passes when
     - Failure reads
   * - ``[[row]]``
     - In every diffusion island that holds a finger of a listed device, the gates are ordered
       by x, and the outermost gate at each end has its gate and its outer diffusion (probed
       just outside the gate, never taken from KLayout's source and drain) on the dummy net.
       The dummy net must also be the bulk net of every transistor in the island, because a
       rail-tied dummy inside a source-tied well forward-biases the well.
     - ``dummy: row A B, left end: gate at (x, y) on GA with outer diffusion on S is not a
       dummy on S`` and ``dummy: row A B at (x, y): dummy net VDD is not the well net S of its
       pfets``
   * - ``[[ring]]``
     - Every transistor of every listed device lies inside a hole of the merged tap on the
       ring's net, and inside a hole of the merged met1 on that net. Any hole will do, so a
       strip across the ring or a second ring on the same net is fine.
     - ``ring: no closed ring on tap of net S around A at (x, y) (8 of 8 transistors)``, one
       line a layer and device
   * - ``[[centroid]]``
     - The W-weighted mean of the channel centres of every listed device agrees with every
       other's within 5 nm in x and in y, computed in exact fractions of the database unit.
     - ``centroid: A (x, y) and B (x, y) differ by dx = 10.0 nm, dy = 0.0 nm`` for the worst
       pair of the group, with dx and dy taken as the second device's centroid minus the first's

Coordinates are in um. After the failures the check prints ``errors = N`` and exits 1 if N is
not zero and 0 if it is. Anything it cannot judge exits 2 with one line that says why: a
missing, empty or unreadable GDS, a cell that is not in the GDS or a choice of top cells
without ``--cell``, an intent with a TOML error, an unknown or missing key, a wrong type or a
badly named device or net, a net of the intent with no label in the layout, a device with no
transistor, and a gate that KLayout cannot make into a transistor.

tests/cases holds the layouts that the unit tests draw for the check, with their intents: the
p-channel pair with rail-tied dummies in a source-tied well, a mirror row that ends in its
diode finger, rings with a one-grid gap in the tap or in met1, pairs whose centroids differ by
10 nm, 6.25 nm and exactly 5 nm, and a correct dummy whose outer diffusion KLayout calls the
drain.

Benches
-------

The two library benches are generated by benches/aucor/make_decks.py from the cell list. Every
drain sits at vdd/2 on its own 0 V source and every gate follows one swept node, so the deck
is a single DC sweep from 0.3 V to 2.5 V in 1 mV steps (every crossing lies between 0.67 V
and 1.79 V over the three corners). For each device the deck finds where the drain current
crosses 1 uA per um of width, interpolating ln(I) between steps. Two kinds of cell are biased
differently:

* In a mirror the diode's drain is its gate, so there every drain follows the gate through its
  0 V source. All of the mirror's devices then run at VDS = VGS, and the reference kit device
  is diode-connected as well.
* A stack gets one instance a level. The measured device has its lower node on the rail, its
  upper node on the 0 V source at vdd/2 and its gate on the swept node. Every node above it
  sits at vdd/2 and every node below it on the rail, so every other device has VDS = 0, with
  its gate on the rail.

* ``devices`` compares each extracted transistor with the same kit device drawn as one
  instance a finger with no layout, and prints ``dvgs_mv`` for each.
* ``pairs`` prints ``vos_uv``, the gate voltage of one device minus that of the other at equal
  current densities and equal drain voltages: A against B in each pair, MP1 against MP2, MP3
  against MP4, MP1 against MP4 and MP2 against MP3 in the quad, and the diode against each
  output in a mirror.

An earlier form of the benches closed a feedback loop around each device and solved one
operating point. It balanced on leakage with a gate beyond a rail at ss_m40_3v0, and with a
bounded loop it failed to converge at one corner or another, so it was replaced by the sweep.
At tt_27_3v3 the loop and the sweep gave the same pair offsets (+5.24 and -15.28 uV against
+5.2 and -15 uV). A 0.1 mV step moved no pair offset by more than 1 uV and no dvgs_mv by more
than 0.1 uV. ngspice keeps a measured crossing to seven digits, so the offsets are resolved to
0.1 uV.

Results
-------

From ``signoff run signoff/aucor.toml`` on 2026-12-25, pinned to two cores, on the tree this
file was committed with. It ended SIGNOFF PASS with the three layout faults caught; its spec
step took 273 s and the whole run about 4 min 40 s. dvgs_mv at each corner of the library's
limits for the cells of step 1 (the ring test cells read exactly as nfet_w2_l0p5_f1 and
pfet_w2_l0p5_f1):

.. list-table::
   :header-rows: 1

   * - Device
     - tt_27_3v3
     - ss_m40_3v0
     - ff_85_3v6
   * - nfet_w2_l0p5_f1
     - 0.249
     - 0.248
     - 0.2498
   * - nfet_w2_l0p5_f4
     - 0.2357
     - 0.2347
     - 0.2364
   * - nfet_w4_l8_f1
     - 0.167
     - 0.166
     - 0.167
   * - nfet_w4_l8_f2
     - 0.178
     - 0.177
     - 0.178
   * - pfet_w2_l0p5_f1
     - -0.5482
     - -0.551
     - -0.5471
   * - pfet_w2_l0p5_f4
     - -0.5704
     - -0.573
     - -0.5694
   * - pfet_w4_l8_f1
     - -0.369
     - -0.369
     - -0.370
   * - pfet_w4_l8_f2
     - -0.381
     - -0.380
     - -0.382
   * - pair_n_w1_l1_f8 A, B
     - 0.3391, 0.3339
     - 0.338, 0.333
     - 0.3404, 0.3351
   * - pair_p_w1_l1_f8 A, B
     - -0.670, -0.655
     - -0.673, -0.658
     - -0.6664, -0.6512

For the arrays the table gives the least and greatest dvgs_mv over the cell's devices. The
worst of the whole run, -0.782 mV against the limit of ±1 mV, is the quad at ss_m40_3v0: its
1 um fingers reach the met1 source track through a long, narrow diffusion strip.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_27_3v3
     - ss_m40_3v0
     - ff_85_3v6
   * - pair_cc_n_w1_l1_f8
     - 0.2389
     - 0.238
     - 0.2396
   * - pair_cc_p_w1_l1_f8
     - -0.543
     - -0.546 to -0.545
     - -0.5397 to -0.5396
   * - quad_p_w1_l1_f8
     - -0.780 to -0.758
     - -0.782 to -0.760
     - -0.7764 to -0.7544
   * - mirror_n_w2_l1_1to1_u2
     - 0.2288 to 0.2866
     - 0.228 to 0.286
     - 0.2302 to 0.2882
   * - mirror_p_w2_l1_1to4
     - -0.656 to -0.574
     - -0.659 to -0.577
     - -0.652 to -0.571
   * - mirror_n_w2_l1_1to2to4_u2_2row
     - 0.4359 to 0.5057
     - 0.435 to 0.504
     - 0.4373 to 0.5072
   * - mirror_p_w2_l1_1to1_u2_2row
     - -0.484
     - -0.486
     - -0.482
   * - stack_n_w2_l1_0p5_f2
     - 0.1252 to 0.264
     - 0.1243 to 0.263
     - 0.1257 to 0.2646
   * - stack_p_w2_l0p5_1_2_f1
     - -0.5454 to -0.316
     - -0.549 to -0.318
     - -0.5439 to -0.314

Pair offsets vos_uv from the same run, against the limit of ±100 uV. For a mirror the first
device is the diode M0.

.. list-table::
   :header-rows: 1

   * - Cell, devices
     - tt_27_3v3
     - ss_m40_3v0
     - ff_85_3v6
   * - pair_n_w1_l1_f8 A, B
     - +5.2
     - +5.0
     - +5.3
   * - pair_p_w1_l1_f8 A, B
     - -15.0
     - -15.0
     - -15.2
   * - pair_cc_n_w1_l1_f8 A, B
     - 0
     - 0
     - 0
   * - pair_cc_p_w1_l1_f8 A, B
     - 0
     - +1.0
     - +0.1
   * - quad_p_w1_l1_f8 MP1, MP2
     - -15.0
     - -14.0
     - -14.6
   * - quad_p_w1_l1_f8 MP3, MP4
     - -15.0
     - -15.0
     - -14.6
   * - quad_p_w1_l1_f8 MP1, MP4
     - -22.0
     - -22.0
     - -22.0
   * - quad_p_w1_l1_f8 MP2, MP3
     - +8.0
     - +7.0
     - +7.2
   * - mirror_n_w2_l1_1to1_u2 M0, M1
     - -57.8
     - -58.0
     - -58.0
   * - mirror_p_w2_l1_1to4 M0, M1
     - -81.0
     - -81.0
     - -80.0
   * - mirror_n_w2_l1_1to2to4_u2_2row M0, M1
     - -70.0
     - -69.0
     - -70.2
   * - mirror_n_w2_l1_1to2to4_u2_2row M0, M2
     - -55.6
     - -55.0
     - -56.0
   * - mirror_p_w2_l1_1to1_u2_2row M0, M1
     - 0
     - 0
     - 0

The cross-coupled pairs read zero, and the quad's pairs read at most 22 uV. The mirrors on
one row or with unequal counts are where the margin is thin, and the cause is the row's ends,
not the centroids (``aucor check`` finds every centroid within 5 nm). Each pair of fingers
shares a source strip, but the strip beside an end dummy serves one active finger, because the
dummy carries no current, so that finger's source sits nearer the rail. Solving the resistor
network of the extracted mirror_p_w2_l1_1to4 from this run, with 2 uA in every active finger
and none in the dummies, puts the diode's two sources 0.502 mV from VDD and eight of the
output's ten sources 0.5005 to 0.5018 mV from it, but the two end fingers, both the output's,
only 0.295 and 0.230 mV. The output's mean drop is 0.060 mV less than the diode's, which with
the body effect (gm + gmb over gm, about 1.27) comes to about 77 uV, against the bench's
-81 uV. The same solve of mirror_n_w2_l1_1to1_u2, whose diode takes both ends, gives its
diode a mean drop 20 uV less than the output's, about 52 uV with the body effect, against
-57.8 uV. The pairs and the 1:1 mirror on two rows put both devices at the row ends equally
often, so the end effect cancels there; the 1:2:4 mirror on two rows does not, and reads
-70 uV. The 1 um source track, with a via1 stack in every source strip, cut that figure from
-90 to -70 uV in an earlier run of 2026-12-24. ``mirror_array`` does not yet balance the ends
of an unequal ratio; that is open work, and the thin margin is listed in the design review.

As a hand check at one point, the extracted netlist of nfet_w2_l0p5_f1 has 93.9 Ohm from the
S pin to the device's source and 94.1 Ohm on the drain side, found by solving its resistor
network. At 2 uA the kit device has gm = 30.3 uS and gmb = 8.2 uS (tt_27_3v3, VDS = 1.65 V), so
the source drop should raise the gate by 2 uA x 93.9 Ohm x (1 + 8.2/30.3) = 0.239 mV. The bench
reads 0.249 mV. Magic's own generated nfet_g5v0d10v5 of the same size, with its guard ring,
reads 0.24 mV. The pfets read about twice as much, because the same network in pfet_w2_l0p5_f1 comes to
206.6 Ohm on each side (0.41 mV at 2 uA before the body effect).
