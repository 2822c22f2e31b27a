# Nourish-Bridge

Nourish-Bridge is a full-wave CMOS rectifier for a 13.56 MHz coil, built on SKY130 with 1.8 V
devices. It turns a floating differential coil voltage of 0.7 to 1.8 V peak into the DC rail
that feeds the LDO of an energy-harvesting power-management chip, over 0 to 85 C. At low
amplitude it works as a fully cross-coupled rectifier, with the output PMOS M5 as a closed
switch. At high amplitude a dynamic output voltage detector turns M5 into a bootstrapped
diode, which blocks the reverse current that makes a cross-coupled rectifier collapse. Two
test pins force either mode, and a buffered flag reports the detector's decision.

The design follows the rectifier with a dynamic output voltage detector in the journal paper
on a wide-harvesting-range CMOS rectifier with a fully cross-coupled and a bootstrapped mode
(Circuits, Systems, and Signal Processing, sections 3 and 4).

```
 rf_p ──┬──────────────┐                                    ┌──> flag
        │   bridge     │ vx     output_switch      vout     │
        │ M1 M2 (pfet) ├─────── M5 ────────────┬─────────── vout ──> LDO
        │ M3 M4 (nfet) │        │gate  M6  C1  │
 rf_n ──┴──────────────┘        └──┬────┬──────┤
   wells of M1 M2 M5 <── dbb x3    │boot│cross │
                                   │    │      ├── detector ── det ──┐
                                   └── mode_control <────────────────┘
                                          ^ force_cross  ^ force_boot    (supply: vout)
```

## Results

Every figure in this table comes from one run of `signoff run signoff/rectifier.toml` by
`.ci/run` on a fresh clone of commit 1c860c2 (2026-12-24). The Source column says what was
simulated. **Extracted** means the whole rectifier with the extracted core (the layout of
layout/core.tcl, C-only extraction by Magic, fingers merged) and mode_control as a schematic,
which is the one block that is not drawn, so the sign-off tool prints "met on the schematic"
for these rows. **Schematic** means a testbench that instantiates blocks on their own from
their schematics. **Model** means the Verilog-A model with the parameters that its testbench
fitted at the same corner, compared with the extracted rectifier. The typical column is at 27 C,
and the worst column is the worst of tt, ss_cold (0 C) and ff_hot (85 C).

| Row | Limit | Testbench | Source | tt | Worst corner | Status |
|---|---|---|---|---|---|---|
| PCE at 0.85 V peak | at least 55 % | rectify | extracted | 74.9 % | 60.9 % (ff_hot, 0.85 V) | met |
| PCE at 1.8 V peak | at least 60 % | rectify | extracted | 77.3 % | 74.5 % (ff_hot, 1.8 V) | met |
| VCE at 0.7 V peak | at least 35 % | rectify | extracted | 72.5 % | 68.0 % (ss_cold, 0.7 V) | met |
| automatic less the better forced mode, 0.7 to 1.8 V peak | at least -5 points | modes | extracted | -1.3 | -2.3 (ss_cold, 0.7 V) | met |
| reverse charge at 1.8 V peak | at most 5 % | rectify | extracted | 2.1 % | 2.9 % (ff_hot, 1.8 V) | met |
| start-up to 90 % at 0.7 V peak | at most 20 us | rectify | extracted | 0.42 us | 4.81 us (ss_cold, 0.7 V) | met |
| start-up to 90 % at 1.8 V peak, through the mode change | at most 20 us | rectify | extracted | 0.68 us | 0.86 us (ss_cold, 1.8 V) | met |
| mode changes on a 0.7 to 1.8 to 0.7 V ramp | exactly 2 | sweep | extracted | 2 | 2 (tt) | met |
| automatic-mode PCE, 0.7 to 1.8 V peak, typical | at least 55 % | modes | extracted | 70.9 % | 70.9 % (tt, 1.1 V) | met |
| automatic-mode PCE, 0.7 to 1.8 V peak | at least 55 % | modes | extracted | 70.9 % | 62.1 % (ff_hot, 0.9 V) | met |
| detector and body-bias current at 1.3 V | at most 20 uA | idle | schematic | 12.2 uA | 12.2 uA (tt) | met |
| transition under mismatch, one sigma of 30 samples | at most 0.05 V | detector | schematic | 2.0 mV | 2.0 mV (tt) | met |
| model PCE against the transistors, 0.85 and 1.8 V peak | at most 3 points | model | model against extracted | 1.7 | 2.1 (ss_cold, 0.85 V) | met |
| automatic-mode PCE at 1.3 V peak (stretch) | at least 70 % | modes | extracted | 73.1 % | 73.1 % (tt, 1.3 V) | met |
| gate of M5 in forced cross, 1.8 V peak | within 0.1 V of ground | modes | extracted | 0.00 V | 0.00 V (ff_hot, 1.8 V) | met |
| vout less gate of M5 in forced boot, 1.8 V peak | 0 to 0.7 V | modes | extracted | 0.22 V | 0.05 V (ff_hot, 1.8 V) | met |
| gate of M5 in forced boot, 0.9 V peak | at least 0.1 V | modes | extracted | 0.36 V | 0.26 V (ss_cold, 0.9 V) | met |
| flag low at 0.7 V peak on the ramp | low | sweep | extracted | low | low | met |
| flag low at 0.7 V peak after start-up | low | rectify | extracted | low | low | met |
| flag high at 1.8 V peak on the ramp | high | sweep | extracted | high | high | met |
| dip of vout at a mode change | at most 40 mV | modes | extracted | 39 mV | 39 mV (tt, 0.7 V) | met |
| automatic less the better forced mode at the window's bounds, tt (0.85, 1.05 V peak) | at least -5 points | modes | extracted | -1.9 | -1.9 (tt, 1.05 V) | met |
| the same at ss_cold (0.9, 1.15 V peak) | at least -5 points | modes | extracted |  | -0.2 (ss_cold, 0.9 V) | met |
| the same at ff_hot (0.7, 0.9 V peak) | at least -5 points | modes | extracted |  | 0.1 (ff_hot, 0.9 V) | met |
| flag edges in the settled automatic windows of the modes testbench | none | modes | extracted | 0 | 0 (tt, 0.7 V) | met |
| flag edges in the second half of a start-up | none | rectify | extracted | 0 | 0 (tt, 0.7 V) | met |
| worst logic level of the mode control at 0.40 and 0.48 V of vout, share of vout | at most 0.1 | levels | schematic | 0.004 | 0.007 (ff_hot, 0.4 V) | met |
| well of M5 less vout, 8 us after a fall from 1.8 to 0.7 V peak | at most 0 V | fall | extracted | -0.24 V | -0.09 V (ff_hot) | met |
| cross back high after that fall | at most 6 us | fall | extracted | within 6 us | within 6 us | met |
| flag low after that fall | at most 6 us | fall | extracted | within 6 us | within 6 us | met |
| flag agrees with the gate of M5 after that fall | agrees | fall | extracted | agrees | agrees | met |
| reverse leak of the bootstrapped M5, DC fit at vout 1.2 V, vx 0.5 V below | at most 60 uA | leak | schematic (output_switch) | 13.7 uA | 36.1 uA (ff_hot, 1.8 V) | met |

