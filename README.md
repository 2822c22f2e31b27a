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

Every figure below comes from one run of `signoff run signoff/rectifier.toml` (configuration
signoff/rectifier.toml, kind models) on the schematics of all five leaf blocks, with junction
areas, the PDK's res_high_po and cap_mim_m3_1 and estimated wire loads. The testbench of each
row is named. The typical column is at 27 C, and the worst column is the worst of tt, ss_cold
(0 C) and ff_hot (85 C). Nothing here is from an extracted layout or from a model, because
neither exists yet.

| Row | Limit | Testbench | tt | Worst corner | Status |
|---|---|---|---|---|---|
| PCE at 0.85 V peak | at least 55 % | rectify | 75.9 % | 63.3 % (ff_hot) | met |
| PCE at 1.8 V peak | at least 60 % | rectify | 77.8 % | 75.0 % (ff_hot) | met |
| VCE at 0.7 V peak | at least 35 % | rectify | 72.7 % | 63.2 % (ff_hot) | met |
| automatic less the better forced mode, 0.7 to 1.8 V peak | at least -5 points | modes | -1.8 | -17.6 (ss_cold, 0.7 V) | pending |
| reverse charge at 1.8 V peak | at most 5 % | rectify | 2.2 % | 4.0 % (ff_hot) | met |
| start-up to 90 % at 0.7 V peak | at most 20 us | rectify | 0.36 us | 5.5 us (ss_cold) | met |
| start-up to 90 % at 1.8 V peak | at most 20 us | rectify | 0.06 us | 0.06 us (tt) | met |
| mode changes on a 0.7 to 1.8 to 0.7 V ramp | exactly 2 | sweep | 2 | 29 (ff_hot) | pending |
| automatic-mode PCE, 0.7 to 1.8 V peak, typical | at least 55 % | modes | 69.9 % | | met |
| automatic-mode PCE, 0.7 to 1.8 V peak | at least 55 % | modes | 69.9 % | 55.8 % (ss_cold, 0.7 V) | met |
| detector and body-bias current at 1.3 V | at most 20 uA | idle | 8.8 uA | | met |
| transition under mismatch, one sigma of 30 samples | at most 0.05 V | detector | 4.1 mV | | met |
| model PCE against the transistors | at most 3 points | model | | | not built |
| automatic-mode PCE at 1.3 V peak (stretch) | at least 70 % | modes | 72.6 % | | met |
| gate of M5 in forced cross, 1.8 V peak | within 0.1 V of ground | modes | 0.00 V | 0.00 V | met |
| vout less gate of M5 in forced boot, 1.8 V peak | 0 to 0.7 V | modes | 0.23 V | 0.05 V (ff_hot) | met |
| gate of M5 in forced boot, 0.9 V peak | at least 0.1 V | modes | 0.34 V | 0.23 V (ss_cold) | met |
| flag low at 0.7 V peak on the ramp | low | sweep | low | high (ff_hot) | pending |
| flag high at 1.8 V peak on the ramp | high | sweep | high | high | met |
| dip of vout at a mode change | at most 75 mV | modes | 31 mV | 33 mV (ss_cold) | met |

The last six rows are the project's own. Five of them make sure that each test pin really
forces its mode and that the flag has the right sense, which the locked rows alone would not
notice. The last holds the dip of vout at a mode change to half the planned hysteresis. The
idle testbench counts the mode control and the bias of M6 along with the detector and the
body-bias cells, so its figure is a little above what the specification asks about.

### Forced-mode PCE and the transition

The modes testbench runs each amplitude in automatic mode from zero, then forced cross-coupled,
then forced bootstrapped, then in automatic mode again after settling at 1.8 V peak. The
automatic figure is the worse of the two automatic runs. PCE in %, from the same run. Both
tables are printed by `python3 -m measure.crossing build/signoff/rectifier` (or `make tables`)
from the figures that run leaves, and are copied here unchanged.

| Amplitude (V peak) | tt cross | tt boot | tt auto | ss_cold cross | ss_cold boot | ss_cold auto | ff_hot cross | ff_hot boot | ff_hot auto |
|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 81.8 | 53.7 | 80.9 | 73.4 | 50.2 | 55.8 | 66.1 | 59.1 | 64.6 |
| 0.9 | 73.3 | 67.1 | 73.1 | 82.0 | 70.2 | 81.5 | 56.6 | 64.5 | 64.4 |
| 1.1 | 64.3 | 71.7 | 69.9 | 73.4 | 76.0 | 73.2 | 51.8 | 68.2 | 68.0 |
| 1.3 | 58.5 | 72.8 | 72.6 | 65.9 | 77.9 | 72.7 | 50.1 | 70.8 | 70.7 |
| 1.5 | 56.1 | 75.2 | 75.2 | 60.8 | 78.0 | 75.9 | 48.9 | 72.8 | 72.7 |
| 1.8 | 54.3 | 77.9 | 77.8 | 57.7 | 78.6 | 78.6 | 47.2 | 75.1 | 75.0 |

The crossing of the two forced-mode curves, interpolated between the listed amplitudes, and
the transition of the detector (vt_up and vt_down of the sweep testbench, from the same run):

