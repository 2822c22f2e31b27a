Design failures
===============

Each failure met while the circuit was designed, with its cause and the fix. The runs are
schematic simulations at the corner named.

Power path
----------

**Bootstrapped reverse charge of 11 to 13 % at ff_hot and 1.8 V peak.** With M5 and M6 at the
minimum length of 0.35 um, an off pfet_01v8_lvt at 85 C leaks about 9 uA per 100 um at zero
source-gate voltage. M6 then sits near triode at a source-gate drop of about 20 mV, so the
I6 (W/L)5/(W/L)6 estimate of the leak is low by more than ten times, and a wider M6 or a larger
C1 helped little. M5 and M6 went to L = 0.5 um, which gives 3.3 % (forced boot, ideal drivers).

**Cross-coupled PCE at ss_cold and 0.7 V peak fell to 51 % once M5 was lengthened.** M5 works
near its threshold there. The bridge NMOS went from L = 0.15 to 0.25 um, which conducts better
near threshold at 0 C, and M5 was widened to 3600 um, which brought the figure back to 68 %
(ideal drivers).

**Wider bridge PMOS cost PCE at ff_hot.** At L = 0.35 um the reverse-biased PMOS leaks enough
at 85 C to cost 4 points in bootstrapped mode at 1.8 V. M1 and M2 went to L = 0.5 um.

**The cross pull-down could not hold the gate of M5 through a boot edge.** A 5 um pull-down let
a 2 ns boot edge lift the gate to 0.8 V through the 30 pF of C1, which turned M5 off. When boot
fell, C1 kicked the gate to -0.35 V, because C1 still holds vout across it, so the order of the
edges alone can't prevent that kick. A 40 um pull-down holds the gate within 40 mV of ground
and clamps the kick within about 10 ns.

**At ss_cold and 0.7 V peak the rectifier settled where the logic is not running.** With the
real mode control, forced cross and automatic mode gave only 0.25 V of vout and 40 % PCE there,
against 0.41 V and 68 % with ideal mode drivers (modes testbench, ss_cold). Below about 0.35 V
of vout the logic can't drive cross or boot, so boot floated and C1 no longer held the gate of
M5. The gate then followed vx through the gate capacitance of M5, with a swing of about 0.16 V
peak to peak in phase with it, which at ss_cold removes most of the drive of M5. At start-up
the same coupling lifted the gate to 0.26 V, and only the 1 Mohm bias resistor brought it down,
over tens of microseconds. A 30 pF capacitor from boot to ground now holds boot, and through C1
the gate, at an AC ground without the logic. The same run now gives 0.45 V and 73 % in forced
cross, and start-up at 0.7 V peak fell from 6.9 to 0.36 us at tt and from 16 to 5.5 us at
ss_cold (rectify testbench).

**Automatic mode stayed poor after the amplitude stepped down at ss_cold.** When the coil steps
from 1.8 V peak to 0.7 V peak, vout falls from 1.22 V to 0.28 V within about a microsecond,
faster than the logic at ss_cold can follow (about 2 us an edge at 0.5 V). The logic is left in
the bootstrapped state with too little supply to leave it, and reaches only 55.8 % PCE after
12 us, against 73.4 % in forced cross (modes testbench, ss_cold). A probe run of the rectifier at
ss_cold, 1.8 V peak for 8 us and then 0.7 V in automatic mode, saving the wells, the gate of M5,
boot, cross and the flag, showed that the logic was not the main cause. The gate of M5 was below
10 mV within 1.5 us of the step, but the well of M5 stayed at 0.51 to 0.53 V with vout at 0.34 V,
so M5 had reverse body bias and vx sat 0.14 V above vout. In forced cross the coupling of the step
had pulled the well down to 0.2 V, and vout settled at 0.45 V. Neither PMOS of the body-bias cell
reaches its threshold there, so nothing defines the well. Each well now has a 1 Mohm sink to
ground, and the same probe run gives the well of M5 at 0.06 V and vout at 0.49 V 8 us after the
step, with cross high after 4.5 us.