The two rows of the return after a fall give their limit, not a figure, because the run of
commit 1c860c2 had the mode control from before commit c1259e6. After 4 us at 1.8 V peak and a
fall to 0.7 V peak, cross is back high and the flag low within the fall rows' 6 us at tt,
ss_cold and ff_hot; a longer stay at 1.8 V peak makes the return longer.

The rows on the forced edges and on the edges of the test pins came later, and their figures
are from `signoff sim` of the pins and edges testbenches on commit c1259e6 (extracted core, the
same mode control as this release, before the path resistances were simulated):

| Row | Limit | Testbench | tt | Worst met corner | Unmet, in signoff/pending |
|---|---|---|---|---|---|
| forced_boot_edge: force_boot rising to the bootstrapped gate of M5, 0.7 V peak | at most 5 us | pins | 2.24 us | 3.09 us (fs_cold) | ss_cold and sf_cold, never within 10 us |
| forced_cross_edge: force_boot falling to the cross-coupled gate of M5, 0.7 V peak | at most 5 us | pins | 3.63 us | 3.63 us (tt) | ss_cold, never within 10 us; fs_cold, 5.38 us |
| forced_flag_low: flag low in and after forced boot, 0.7 V peak | low | pins | low | low at every corner and skew | none |
| edge_time: slowest node after an edge of the test pins, vout 0.40 and 0.48 V | at most 5 us | edges | 1.85 us | 4.67 us (fs_cold, 0.40 V) | ss_cold, 6.0 us; sf_cold, 6.0 us |
| edge_levels: worst level 5 us after each edge, share of vout | at most 0.1 | edges | 0.006 | 0.023 (fs_hot, 0.40 V) | ss_cold, 1.05; sf_cold, 1.01 |

The rows after the stretch row are the project's own. Three make sure that each test pin
really forces its mode, three that the flag has the right sense, which the locked rows alone
would not notice. The droop row holds the dip of vout at a mode change to half of the least
static hysteresis. The three auto_window rows hold the automatic mode at the two amplitudes that
bound each corner's window, from zero and after 1.8 V peak, against both forced modes of the same run. The
flag-edge rows catch a mode that cycles at a fixed amplitude, and logic_levels a mode control
node that loses its level at a low vout. The next four catch a well that remembers a high
amplitude and a mode control that can't leave the bootstrapped state after a fall, or whose flag
disagrees with the gate of M5 there. The last holds the leak of the
bootstrapped M5 to what would spend the whole 5 % reverse-charge limit at 1.8 V peak if it
flowed for a whole period (60 uA at the 1.2 mA of that amplitude), and is the row that the
planted I6 fault trips. The idle testbench counts the mode control and the bias of M6 along
with the detector and the body-bias cells, so its figure is a little above what the
specification asks about.

The model matches the transistors within 2.1 points at 0.85 and 1.8 V peak at every
corner. doc/datasheet.rst gives its equations, its parameters at each corner and where it
departs from the transistors over the whole amplitude range.

The automatic mode is held against the better forced mode not only at the six listed amplitudes
but at the two amplitudes that bound each corner's window in the forced-mode curves (rows
auto_window_*, modes testbench, below). The thinnest margins of the transitions are in the
detector's table below.

