# Aucor

Aucor is a Python library of layout primitives for the SKY130 5 V transistors
(sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5), drawn with klayout.db.
Each primitive returns one cell that carries its layout, its SPICE subcircuit, its pins and
its device list, and can be written out as NAME.gds and NAME.spice and signed off alone.
The first block built from it is a 3.3 V microwatt current-feedback differential difference
amplifier (CFDDA).

## Use

```
make          # builds the library's test cells under build/gds and writes the bench decks
make test     # unit tests, aucor check on every test cell, the CFDDA's sizing check, then the sign-off of the library and of the CFDDA
```

`make sizing` runs design/cfdda/sizing.py alone: the CFDDA's hand sizing with parameters it
extracts from the kit at every corner, checked against ngspice (doc/cfdda.rst).

`python -m aucor check GDS --intent FILE` checks a cell's end dummies, guard rings and common
centroids against a matching intent written by hand, which doc/library.rst describes.
`make check-layout` runs it alone on every test cell with cells/NAME.intent.toml.

`make` sets up its own Python environment in build/venv from pyproject.toml (klayout and
pytest from PyPI). `.ci/run` does the same from a clean clone and then runs `make test`.

```python
from aucor import mos, pair_interdigitated

cell = pair_interdigitated("pfet", w=1, l=1, fingers=8, source="S")
cell.write("build/gds")   # pair_p_w1_l1_f8.gds and pair_p_w1_l1_f8.spice
```

| primitive | draws | ports |
|---|---|---|
| `mos(type, w, l, fingers)` | one multi-finger transistor in its own guard ring on B | D G S B |
| `pair_interdigitated(type, w, l, fingers, pattern, source, body)` | two matched devices in one row, an end dummy on the body net at each end, in a ring on the body net | DA DB GA GB S (and the body) |
| `pair_common_centroid(type, w, l, fingers, pattern, source, body)` | the pair on two rows, cross-coupled (AB over BA), end dummies on every row, in one ring on the body net | DA DB GA GB S (and the body) |
| `quad_common_centroid(w, l, fingers)` | the CFDDA's p-channel input quad MP1 to MP4 in four n-wells, each pair's two wells on one diagonal and tied to its source, all four devices on one centroid | D1 to D4, G1 to G4, S12 S34 |
| `mirror_array(type, w, l, ratio, units, rows, diode)` | a ratioed mirror of two-finger units, placed so that every output's centroid sits on the reference's, on one row or two, end dummies, in a ring | G (or D0 and G), D1 to Dn, the source |
| `cascode_stack(type, w, lengths, fingers)` | transistors in series on one diffusion, one L each, in a ring on B | D G1..Gn N1..Nn-1 S B |
| `ptap_ring(inner, width, net, around)` | a closed p+ tap ring on li1 and met1 | the net |
| `nwell_ring(inner, width, net, around)` | a closed n+ tap ring in an n-well on the named net | the net |

W is the width of one finger, and sizes are in um on the 5 nm grid. A primitive refuses a
size that is not a finite number, a net name that is malformed or meets another port, and an
inverted ring box, with a ValueError that names the parameter, before it draws anything. doc/library.rst
describes the drawing and the library's benches.

## Tools