**The well sinks raised the reverse charge at ff_hot.** Forced boot at 1.8 V peak went from 4.0 to
4.7 % of the forward charge. A probe run at ff_hot saving the wells showed that the well of M5 is
not held at a DC level but swings between 1.13 and 1.46 V each period, and with the sink it sat
45 mV lower, 90 mV under vout in the reverse phase, which lowers the threshold of M5 while it
blocks. A sink to the gate of M5 instead of ground removed the penalty (3.2 %), but with the logic
asleep after a fall the sink current lifted the gate to 60 to 90 mV and cross returned only after
12 us. Body-bias PMOS of 4 and 8 um held the well higher at ss_cold and the return took 7 to 8 us.
With the forward body bias M5 no longer needs 3600 um at ss_cold, so it went to 2400 um (2.8 %,
and 77.6 % forced cross at ss_cold and 0.7 V peak).

**The vx paths stayed over 0.5 ohm once the diffusion contacts were counted.** The estimate that
``make layout`` prints now counts each source and drain column (585 ohm a cut on p+, 185 ohm on n+,
840 and 280 ohm at the high-resistance corner). Widening the rf and vout headers and adding m3
under vx and vout brought every other path under the budget, and vx from 0.717 to 0.653 ohm
(typical). The drain contacts of M1 or M2 and the source contacts of M5 alone come to 0.42 ohm at
the high corner, so vx reads 0.874 ohm there. Only more contact area, that is larger devices, would
lower it, and the path stands in signoff/pending.

Detector
--------

**The transition could not sit in its window at every corner.** The windows that the rows leave
for the rising transition are 0.52 to 0.60 V of vout at ff_hot and 0.68 to 0.86 V at ss_cold, a
ratio of at most 1.6 with no margin. With M7 in subthreshold (about 1 uA at W/L = 4), DC runs of a
lone pfet_01v8_lvt gave a source-gate voltage 1.88 times higher at ss_cold than at ff_hot, and
any divider gain scales both ends alike. At 10 times the current density the ratio was 1.41, but
the level was 0.78 V at tt, above the window even with no divider. A body tied to the gate (a
dynamic-threshold device) compressed the ratio to 1.2, but the kit's junction model then carried
25 uA into the body at ss_cold with 0.7 V of forward bias, so it was dropped. M7 now trips at
about 2.5 uA (R3a = 140 kohm), a ratio of 1.5 at 0.68 V, and the divider gain is 61/60.

**The flag never fell at ff_hot with a large R3b.** With 1.3 Mohm switched in for the hysteresis,
the leak of M7 at ff_hot with its gate near ground (0.1 uA at 0.3 V) held det above the Schmitt
threshold down to the end of the detector testbench ramp. R3b is now 57 kohm, which gives about
125 mV of hysteresis on that ramp, most of it from the Schmitt input.

**Transition out of reach with a standard-threshold sense device.** A long pfet_01v8 as M7
trips at a source-gate voltage of about 0.91 V at tt (0.98 V at ss_cold, 0.78 V at ff_hot) at
the 0.4 uA that brings det to half of vout. Even with no divider the transition would sit above
0.9 V of vout, and with the gain needed for 150 mV of hysteresis it sat at 1.08 V, well above
the forced-mode crossing. M7 became a long pfet_01v8_lvt, whose threshold moves over the
corners the way the crossing does (see the crossing table in the README).

**Divider current over budget.** The first divider drew 5.6 uA at 1.3 V, because the
hysteresis switch shorts R2b in the bootstrapped state, which is the state at 1.3 V. The
divider was lengthened to stay under 5 uA in that state.

**Flag chatter mistaken for a transition.** At ff_hot the falling transition read 0.41 V
because the measurement caught the flag settling at start-up. The measurement now takes the
first rising flag edge and the next falling one, and the ramp starts at 0.5 V.

**The detector tripped every 10 us at ff with high resistors and 0.7 V peak.** The first run of
the crossings gave a start-up of 23 us there. A probe run of the rectifier at ff, 85 C, resistors
and capacitors high, saving det, the gate of M7 and the nodes of the Schmitt input, showed det
at 0.40 V with vout at 0.487 V, so M7 was already conducting most of its trip current, and the
Schmitt output drifted down until it flipped. The static transition there was 0.49 V, on the
cross-coupled vout. The detector testbench had read 0.52 V, because its ramp ran ahead of the
0.8 us gate filter. M7 now trips at a higher current (R3a from 140 to 115 kohm, and W/L kept at
4 with 64 um2 of gate), which lifts the fast corners more than the slow one, the gate filter
went to 0.3 us, and a slow ramp of the detector testbench (2.25 mV/us) gave 0.526 V there.