`signoff run signoff/skews.toml` runs the process skews sf and fs at 0 and 85 C and fs at 27 C, and
sf at 85 C with high resistors and capacitors (sf_hot_high), on the extracted core, with the short
testbenches of what failed there before: the automatic mode at the bounds of the window at fs and
27 C, flag edges after a start-up at 0.85 V peak there, the flag against the mode after a fall, the
logic levels at 0.40 and 0.48 V of vout, and at sf_hot_high the hold testbench, which runs the
automatic mode for 11 us after a fall from 1.8 to 0.85 V peak and then each forced mode. Every row
of the skews that came before this release passed there, except flag_edges_hold, which read 1
flag edge at sf_hot_high because the modes cycle there (`signoff run signoff/skews.toml` on
commit 0845600, 10.2 minutes of CPU: automatic mode 0.66 points below forced cross in the hold
testbench, worst logic level 0.030 of vout, the flag agreeing with the mode at every skew). On
this release, with the path resistances and the present mode control, the fresh-clone run of
`.ci/run` reads no flag edge there, so that row is met, and the cycle of the schematics and of
longer runs stays in signoff/pending (doc/failures.rst).
The automatic mode at the window bounds of the other skews was run once with the same testbench
(`signoff run signoff/skews.toml` on commit 07156c4, when those rows were still in it): the worst
reads -0.30 points at sf and 0 C (0.85 V peak), -1.47 at sf and 85 C (1.0 V), -0.40 at fs and 0 C
(1.1 V) and +0.13 at fs and 85 C (0.7 V). They are kept out of CI for its time.