| Corner | Crossing (V peak) | PCE there (%) | vout, cross (V) | vout, boot (V) | V_T rising (V) | V_T falling (V) | V_T less crossing (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.99 | 69 | 0.68 | 0.60 | 0.68 | 0.56 | +0.00 |
| ss_cold | 1.06 | 75 | 0.75 | 0.70 | 0.85 | 0.66 | +0.10 |
| ff_hot | 0.79 | 62 | 0.54 | 0.45 | 0.49 | 0.41 | -0.05 |

The crossing moves by 0.21 V of vout over the corners, because it is set by the threshold of
the low-threshold PMOS devices in the power path. V_T follows it within 0.1 V at each corner.
On the ramp the hysteresis is 126 mV at tt and 184 mV at ss_cold, but only 77 mV at ff_hot,
which is not enough there (see Status). Note that vout falls by 50 to 90 mV when the mode changes to
bootstrapped at the crossing, so the hysteresis must exceed that step.

## Getting started

Two commands set up and check a fresh clone. The first runs the main job, the rectify and modes
testbenches at the typical corner, and prints their figures. The second installs what the tests
need (pytest and numpy, from PyPI, in a venv under build/), then runs the test command
`make test`: the measurement tests with pytest and the whole sign-off,
`signoff run signoff/rectifier.toml`.

```
make
.ci/run
```

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45, the
SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3.11 with numpy, GNU make and git. `signoff run`
ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, and `.ci/run` prints that list and passes. SIGNOFF FAIL or
ERROR fails CI.

While designing, one testbench is run at one corner, for example
`signoff sim signoff/rectifier.toml modes --corner tt --at vdd=1.1`. `make sweep CORNER=ff_hot`
does the same for any testbench.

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

The flag reports the decision in every mode, so a forced mode can be checked against it.

## How it works

The bridge conducts through one PMOS (M1 or M2) into the node vx and one NMOS (M3 or M4) to
ground on each half cycle, with every gate driven by the opposite input. M5 joins vx to vout.
In the cross-coupled mode its gate is held at ground and it is a plain switch. In the
bootstrapped mode its gate sits one source-gate drop of the diode M6 below boot, which is held
at vout, so M5 conducts only when vx rises above vout by a small offset and blocks current back
from vout. M5 and M6 are both pfet_01v8_lvt at L = 0.5 um, so the offset comes from their
current densities and follows process and temperature. Three body-bias cells hold the wells of
M1, M2 and M5 at the higher of their two terminals.

The detector divides vout by R1 and R2 onto the gate of the sensing PMOS M7, whose drain det
rises once vout passes V_T = V_SG7 (R1 + R2) / R1, with the divider gain of 1.22. A MIM
capacitor across R1 keeps the ripple of vout off M7. The mode control is static CMOS on vout,
with a Schmitt input on det. When the bootstrapped mode is chosen, an NMOS shorts part of R2,
which lowers V_T by the hysteresis. Going to the bootstrapped mode, boot rises while cross still
holds the gate of M5 at ground, and cross falls about 25 to 40 ns later, so C1 is charged to
vout before the gate is released. Going back, cross rises first. A PMOS switch in series with
M6 is off while cross is high, so M6 can't short vout to ground through the pull-down during
that overlap.

M7 is a long pfet_01v8_lvt. We measured the crossing of the forced-mode PCE curves at three
corners first, and found that it moves with the threshold of the low-threshold PMOS devices of
the power path, from about 0.54 V of vout at ff_hot to 0.75 V at ss_cold. A low-threshold M7
follows it, where a standard-threshold M7 would put V_T above 0.9 V at every corner.

## Production test

The part is tested with the carrier at two amplitudes, one either side of the transition, and
each path is checked by forcing it.

1. Carrier at 0.7 V peak, both test pins open. The flag must be low and vout near its
   cross-coupled level (0.51 V at tt).
2. Still at 0.7 V peak, force_boot high. vout must fall to the bootstrapped level (0.33 V at
   tt), which shows that the bootstrapped path and the pin work.
3. Carrier at 1.8 V peak, both pins open. The flag must be high and vout near its
   bootstrapped level (1.22 V at tt).
4. Still at 1.8 V peak, force_cross high. vout must fall to the cross-coupled level (1.06 V at
   tt) while the flag stays high, because the flag reports the detector and not the pins.

These levels come from the modes testbench at tt (schematic). Note that at ff_hot the flag is
already high at 0.7 V peak (see Status), so the limits of step 1 will depend on the corner
until that is mended.

## Repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a leaf block: bridge, dbb, output_switch, detector, mode_control |
| netlists/ | core and rectifier, which the testbenches include; core holds the estimated wire loads |
| benches/ | ngspice testbenches rectify, modes, sweep, idle and detector, and the shared coil and load |
| measure/ | the measurement package, run by signoff after each simulation (`python3 -m measure BENCH`) |
| tests/ | pytest tests of the measurement package, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| doc/ | design review and design failures |

## Status

This is the first cut of the whole circuit at transistor level, simulated as schematics with
junction areas, res_high_po, cap_mim_m3_1 and estimated wire loads. Every locked row has its
testbench and prints a figure at every corner. The rows that are not met yet stand in
signoff/pending, with their reasons and best figures: the automatic mode after a fall from
1.8 V peak at ss_cold, the hysteresis and the flag at ff_hot, and the model. The Verilog-A model
and the layout of the core are not built yet.