**Reverse charge of 8.5 % at ss with low resistors and capacitors, 1.8 V peak.** A probe run
saving the well of M5 showed it at 0.91 V with vout at 1.28 V in the bootstrapped mode. At ss and
0 C the PMOS of the body-bias cell barely switch even at 1.8 V peak, so the 1 Mohm sink held the
well 0.37 V forward and M5 leaked backward while it blocked. A sink to boot removed the leak but
left the well at vout with the logic asleep after a fall, and cross returned only after 8 us.
Wider body-bias PMOS (4 um) gave 1.6 % but a return of 5.8 us. The sink went to 2 Mohm (2.2 %),
and the return path of the mode control was widened to get the return back (next failure).

**The core simulated 35 to 40 times slower once extracted.** Magic extracts each finger as a
transistor of its own, 1560 in all, and a rectify run at tt took 898 s for 5 us against 23 s on
the schematic, so the testbenches of the whole rectifier could not run in CI on the layout.
layout/fingers.py now merges the parallel fingers of Magic's netlist into 17 transistors, and
the core's row agrees with Magic's own netlist within 0.15 points.

**The gate of M5 could not be probed on the extracted core.** Magic names the nets inside a
block after the flattened schematic (xswitch_gate), so the modes testbench lost its probe of the
gate of M5 and stopped. The gate is now a port of output_switch, and the core names it gate.

**No divider or load could place the transition at ss_cold and at fs together.** The forced-mode
curves in 0.05 V steps (records/forced.md) leave the rising transition 0.659 to 0.793 V at ss_cold,
0.633 to 0.705 V at fs and 27 C and 0.615 to 0.765 V at sf and 0 C. The lvt M7 gave 0.831, 0.634 and
0.885 V on the detector testbench, because pfet_01v8_lvt moves 0.155 V at fs and -0.149 V at sf
while the crossing hardly moves. DC runs of single devices at the eight corners (3 uA, W/L = 4 for
PMOS and 1 for NMOS) showed pfet_01v8 and nfet_01v8_lvt moving far less at the skews, but a
standard-threshold PMOS needs 1.17 V at tt, so any series drop puts the transition far above
0.7 V. The transition is now set by an NMOS stage (M9 and R4) between the divider and M7.

**The first NMOS stage could not pull the gate of M7 low.** With a 100 kohm degeneration resistor
in the source of M9, meant to give the lvt PMOS a fixed share of the transition, a DC probe at tt
showed the drain of M9 stopping at 0.18 V, the drop across that resistor, so M7 saw at most vout
less 0.18 V and the transition followed the PMOS again (0.852 V at ss_cold, 0.896 V at sf_cold).
The resistor went, and the PMOS share now comes from the slope of drive against vout.

**A wide M7 tripped on its own leak at 85 C.** With M7 at 64/0.5 um and R3 at 400 um, a DC probe
at ff_hot showed det at 0.4 of vout at a vout of 0.40 V with only 23 mV across the gate of M7. The
flag then rose wherever the logic first ran. M7 is 16/1 um.

**The detector latched high at start-up with a large divider step.** With the tap stepping from
0.63 to 0.95 of vout (a ratio of 1.5), the flag rose at 0.46 V on the detector testbench at every
corner. The ramp starts at 0.3 V, where the logic holds cross low, so the detector starts with the
bootstrapped tap, and its falling transition (0.43 V) lay below the vout at which the logic wakes.
The step is now 15/19 to 57/61, a ratio of 1.18.

**Hysteresis from the divider alone varied from 87 to 146 mV over the corners.** The step of the
divider acts on M9, so where M7 sets more of the transition (sf, slow lvt PMOS) the hysteresis
shrank, and the falling transition at sf and 85 C came within 2 mV of the bootstrapped vout at its
switching amplitude. M8b now also switches R3b, which acts on M7. The hysteresis is 93 to 145 mV on
the detector testbench, and the least margin to a window edge 15 mV, at 3 sigma of 2 mV.