`signoff run signoff/core.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS
and its row on the core alone: forced cross-coupled PCE at 0.85 V peak, at least 55 %, gives
74.8 % (tt), 82.6 % (ss_cold) and 58.2 % (ff_hot) on the extracted core, merged.

### Forced-mode PCE and the transition

The modes testbench runs each amplitude in automatic mode from zero, then forced cross-coupled,
then forced bootstrapped, then in automatic mode again after settling at 1.8 V peak. The
automatic figure is the worse of the two automatic runs. PCE in %, extracted core, from the
same run.

| Amplitude (V peak) | tt cross | tt boot | tt auto | ss_cold cross | ss_cold boot | ss_cold auto | ff_hot cross | ff_hot boot | ff_hot auto |
|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 81.1 | 60.8 | 80.8 | 78.4 | 78.9 | 76.7 | 65.5 | 56.5 | 65.5 |
| 0.9 | 72.2 | 69.8 | 72.1 | 81.0 | 76.6 | 80.9 | 55.8 | 62.2 | 62.1 |
| 1.1 | 62.9 | 72.2 | 70.9 | 71.9 | 76.5 | 76.1 | 50.7 | 66.4 | 66.4 |
| 1.3 | 57.1 | 73.3 | 73.1 | 64.4 | 76.9 | 77.3 | 48.6 | 69.5 | 69.5 |
| 1.5 | 54.6 | 74.8 | 74.8 | 59.3 | 78.7 | 79.0 | 47.2 | 71.9 | 71.9 |
| 1.8 | 52.4 | 77.3 | 77.3 | 56.1 | 78.9 | 78.9 | 45.3 | 74.5 | 74.5 |

That table is printed by `python3 -m measure.crossing build/signoff/rectifier` (or `make tables`)
from the figures that run leaves, and is copied here unchanged.

The windows of the transitions come from the forced-mode curves in 0.05 V steps of amplitude
(records/forced.md, `make forced`, extracted core of commit 3ebeeb3, this release with its path
resistances). The record is the source of the windows only. Every auto_window row compares the
automatic mode with both forced modes simulated in the same run. At ss_cold and sf_cold the forced
boot at 0.7 V peak is only half made (below), so the boot figures of those two corners at 0.7 V
peak are those of that state. The rising transition must lie above the
cross-coupled vout wherever forced boot is more than 5 points worse (0.7 V peak included, where the
flag must be low), and below it at the lowest amplitude where forced boot is 5 points better. The
falling transition must lie above the bootstrapped vout wherever forced cross is more than 5 points
better, and below the bootstrapped vout at the amplitude where the rising transition is reached
(interpolated between the steps), or the mode change would undo itself. The table gives both
transitions on the detector testbench (schematic, slow ramp of vout) at every corner and skew, and
the least margin of each to an edge of its window.

| Corner | Rising (V) | Its window (V) | Falling (V) | Its window (V) | Hysteresis (mV) | Least margin (mV) |
|---|---|---|---|---|---|---|
| tt | 0.676 | 0.608 to 0.711 | 0.538 | 0.509 to 0.612 | 138 | 29 |
| ss_cold | 0.743 | 0.659 to 0.793 | 0.600 | 0.589 to 0.716 | 143 | 11 |
| ff_hot | 0.577 | 0.486 to 0.595 | 0.456 | 0.367 to 0.488 | 121 | 18 |
| sf_cold | 0.750 | 0.615 to 0.765 | 0.629 | 0.551 to 0.733 | 120 | 15 |
| sf_hot | 0.624 | 0.560 to 0.675 | 0.506 | 0.452 to 0.534 | 118 | 28 |
| fs_cold | 0.714 | 0.669 to 0.739 | 0.571 | 0.549 to 0.627 | 144 | 22 |
| fs_room | 0.685 | 0.633 to 0.705 | 0.544 | 0.508 to 0.591 | 141 | 20 |
| fs_hot | 0.617 | 0.493 to 0.633 | 0.482 | below 0.548 | 134 | 17 |

The transitions come from `signoff sim` of the detector testbench at each corner on the cells of
this commit. The windows are those of records/forced.md, with the falling window's upper edge
interpolated for the rising transition in the table. On the rectifier's own ramp (sweep testbench,
extracted core) the transitions read 0.671 and 0.529 V at tt, 0.737 and 0.591 V at ss_cold, and 0.572 and
0.448 V at ff_hot (`signoff sim` of the sweep testbench on this commit). The ramp lowers the
falling reading by a few mV through the gate filter.

The detector under mismatch moves the rising transition by one sigma of 2.0 mV at tt (row
transition_mismatch) and of 1.8, 2.2 and 2.1 mV at ss_cold, ff_hot and fs_room, and the falling one
by 1.6 to 2.5 mV (records/mismatch.md), so three sigma fits each window. The thinnest is the
falling transition at ss_cold, 11 mV above its lower edge against three sigma of 7.5 mV.
The resistor extremes are not part of the skew corners, except sf at 85 C with high resistors and
capacitors. With low resistors at sf and 0 C the rising transition reads 0.764 V against the
window's upper edge of 0.765 V (records/crossings.md). At sf, 85 C with high resistors the detector
testbench reads 0.612 and 0.492 V, yet the modes cycle at 0.85 V peak on the extracted core and at
0.9 V peak on the schematic. The bootstrapped vout keeps sinking for some 30 us after the mode
change, and the slow Schmitt input puts the falling transition in the rectifier about 11 mV above
the testbench's reading, so the table's margins to the upper edge of a falling window are
optimistic (doc/failures.rst).

### Records outside CI

| Record | Command | What it holds |
|---|---|---|
| records/forced.md | `make forced` | forced-mode PCE and vout on the extracted core from 0.7 to 1.4 V peak in 0.05 V steps at tt, ss_cold, ff_hot and at sf and fs at 0 and 85 C and fs at 27 C, with the window of each transition (the curves also in forced.csv, whose windows set the amplitudes of the auto_window rows, tests/test_windows.py) |
| records/step.md | written once from `signoff sim` runs | the figures of rectify, modes, sweep, fall and model at 0.2 and 0.5 ns, which chose each testbench's step |
| records/attempts/ | written with each attempt | the three recorded attempts behind each unmet row in signoff/pending (out_of_reach), with their figures |
| records/mismatch.md | `make mismatch` | 30 fixed-seed samples of the detector testbench at ss_cold, ff_hot and fs_room (schematic): sigma and worst sample of both transitions and of the hysteresis |
| records/crossings.md | `make crossings` | rectify, detector and fall testbenches at ss at 85 C, ff at 0 C, ff at 85 C with a 0.7 V peak coil, ss with low resistors and capacitors, ff with high ones, sf and fs at 0 and 85 C, and sf and fs with the resistor extremes that push the transition toward an edge, plus the modes testbench at 0.9, 1.0 and 1.1 V peak (schematic), against the rows |
| records/model_sweep.md | `make model-records` | the Verilog-A model with the parameters fitted at tt, ss_cold and ff_hot: PCE and VCE from 0.7 to 1.8 V peak in 0.05 V steps, in automatic mode and in each forced mode (also in model_sweep.csv) |
| records/production.md | `make production` | the production testbench on the extracted core at 0.7 and 1.8 V peak, nominal and 10 fixed-seed mismatch samples at each corner, with the pass limit of each step (40 minutes on four cores) |
| records/model_ramp.md | `make model-records` | the same model on a ramp from 1.8 V peak down to 0.7 V peak and back, 200 us each way: where the flag changes, and a trace for plotting in model_ramp.csv |
| records/paths.md | `signoff sim` of rectify (tt, ss_cold, ff_hot) and modes (tt), with and without the power-path resistors | every figure of both runs, and the worst of each row |

Each record names its run, commit and verdict in its first lines, and is kept when it fails.
The crossings pass every row, on the schematics, at the corners of the specification's ranges,
at sf and fs at 0 and 85 C, and at sf and fs with the resistor extremes that move the transition
toward an edge (records/crossings.md, commit 603a89e). Two of those extremes come close or miss
what the rows ask elsewhere. At fs, 85 C with low resistors automatic mode stays cross-coupled at
0.9 V peak, 4.5 points below forced boot. At sf, 85 C with high resistors the modes cycle at 0.9 V
peak every 10 us, because the bootstrapped vout keeps sinking after the mode change below where
the mode returns to cross, which costs 3.9 points and stands in signoff/pending. The start-up
at sf and 0 C takes 11.3 us at 0.7 V peak against the 20 us limit.

## Getting started

Two commands set up and check a fresh clone. The first draws and extracts the core, then runs
the main job, the rectify and modes testbenches at the typical corner, and prints their
figures. The second installs what the tests need (pytest and numpy, from PyPI, in a venv under
build/), then runs the test command `make test`: the layout with its tap check and its extraction,
the tests of the measurement package, the model's fit and records, the finger merge and the tap
script with pytest, and the whole sign-off, `signoff run` of signoff/rectifier.toml,
signoff/skews.toml and signoff/core.toml.

```
make
.ci/run
```

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45,
OpenVAF, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3.11 with
numpy, GNU make and git. The records and plots outside CI also need matplotlib, which `make
plots` installs from PyPI into a venv of its own. `signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, and `.ci/run` prints that list
and passes. SIGNOFF FAIL or ERROR fails CI.

While designing, one testbench is run at one corner, for example
`signoff sim signoff/rectifier.toml modes --corner tt --at vdd=1.1`. `make sweep CORNER=ff_hot`
does the same for any testbench, and `make model CORNER=ss_cold` fits and checks the model at
one corner. `--schematic` runs the core's schematics instead of its layout.

## The extracted core in the testbenches