The project needs the sky130A PDK under `$PDK_ROOT`, Python 3.11 or later, GNU make, ngspice 45
(its `vlnggen` script builds the CFDDA's controller for the d_cosim code model), Verilator and a
C++ compiler, Icarus Verilog for the controller's own testbench, and the sign-off command
`signoff`, which runs KLayout, Magic, netgen and ngspice. `.ci/run` installs iverilog,
verilator, g++ and patch from Debian where they are missing. The benches run the controller
through d_cosim with Verilator rather than the XSPICE digital models, so the Verilog that the
Icarus testbench checks is the code that runs in them. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on signoff/pending, which `make test` prints.

## Status

`signoff run signoff/aucor.toml` ends SIGNOFF PASS on the 21 test cells of
cells/library.py, with the three planted layout faults (a pair's end dummy deleted, the dummy
beside a mirror's diode deleted, a guard ring cut) each caught by `make check-layout`. The CFDDA exists as a transistor schematic of kit devices,
design/cfdda/cfdda.spice, typed by hand but for its resistor chains, which
design/cfdda/chains.py writes from design/cfdda/sizes.toml. On that schematic the follower, gain, difference, step,
common-mode, buffer, offset, swing and trim benches hold the rows quiescent_current,
follower_bandwidth, phase_margin, gain_error, gain_phase_margin, swing_high, swing_low and
the project's rows x_loop_margin, buffer_phase_margin, slew_branch_ripple, slew_vs_hand,
falling_edge_faster, trim_phase_margin and trim_quiescent_current at all 17 corners (or the
corners the row names), tail_loss, and offset_3sigma and the project's
gain_error_mismatch under 40 mismatch samples at tt_27_3v3, ss_m40_3v0 and ff_85_3v6
(doc/cfdda.rst). The bias reference adds a CTAT current to its PTAT one, so that I0 moves by
1.15 times between -40 C and 85 C instead of 1.57 (doc/cfdda.rst, section Bias reference).
Its resistors are res_high_po, because ngspice holds the kit's xhigh_po
flat over temperature: the tempco bench (benches/cfdda/tempco.py) reruns the figures that
xhigh_po's temperature coefficient moves, with the coefficient written into a run-time copy of
the kit's subcircuit, and its rows hold them to the sign-off limits at 17 corners. The block
has no xhigh_po left, so both ways read the same (section Resistor temperature coefficients).
The quad and the tail units are sized for headroom at 3.0 V: the working minimum, the lowest
VDD at which each tail keeps within 1 % of its current with the inputs at 1.1 V, is 2.58 to
2.82 V (doc/cfdda.rst, section Input headroom).
The faults quad_device_shrunk and isb_source_widened are caught on the schematic. The stretch
row trim_tracking is missed (section Trim codes). The controller design/cfdda/cfdda_ctrl.v
runs inside ngspice in the powerdown, powerup and trim_step benches, which hold
powerdown_current, wake_time and the project's rows ready_after_settled, ready_after_slow_ramp
and trim_code_step at all 17 corners, and the supply bench holds the project's row
ok_trip_headroom and ok_trip_over_working_min, with OK's trip between the working minimum and
3.0 V at all 11 corners on nominal devices (doc/cfdda.rst, section Power-down, OK and the
controller); the faults reference_stuck and ctrl_code_jumps are caught. Under device mismatch
OK stays low at 3.0 V in a share of parts, 13 of 40 samples at ss_m40_3v0_rclow and one of 40
at ss_m40_3v0, and a larger share still at ss_85_3v0_rclow, a crossing outside the signed-off
corners, so the project's row ok_under_mismatch is missed and stands on signoff/pending
with its three attempts; at no signed-off corner does a part rest with OK between the levels.
The block is not laid out, and the sizing script does not yet print the off device's current
at ±200 mV or the leakage of the off devices, so `signoff run signoff/cfdda.toml` ends SIGNOFF
OPEN, with every row, cell and fault of its specification that is not built or not met on
signoff/pending. The CFDDA's hand-over views (symbol, LEF,
Verilog-A model and its comparison with the transistor netlist, datasheet), its corner-crossing
study and the next release's three blocks have rows there too, under the project's own keys
that the file's header explains. The lock's pending list holds those keys, and since no check of
signoff/cfdda.toml judges them, tests/test_pending.py fails while one is missing and its view or
block does not exist, or while one is listed and it does.
The sign-off runs the block's benches in their short form: shorter holds and coarser time steps
where the figures do not move. `make benches-full BENCH=step CORNER=tt_27_3v3` runs a bench in
its full form, and `make forms` holds each short form to its full form at tt_27_3v3 and at the
corners where its rows are worst in the last sign-off run, both outside CI (doc/cfdda.rst,
section Sign-off time).
`make mc500` runs the offset bench under 500 mismatch samples at tt_27_3v3 and ss_m40_3v0,
outside CI, `python design/cfdda/swing_study.py` the swing bench's sensitivity to MN6 and
gmin, and `make bias-study` the bias reference alone at 17 corners (start-up, power-down, VDD
ramps and its CTAT loop's margin) (doc/cfdda.rst, sections Offset, Output swing and Bias
reference). The MIM capacitor and the poly
resistors (res_high_po in the bias reference and the buffer) are not drawn yet.