**The modes cycle at sf, 85 C with high resistors.** The crossings run (schematic) showed 4 flag
edges in the settled automatic windows of the modes testbench at 0.9 V peak (automatic mode 3.9
points below forced cross). On the extracted core the modes testbench cycles at 0.85 V peak (2 flag
edges, 1.1 points below forced cross), the lowest amplitude at which the automatic mode takes the
bootstrapped mode, and so the one where the bootstrapped vout lies closest to the falling transition.
The margin below is the low point of the bootstrapped vout (last 20 periods of the forced-boot
segment) less the falling transition of the detector testbench at that corner, 0.492 V.

========================= ======= ======= ======= ======= =======
Amplitude (V peak)        0.80    0.85    0.90    0.95    1.00
========================= ======= ======= ======= ======= =======
Bootstrapped low (V)      0.443   0.479   0.515   0.552   0.590
Margin (mV)               -48.6   -12.8   +23.3   +60.3   +98.0
========================= ======= ======= ======= ======= =======

We probed vout, the flag, the gate of M5, boot, det, the Schmitt output and the tap, gate and drive
of the detector in those runs, and the well of M5 in forced-boot and automatic runs of 70 to 80 us.
They show three effects that the detector testbench does not have:

- vout keeps sinking for about 30 us after the change to the bootstrapped mode. The well of M5
  climbs from 0.31 to 0.18 V below vout as its body-bias cell charges it, which takes forward body
  bias from M5, and the gate of M5 rises by 27 mV over the same time while M6 refreshes C1 in weak
  inversion. At 0.85 V peak the 10 us segment ends at 0.493 V (0.479 V at the ripple's low point),
  and vout settles at 0.479 V (0.467 V).
- The Schmitt input takes microseconds to switch at 0.5 V of vout when det sits just past its
  threshold, so on its 22.5 mV/us ramp the detector testbench reads the falling transition low. In
  the rectifier the flag fell with vout nearly still at 0.503 V (mean), 11 mV above the testbench.
- drive lags vout through R4, so the coil ripple reaches the gate-source voltage of M7 (37 mV peak
  to peak in cross at 0.85 V peak) and swings det by 116 mV. The rising transition is then reached
  at a cross-coupled vout of 0.592 V, where the testbench reads 0.612 V.

Three changes of the detector were tried, each on the schematic and, where it got that far, on
the extracted core (records/attempts/sf_hot_high_*.md):

1. R3b of 270 kohm (240 um). The falling transition read 0.478 V at this corner and 0.590 V at
   ss_cold, 1 mV above its window. The modes testbench showed no flag edge in its settled windows
   (extracted core at 0.85 and 0.9 V peak, schematic at 0.9 V peak; margin +0.6 mV at 0.85 V peak),
   but the flag fell 9.4 us into the forced-boot segment at 0.85 V peak, and the settled
   bootstrapped vout lies 11.5 mV below the transition.
2. Cd of 0.5 pF from drive to vout, so that drive follows the ripple (schematic only). The
   transitions of the testbench moved by 0.3 to 5 mV through its ramp, and the modes testbench at
   0.9 V peak still cycled on the schematic (2 flag edges).
3. Cd of 0.24 pF with R3b of 225 kohm (200 um). The falling transition read 0.482 V at this corner
   and 0.592 V at ss_cold, 3 mV inside its window and so under three sigma of mismatch (7.5 mV). On
   the extracted core the rising transition was no longer reached at 0.85 V peak, and the modes
   testbench showed no flag edge at 0.85 and 0.9 V peak there nor at 0.9 V peak on the schematic.
   Automatic runs of 70 us still cycled every 15.5 us at 0.875 V peak (extracted) and every 14.5 us
   at 0.9 V peak (schematic), because the flag fell at 0.504 V of a settled vout that the testbench
   reads at 0.482 V.

The best figure is that of the first attempt, +0.6 mV against the 10 us segment and -11.5 mV against
the settled vout. A larger step of the falling transition takes the one at ss_cold out of its
window, and the cycle comes mostly from the slow settling of the bootstrapped mode and the slow
Schmitt input, which a size in the detector barely reaches, so the detector was left as it was. A
faster settling of the well of M5 after the mode change, or a Schmitt input that switches within the
filter's time at 0.5 V, are the next candidates. The hold testbench at 0.85 V peak (rows
auto_hold_sf_hot_high and flag_edges_hold of signoff/skews.toml) reads 1 flag edge and 0.7 points
below forced cross. On this release, with the path resistances and the present mode control, the
fresh-clone run of `.ci/run` (commit 31b5bea) reads no flag edge there, so flag_edges_hold is met
and left signoff/pending, while the cycle of the schematics and of the longer runs stays open
(sf_hot_high_rc_cycle). The figures above come from signoff
sim of the modes, detector and hold testbenches and of probe decks at this corner
(signoff/skews.toml, extracted core and schematic, commit 615e665 and the three changes above).