`make extracted` draws the core (`make layout`), has Magic extract it with capacitance only
(`signoff extract`, build/extracted/core.spice) and merges its parallel fingers into one
transistor each with `layout/fingers.py` (build/extracted/core_merged.spice). Magic extracts
each of the 1560 fingers as a transistor of its own, which made a testbench 35 to 40 times slower
than the schematic. Merged, the core has 17 transistors with the summed widths, finger counts
and junction areas of the drawn ones, and all of Magic's 784 wiring capacitors and its segmented
resistors. Both configurations give this netlist to signoff as the core's `extracted` netlist,
and signoff checks that it matches the schematic. On the row of signoff/core.toml the merged
netlist and Magic's own agree within 0.15 points at every corner (Magic's own: 74.9, 82.6 and
58.1 %, run once while the layout was drawn).

To see what a testbench simulated, open `cells.spice` in its run folder, for example
build/signoff/rectifier/spec/modes/tt_vdd_1.3/cells.spice. It begins with "core, extracted by
the project", followed by the merged netlist and the schematic of mode_control. The detector and
idle testbenches instantiate the detector, output_switch and dbb on their own, so they simulate
those schematics. The nets between the core and mode_control carry estimated wiring capacitors
in netlists/rectifier.spice.

The resistance of the metal is not extracted. `make layout` prints the resistance of each power
path instead, from the sheet resistances, the via cuts and the diffusion contacts of the source
and drain columns, at the typical and at the high-resistance corner of the kit's extraction rules.
The budget is 0.5 ohm at the high-resistance corner:

| Path | Typical (ohm) | High corner (ohm) |
|---|---|---|
| rf_p to M1, rf_n to M2 | 0.361 | 0.474 |
| rf_p to M3, rf_n to M4 | 0.321 | 0.412 |
| vss to M3 and M4 | 0.306 | 0.391 |
| vx from M1 and M2 to M5 | 0.653 | 0.874 |
| vout from M5 to the pin | 0.341 | 0.459 |

Each strap is counted at its full length, so these are upper bounds. The vx paths are over the
budget, and layout/core.tcl lists them as such. The drain contacts of M1 or M2 and the source
contacts of M5 come to 0.42 ohm on their own at the high-resistance corner (0.29 ohm typical), so
no wiring can bring those paths under 0.5 ohm, only more contact area in the devices. `make layout`
fails when any other path is over the budget, or when a listed one is not.

These path resistances at the high-resistance corner are simulated as series resistors in every
testbench of the whole rectifier, at every corner, which is pessimistic at tt and ff_hot.
layout/core.tcl writes the paths to build/layout/paths.txt, and layout/fingers.py moves the
terminals of M1 to M5 in the merged netlist onto nodes of their own and joins them to their nets
with resistors (Rpath0 to Rpath11) that add up to each path's figure. A header that two paths share
is one node, so M1 and M3 share the 0.160 ohm of the rf_p header, and the 0.372 ohm from the vx
header to M5 carries the current of both M1 and M2. The cells.spice of the rectify, modes, sweep,
auto, fall and model testbenches, of the skews, of the core's row and of the production and
forced-mode records all hold these resistors.

The Results and forced-mode tables above come from the run of commit 1c860c2, before the resistors.
The tables below compare `signoff sim signoff/rectifier.toml rectify --corner tt,ss_cold,ff_hot`
and `signoff sim signoff/rectifier.toml modes --corner tt` on commit 615e665 (before, which gives
the figures of the Results table again) and on commit e13d21a (after), each tree built with `make
extracted`. In automatic mode the resistors cost 0.1 to 0.5 points of PCE and 1.5 to 5.8 mV of
vout. Forced cross-coupled PCE at tt loses up to 2.7 points, at 1.8 V peak. Every row of the
rectify testbench at the three corners and of the modes testbench at tt is still met. With the
resistors, the modes testbench was run at tt only, and the sweep, auto, fall and model testbenches
and the skews were not run. records/paths.md has every figure of both runs.

| Figure (rectify) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| PCE at 0.7 V peak (%) | no row | 81.12 to 80.82 (-0.30) | 78.59 to 78.06 (-0.52) | 65.54 to 65.43 (-0.11) |
| PCE at 0.85 V peak (%) | at least 55 | 74.85 to 74.60 (-0.26) | 82.77 to 82.47 (-0.30) | 60.85 to 60.58 (-0.27) |
| PCE at 1.8 V peak (%) | at least 60 | 77.32 to 76.85 (-0.46) | 78.95 to 78.52 (-0.43) | 74.48 to 74.11 (-0.38) |
| VCE at 0.7 V peak (%) | at least 35 | 72.46 to 72.17 (-0.29) | 67.99 to 67.56 (-0.43) | 69.45 to 69.24 (-0.21) |
| vout at 0.7 V peak (mV) | no row | 507.2 to 505.2 (-2.0) | 476.0 to 472.9 (-3.0) | 486.2 to 484.7 (-1.5) |
| vout at 1.8 V peak (mV) | no row | 1211.1 to 1205.3 (-5.8) | 1232.7 to 1227.5 (-5.1) | 1201.8 to 1196.3 (-5.5) |
| ripple at 1.8 V peak (mV) | no row | 66.4 to 65.8 (-0.6) | 68.1 to 67.6 (-0.6) | 66.0 to 65.4 (-0.6) |
| reverse charge at 1.8 V peak (%) | at most 5 | 2.05 to 2.05 (0.00) | 2.03 to 2.04 (0.00) | 2.94 to 2.95 (+0.01) |
| start-up at 0.7 V peak (us) | at most 20 | 0.422 to 0.455 (+0.033) | 4.806 to 4.954 (+0.148) | 0.200 to 0.200 (0.000) |
| start-up at 1.8 V peak (us) | at most 20 | 0.678 to 0.678 (0.000) | 0.862 to 0.862 (0.000) | 0.529 to 0.529 (0.000) |