Mode control
------------

**The return to cross after a fall took 4 to 8 us at ss_cold.** A probe run of the rectifier at
ss_cold, 1.8 V peak and then 0.7 V, saving each node of the path from det to cross, showed that
each NMOS pull-down stage took 1.5 to 3 us at 0.35 V of vout, and that the gate filter of M7 held
det high for 1.5 us, because Cf dragged the gate 0.6 V below ground with the fall of vout. The
pull-downs of that path went from 1 to 4 um, its PMOS pairs from 2 to 4 um and the cross driver
from 8 to 16 um, and the filter to 0.3 us. With the 1 Mohm sink the return went from 4.0 to
2.4 us, and with the 2 Mohm sink it is 3.8 us (fall testbench, ss_cold, extracted core).

**Break delay grew fourfold at low vout.** An lvt inverter as the delay's threshold stage trips
near the nfet threshold, so the delay went from 24 ns at 1.3 V to 104 ns at 0.5 V. A weak
pfet_01v8 pull-up over a wider lvt NMOS keeps the trip near 0.4 vout and gives 25, 40 and 92 ns
at 1.3, 0.8 and 0.5 V (tt). The 0.5 V figure is still outside 20 to 50 ns.

**Flag drifted to mid-rail at ff_hot and 0.4 V.** The off-current of an lvt PMOS at 85 C matches
the drive of the lvt NMOS below it. Single pull-ups of the decision, flag and select stages are
pfet_01v8.

**All standard-threshold logic was too slow at ss_cold.** At 0.5 V and 0 C a pfet_01v8 gives
about 5 nA/um, so the logic took more than 2 us to follow an edge. The Schmitt input and the
select stacks are stacked lvt devices, which leak little. About 2 us remains at ss_cold and
0.5 V.

**The mode control lost a level at fs and 85 C.** After a step from 1.8 to 0.7 V peak det stayed
high, and so did the flag, yet want fell and cross rose: the two off pfet_01v8_lvt of the pull-up
of want_n, at fs the fastest lvt PMOS of the kit, leaked more than two on nfet_01v8_lvt in series
drove at a 0.48 V gate (fall testbench with the nodes of the mode control saved). A DC view at the
eight corners and skews gave an off pfet_01v8_lvt about ten times the drive of an on
nfet_01v8_lvt at 0.40 V and fs. The decision and want stages are gone: cross and boot now come
straight from the Schmitt output through one gate each, so the flag, cross and boot can't
disagree. Untimed pull-ups are pfet_01v8, and the timed edges use a narrow lvt PMOS over an NMOS
about twenty times wider. The levels testbench (benches/levels.sp, nine input states at 0.40 and
0.48 V of vout) gave a worst level of 1.00 of vout (a node at the wrong rail) at ff_hot, fs_room
and fs_hot before, and 0.03 or less at every corner and skew after.

**A standard-threshold pull-up on boot collapsed vout after a fall.** With pfet_01v8 as the last
boot pull-up, boot could not follow vout down after a step from 1.8 to 0.7 V peak at ss_cold,
held the gate of M5 through C1 and took vout to 0.07 V. The pull-up stays an lvt PMOS (48 um),
and its pull-down is 768 um to hold boot low against the 15 uA that it leaks at fs, 85 C and
0.40 V.