| Figure (modes, tt) | Limit | Before | After | Change |
|---|---|---|---|---|
| automatic-mode PCE, worst (%) | at least 55 | 70.93 (1.1 V) | 70.53 (1.1 V) | -0.40 |
| automatic less the better forced mode, worst (points) | at least -5 | -1.26 (1.1 V) | -1.29 (1.1 V) | -0.03 |
| dip of vout at a mode change, worst (mV) | at most 40 | 38.9 (0.7 V) | 36.0 (1.8 V) | -3.0 |
| automatic-mode PCE at 1.3 V peak (%) | at least 70 (stretch) | 73.07 | 72.68 | -0.39 |
| forced cross PCE at 1.8 V peak (%) | no row | 52.35 | 49.68 | -2.67 |
| forced boot PCE at 0.7 V peak (%) | no row | 60.82 | 59.28 | -1.54 |
| gate of M5 in forced cross, 1.8 V peak (mV) | within 100 of ground | 0.24 | 0.26 | +0.03 |
| vout less gate of M5 in forced boot, 1.8 V peak (mV) | 0 to 700 | 223.7 | 223.1 | -0.6 |
| gate of M5 in forced boot, 0.9 V peak (mV) | at least 100 | 364.0 | 361.6 | -2.4 |

The kit's tap rule counts any substrate tap contacted to li, and the extraction joins every tap to
the substrate node, so neither DRC nor LVS notices a tap ring that reaches vss only through the
substrate. Every tap ring of the core is therefore tied to vss by metal, the generator's own rings
included, and `make layout` runs layout/taps.py on the GDS. It follows li and metal from the vss
label to the p+ taps and prints, for each device group, the farthest NMOS source or drain, or
n-well edge, from a tied tap, and it fails above 15 um. The farthest is now 5.7 um, in the middle
of an M3 or M4 block. `make draw` draws without that check.

The core measures 198 x 461 um (91,272 um2), a third of it the plates of the MIM capacitors
(doc/layout.png).

## Run time

rectify, hold, core, forced and production step at 0.2 ns. Against 0.1 ns, rectify moved PCE by
0.002 points at tt and 0.85 V peak, 0.06 points at ff_hot and 1.8 V, and 0.25 points at ss_cold
and 0.7 V, and at 0.5 ns its reverse charge at ss_cold and 1.8 V peak read 8.4 % against 2.0 %, so
it stays at 0.2 ns. modes, sweep, fall, pins and the model's transients step at 0.5 ns. Against
0.2 ns every PCE moved by 0.5 points or less and every transition by under 1 mV, at less than
half the CPU (records/step.md, which also gives the one larger change, the droop at tt and
0.7 V peak).

| Testbench | Simulated | Step | Runs in CI | CPU of one run |
|---|---|---|---|---|
| rectify | 25 us | 0.2 ns | 10 | 100 s |
| modes | 48 us | 0.5 ns | six amplitudes at each of three corners, and the window bounds | about 100 s |
| sweep | 70 us | 0.5 ns | 3 | 120 s |
| fall | 12 us | 0.5 ns | 9 | 40 s |
| pins | 26 us | 0.5 ns | 8 | 66 s |
| edges | 42 us, mode control and output switch | 2 ns | 16 | 8 s |
| levels | 7.2 us, mode control alone | 1 ns | 18 | 4 s |
| detector | 82 us, detector and mode control | 5 ns | 30 | 4 s |
| hold | 21 us, at sf_hot_high only | 0.2 ns | 1 | 99 s |
| idle | 5 us | 1 ns | 1 | 3 s |
| core | 4 us, core alone | 0.2 ns | 3 | 27 s |
| model | block testbenches, nine 10 us runs of the model and 10 us of the extracted rectifier | 0.5 ns | 3 | 115 s |

The CPU times are the user time of `signoff sim` of each testbench alone (records/step.md for
rectify, modes, sweep, fall and model, and a run at ss_cold for pins and edges), rounded.

`.ci/run` on a fresh clone of commit 1c860c2 with an empty HOME took 23.6 minutes of wall time on
eight cores and 134 minutes of CPU time (132.6 minutes user, 1.3 system): the layout, tap check and
extraction under a minute, pytest 51 s (327 tests), the rectifier's rows 789 s and its four planted
faults 338 s, the skews 116 s, and the core's DRC, LVS, rows and two faults 1.5 minutes. A second run on a
fresh clone of commit 275cd3c, which only merges the flag digitiser of two measurements, gave the
same figures to the last digit in 25.3 minutes of wall time and 143.5 minutes of CPU time (142.1
user, 1.4 system), with another run sharing the machine for its first minutes. On a 2-core
machine that CPU time would take a little over an hour, inside CI's 120 minutes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_p, rf_n | input | coil, 0.7 to 1.8 V peak differential, floating |
| vout | output | rectified rail to the LDO, and the supply of the detector and mode control |
| force_cross | input, pulled down | forces the cross-coupled mode when high |
| force_boot | input, pulled down | forces the bootstrapped mode when high, and wins over force_cross |
| flag | output | the detector's decision, high when the bootstrapped mode is chosen |
| vss | ground | |

The test pins are referred to vout and may be driven up to 1.8 V. An open pin reads low through
its 300 kohm poly pull-down, so an unconnected part runs in automatic mode.

| force_cross | force_boot | Mode | Gate of M5 |
|---|---|---|---|
| 0 | 0 | automatic | ground, or boot less V_SG of M6 |
| 1 | 0 | forced cross-coupled | ground, through the cross pull-down |
| 0 | 1 | forced bootstrapped | boot less V_SG of M6 |
| 1 | 1 | forced bootstrapped | boot less V_SG of M6 |

The flag reports the decision in every mode, so a forced mode can be checked against it. The
hysteresis of the detector follows the mode in use, so in a forced mode the flag switches at
that mode's transition.

A forced mode takes effect through the mode control, which runs on vout. At 0.7 V peak, where
vout is lowest, the gate of M5 reaches its forced state within 5 us of a change of force_boot at
tt, ff_hot and the skews sf_hot, fs_room and fs_hot (pins testbench). At fs_cold the return to
the cross-coupled mode takes 5.4 us. At ss_cold and sf_cold force_boot is not carried out in
full. At ss_cold the gate of M5 rises to about 0.12 V and vout falls to the bootstrapped level,
but cross stays high, and after force_boot falls the part does not return to the cross-coupled
mode within 10 us. At sf_cold boot never rises far enough while force_boot is high. These rows
stand in signoff/pending after three attempts (doc/failures.rst, records/attempts/). The
auxiliary rail planned for the LDO is the way left to mend them.

## Blocks

| Block | Ports, in order | Contents |
|---|---|---|
| bridge | rf_p rf_n vx well_p well_n vss | M1, M2 (pfet_01v8_lvt, 3200/0.5 um), M3, M4 (nfet_01v8_lvt, 3200/0.25 um) |
| dbb | a b well vss | two cross-connected pfet_01v8_lvt (1/0.35 um), 2 Mohm well sink |
| output_switch | vx vout boot cross well gate vss | M5 (2400/0.5 um), M6 (240/0.5 um), series PMOS, pull-down, C1 and boot hold (30 pF each), I6 (1 Mohm) |
| detector | vout det cross vss | divider R1/R2 (4 and 57 units) with hysteresis switch M8, gate filter, M9 (nfet_01v8_lvt, 4/4 um) with R4, M7 (pfet_01v8_lvt, 16/1 um), R3a, R3b with switch M8b |
| mode_control | det force_cross force_boot boot cross flag vout vss | Schmitt input, mode logic, make-before-break delays, pin pull-downs, flag buffer |
| core | rf_p rf_n vout det boot cross vss | bridge, three dbb, output_switch, detector; drawn in layout/core.tcl |
| rectifier | rf_p rf_n vout force_cross force_boot flag vss | core and mode_control |

## How it works

The bridge conducts through one PMOS (M1 or M2) into the node vx and one NMOS (M3 or M4) to
ground on each half cycle, with every gate driven by the opposite input. M5 joins vx to vout.
In the cross-coupled mode its gate is held at ground and it is a plain switch. In the
bootstrapped mode its gate sits one source-gate drop of the diode M6 below boot, which is held
at vout, so M5 conducts only when vx rises above vout by a small offset and blocks current back
from vout. M5 and M6 are both pfet_01v8_lvt at L = 0.5 um, so the offset comes from their
current densities and follows process and temperature.

Three body-bias cells hold the wells of M1, M2 and M5 at the higher of their two terminals
where their PMOS can switch. At low amplitude and 0 C neither PMOS reaches its threshold, and a
floating well would keep whatever level an earlier amplitude left. Each well therefore has a
2 Mohm sink to ground, which pulls it down until the source junctions clamp it. That gives a
defined forward body bias at low amplitude, which is also what lets M5 conduct at ss_cold and
0.7 V peak. At high amplitude the PMOS hold the well up against the sink.

The detector divides vout by R1 and R2 and compares it with the gate-source voltage of an NMOS,
M9, whose drain pulls the gate of the sensing PMOS M7 down through R4. Once M7 conducts, its drain
det rises into R3 and trips the Schmitt input of the mode control. The transition is set mostly by
M9 at about 1 uA, in moderate inversion, scaled by the divider, and about a fifth of it comes from
M7 through the slope of its gate against vout. That mix follows the crossing of the forced-mode
curves over the process corners, the skews and temperature. An lvt PMOS alone, as the first
detector had, moves 0.15 V at the skews where the crossing hardly moves, so no divider or load
could keep it in its window at ss_cold and at fs together. The specification describes the
detector as a divider driving a sensing PMOS with a load R3. Here the divider drives M7 through M9,
which is a departure that the design review accepted (doc/design_review.rst, 33 and 39).

While cross is high (cross-coupled mode), M8 shorts the lower 42 units of R2, so the tap sits at
15/19 of vout, and M8b shorts R3b. Once the bootstrapped mode is chosen both open, the tap moves to
57/61 of vout and R3 grows, which gives 90 to 145 mV of hysteresis. A 210 kohm and 1.8 pF filter
to ground keeps the ripple of vout off the gate of M9. The mode control is static CMOS on vout,
with a Schmitt input on det. cross and boot each come straight from the Schmitt output and the test
pins through one gate, so the flag, cross and boot always follow the same node. At fs an off
pfet_01v8_lvt leaks about ten times what an on nfet_01v8_lvt drives at 0.40 V, so the untimed
pull-ups are pfet_01v8 and each timed edge has a narrow lvt PMOS over an NMOS about twenty times
wider. Every node holds its level within 0.03 of vout at 0.40 V of vout at every corner and skew
(row logic_levels, benches/levels.sp).