**Driving boot low after a fall lengthened the settling of PCE.** After a 2 us fall of the coil
envelope from 1.8 to 0.7 V peak at ss_cold, the new driver takes boot low about 5 us after cross
returns. PCE then took 20.7 us after the fall to come within 1 point of its value at 40 us
(78.3 %), where the first mode control, which left boot to decay from 0.37 V, took 10.3 us
(78.9 %). A probe of the first mode control with boot clamped to ground 0.7 us after cross
returned gave 22.1 us as well. While boot decays, C1 holds the gate of M5 about 35 mV below
ground for some 10 us, which lifts PCE early, and once that is gone PCE creeps up as the well of
M5 drains through its sink. So the decay did no harm, and the settling is set by the well.
Nothing was changed for it, and no row covers this settling.

**force_boot stopped taking effect at 0.7 V peak and ss_cold.** The sign-off run after the new mode
control showed forced boot at 0.7 V peak at ss_cold with the gate of M5 at -1 mV and vout at
0.478 V, the cross-coupled level (modes testbench, extracted core), where the first mode control
gave a bootstrapped vout near 0.31 V. At tt the gate reached only 0.19 V. The levels testbench
sets each state at 1.2 V of vout and only then lowers it, so it shows that a level holds, not that
the logic can switch at 0.47 V of vout. The nodes of the mode control were not probed in that
run, and the pfet_01v8 pull-ups chosen for the leak at fs and 85 C are the suspect. No row covers
a forced mode at 0.7 V peak. One attempt, the three pull-ups that force_boot drives (in the boot
gate and the cross gate) made lvt at 2/0.35 um, broke the levels testbench at fs and 85 C (worst
level 0.95 of vout at 0.40 V) and at ff_hot (0.109), so it was dropped.

A probe at ss_cold then saved the mode control's nodes in the pins testbench (force_boot high from
6 to 16 us at 0.7 V peak, extracted core). The logic chain was not the whole story. Once boot
starts to rise, C1 carries its charging current into the gate of M5, and xmpull, an
nfet_01v8_lvt at 0.45 V of gate drive and 0 C, lets the gate rise to 0.1 V. M5 loses most of its
drive at that point, so vout falls from 0.45 V to 0.31 V, the bootstrapped level of this corner,
within about 0.5 us. Everything that must follow (boot reaching the break trip, boot_late_n
falling, cross_gate_n rising and cross falling) then runs at 0.31 V, where an nfet_01v8_lvt at
0.2 V of gate drive gives well under a nanoamp and the pfet_01v8_lvt drivers give a few hundred
nanoamps into the 60 pF on boot. The edge was left half made, with the gate at 0.12 V and cross
still high. A fourfold xmpull (160 um, added in the probe) held the gate no lower than 0.1 V.

The second attempt made every pull-up on the forced path lvt at L = 0.5 um (force_boot_n,
the boot gate, boot_2 and the cross gate), with the NMOS that hold against their leak at fs and
85 C widened. The logic then reached boot's driver within 2 us at ss_cold, but the edge stayed
half made as above. The third attempt added a timed break beside the level break, so that
boot_late_n could fall 0.9 us after boot_2 without waiting for boot, and widened the stacks of
both edges. The timer could not run either, because vout had already fallen before it was
charged, so it was dropped. The wider stacks were kept (xqp1 and xqp2 at 4/0.5 um, xc2n at 64
um, xqn2 at 64 um, xqn4 at 96 um, xon1 at 64 um, xon2 at 32 um, xon4 at 128 um, xtbp at 4/0.15
um). They brought the boot edge at fs_cold from 6.0 to 3.1 us. At fs_cold xc2n trades one edge of
force_boot against the other, through the load that it puts on cross_gate_n: at 32 um the
edges read 6.5 and 4.7 us (boot, then the return), at 48 um 4.0 and 5.2 us, at 64 um 3.1 and
5.4 us, and at 48/0.25 um 9.8 and 4.2 us (pins testbench), so none meets both. At sf_cold a probe showed a
different limit. The pfet_01v8_lvt pull-ups are so slow there that vout is still rising 10 us
after start, boot_stage needs 5 us and boot_2 another 3 us, and xb4p lifts boot at 0.03 V per
microsecond, so boot never reaches the break trip within the 10 us that force_boot is high.
Widening xop2 to 4/0.5 um and xb2p to 8/0.5 um did not change that.

The best figures, from the pins testbench at 0.7 V peak on this design, are listed below. Within
vout the edges at ss_cold and sf_cold need either a boot driver several times wider, whose leak
at fs and 85 C no NMOS within the area budget holds, or logic that keeps its drive while vout
sits at 0.31 V. The way that is left is the auxiliary rail of the LDO (aux_supply), with the
deciding logic on it and boot and cross kept on vout. These corners stay in signoff/pending.

============ ============== ===============
Corner       Boot edge (us) Cross edge (us)
============ ============== ===============
tt           2.24           3.63
ss_cold      never, 10      never, 10
ff_hot       0.20           0.40
sf_cold      never, 10      0 (never left)
sf_hot       1.15           1.14
fs_cold      3.09           5.38
fs_room      0.51           2.32
fs_hot       0.23           0.63
============ ============== ===============

Model
-----

**The model stopped with a time step too small at 1.8 V peak.** The first model had no
capacitance from the coil pins to ground, so the common mode of the floating coil was held
by the harness's 100 Mohm alone whenever both bridge NMOS were off. A probe of the failing run
(tt, 1.8 V peak, 0.48 us) showed rf_n jumping by 0.2 mV from one Newton step to the next
while vout and vx stood still. The capacitance testbench now gives each pin its capacitance
to ground (13 pF at tt) and vx its own (6 pF), and the model runs at every amplitude from 0.7
to 1.8 V peak in 0.05 V steps at tt with the default trapezoidal integration.

**The bootstrapped branch fitted from a DC sweep read vout 40 mV low at ss_cold and 1.8 V
peak,** which cost 2.8 points of PCE against the extracted core. The DC sweep holds the well
of M5 at the higher of vx and vout, while in the rectifier the well sink pulls it lower. A
probe of the well in the transistors' rectify run showed it 0.16 V below the higher terminal
on average at ss_cold and 0.06 V at tt, and a forward-biased well conducts much more at the
same drop (at ss_cold a transient of the power path carried 1.5 to 10 times the current of the
DC fit at equal vx - vout). Holding the well with a body-bias cell in the DC sweep does not
help, because in DC the sink biases the source junction forward, and the reverse curve then
bends in a way no diode law follows. Fitting the diode to the transient's instantaneous
current failed too (0.3 rms on the arcsinh scale), because the gate and the well move within
each period. The threshold of the DC fit and its slope against vout are now calibrated so that
the model, forced into the bootstrapped mode, meets the mean vout of a transient of the bridge
and output_switch at 1.0, 1.4 and 1.8 V peak. With peaks at 0.9, 1.35 and 1.8 V a shift alone
missed by 38 mV at tt and 57 mV at ss_cold. With the slope as well, ss_cold still missed by
more than 20 mV, at 0.9 V peak, where the bootstrapped mode is far from its use, so the peaks
went to 1.0, 1.4 and 1.8 V. The worst miss is now 19.5 mV (ss_cold), against a limit of 30 mV
in the fit, and the error at ss_cold and 1.8 V peak fell from 2.8 to 0.3 points.

**The planted I6 fault could not fail its row at ss_cold.** With I6 ten times larger, the fit
of the bootstrapped diode first returned a negative leak conductance, and once that was held
positive it missed the DC data by 0.39 rms, so the model testbench stopped without a figure and
the fault check read the row as unmeasured rather than failed (first CI run of the model). The
residuals sat at 0.3 V of vout, where the large I6 pulls the gate of M5 to ground and M5 acts
as a switch, and in a reverse leak that grows with vout as I6 does. The diode is now fitted from
0.4 V of vout up, below which the mode control can't hold the bootstrapped mode anyway, and its
leak conductance is g_off times vout. The fit now meets the data within 0.11 rms at every
corner, with the fault and without it, and the faulty part reads 68 uA of leak at ss_cold
against the row's 60 uA.