Going to the bootstrapped mode, boot rises while cross still holds the gate of M5 at ground,
and cross falls about 30 to 42 ns later, so C1 is charged to vout before the gate is released.
Going back, cross rises first and boot falls 44 to 53 ns later. A PMOS switch in series with M6 is off while cross is high, so
M6 can't short vout to ground through the pull-down during that overlap. A 30 pF capacitor from
boot to ground holds boot, and through C1 the gate, at an AC ground when vout is too low for the
logic. The return to the cross-coupled mode after a fall from 1.8 to 0.7 V peak is given by
the fall rows under Results.

## Production test

The part is tested with the carrier at 0.7 and 1.8 V peak, one amplitude either side of the
transition. At each amplitude vout and the flag are read in automatic mode, then vout with
force_cross high, then with force_boot high, and vout and the flag again once both pins are low.
doc/datasheet.rst gives the procedure with its waiting times and the limit of each step, which
holds at every corner for the nominal part and 10 mismatch samples (records/production.md).

## Repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a leaf block: bridge, dbb, output_switch, detector, mode_control |
| netlists/ | core and rectifier, which the testbenches include; rectifier holds the estimated wiring to mode_control |
| layout/ | core.tcl (Magic), fingers.py (merges the extracted fingers), taps.py (distance to the tied substrate taps), plot.py (doc/layout.png) |
| benches/ | ngspice testbenches rectify, modes, sweep, fall, hold, pins, edges, levels, idle, detector, core, forced and production, the shared coil and load, and the block testbenches of the model in benches/model |
| measure/ | the measurement package, run by signoff after each simulation (`python3 -m measure BENCH`), and the README and record tables |
| tests/ | pytest tests of the measurement package and the finger merge, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations (rectifier, core), the locked limits (a copy, never edited) and the pending list |
| records/ | the records kept outside CI and the configuration of the crossings |
| model/ | the Verilog-A model (nourish_bridge.va), its fit and testbench (`python3 -m model`), and the records made with it |
| doc/ | the datasheet and the plots in it with their generator (plots.py), design review, design failures |

## Planted faults

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/swapped_test_pins.patch | the two test pins swapped in the port list of mode_control | row logic_levels |
| tests/faults/well_sink_left_out.patch | the well sinks left out of the body-bias cell, in its schematic and its layout alike | row well_after_fall |
| tests/faults/m5_well_on_vout.patch | the well of M5 tied to the vout header in the layout | LVS of signoff/core.toml |
| tests/faults/i6_segments_short.patch | the I6 bias string drawn and netlisted with 10 um segments where 100 um are meant, so I6 is ten times larger | row boot_leak_180, on the bootstrapped leak of the model's DC fit (leak testbench) |
| tests/faults/tap_tie_left_out.patch | the metal tie of the substrate ring of M5 left out, so that ring reaches vss through the substrate only | row tap_distance of signoff/core.toml |
| tests/faults/divider_tap_one_unit_low.patch | the divider tap one unit too low (5 units of R1 over 56 of R2), in the detector's schematic and layout alike, which lifts the rising transition by about 40 mV | row auto_window_ff_hot (at 0.9 V peak the rectifier stays cross-coupled) |
| tests/faults/force_boot_inverter_standard_vt.patch | the pull-up of the force_boot inverter left at its earlier standard-Vt size (pfet_01v8 4/0.15 um), which can't lift force_boot_n at the bootstrapped vout of 0.7 V peak | row forced_cross_edge (pins testbench; at tt the return to cross never completes) |

The mode control is transistor-level logic, so the swapped test pins are the logic fault.

## Status

Every locked row is met at tt, ss_cold and ff_hot: the rows of the rectifier on the extracted
core, the idle and mismatch rows on the schematics, and model_pce with the Verilog-A model
against the extracted core. The rows of the project's own are met there and at the skews of
signoff/skews.toml, except the forced edges at 0.7 V peak at ss_cold and sf_cold and the return
edge at fs_cold (pins and edges testbenches). Each of those
stands in signoff/pending after three recorded attempts (records/attempts/), so
signoff/rectifier.toml and signoff/skews.toml end in SIGNOFF OPEN, which is not a sign-off, and
signoff/core.toml in SIGNOFF PASS. signoff/pending also holds the resistance of the vx paths
(0.874 ohm at the high-resistance corner against the 0.5 ohm budget), the mode cycling at sf,
85 C with high resistors, and the falling transition at ss_cold, which sits 4 mV above the lower
edge of its window on the forced-mode record of this release, less than three sigma of
mismatch. The modes also cycle just above 0.9 V peak at ss, 85 C with high resistors and at sf,
85 C with typical ones, where no row of the specification is missed. The production test of
this release fails step 4 at ss_cold and 0.7 V peak (records/production.md, doc/datasheet.rst).
The datasheet (doc/datasheet.rst) gives the electrical characteristics, the model and the
production test.

Not verified: the metal resistance, which is not extracted (the estimate above is simulated
instead), the vertical PNP of each forward-biased well, which ngspice does not model (worked by
hand in doc/design_review.rst, at most 10 uA from vout), noise, the resistor extremes at the
skews beyond records/crossings.md, and any coil frequency or load other than those
characterised. doc/datasheet.rst lists these with the limits of the model.
