Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification, the plan, the locked rows and the reference paper. They worked concrete cases
through it by hand and reported the faults they could show. A second reading of the plan later
added three cases on mode changes and test pins (7 to 9). The table keeps each finding with the
fix that went into the design and the test or run in this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a standard-threshold pfet_01v8 as M5, the gate drive in cross-coupled mode is only vx,
       at most the coil amplitude. At 0.7 and 0.85 V peak M5 sits 0.1 to 0.3 V below threshold
       and vout collapses.
     - serious
     - M5 is a pfet_01v8_lvt, sized for 20 ohm a path at 0.85 V peak.
     - rows vce_070, pce_085 and startup_070 at every corner (rectify bench)
   * - 2
     - A low-threshold M7 with a divider gain near 2 moves the transition by +0.3 V at ss_cold
       and -0.4 V at ff_hot. At ss_cold it lies above the highest cross-coupled vout, so the
       detector never trips.
     - serious
     - k is 1.3 or less (1.22), and V_T is placed on the measured crossing of the forced-mode
       PCE curves. The plan asked for a long standard-threshold M7, but that trips at 0.91 V of
       source-gate voltage at tt, above the crossing at every corner. The crossing follows the
       threshold of the low-threshold PMOS devices, so M7 is a long pfet_01v8_lvt.
     - rows auto_vs_best, pce_180 and reverse_180 at every corner; the crossing table in the
       README (modes bench at tt, ss_cold and ff_hot)
   * - 3
     - With M5 and M6 of different types the bootstrapped offset drifts by 0.15 V over the
       corners, and in reverse M5 leaks I6 (W/L)5/(W/L)6. At ff_hot the reverse charge reaches
       11 to 23 %.
     - serious
     - M5 and M6 are both pfet_01v8_lvt. The leak I6 (W/L)5/(W/L)6 is held to 25 uA at ff_hot.
     - rows reverse_180 and pce_180 at every corner (rectify bench)
   * - 4
     - Going from cross to boot, C1 lifts the gate of M5 with boot, and only the 1 uA bias can
       pull it back down. M5 stays off for microseconds, vout falls through the hysteresis and
       the modes cycle. Going back, C1 kicks the gate below ground.
     - serious
     - Make-before-break timing in mode_control: boot rises while cross still holds the gate,
       and cross falls 20 to 50 ns later. Going back, cross rises first.
     - rows mode_stability, startup_180 and mode_edge_droop (modes bench, droop_mv)
   * - 5
     - The hysteresis, made by shorting part of R2, scales with the threshold of M7. It shrinks
       to about 60 mV at ff_hot, below the 80 to 120 mV step of vout at the mode change.
     - moderate
     - Hysteresis above the mode-change step plus ripple at every corner. The 150 mV of the plan
       does not fit at ff_hot, where the window for the falling transition is only 0.39 to 0.45 V
       of vout (see 16). The detector now switches R3 and not R2, which gives about 125 mV on the
       detector testbench ramp at ff_hot (records/mismatch.md, 141 to 163 mV over 30 samples),
       against a mode-change dip of at most 35 mV (see 19).
     - row mode_stability at every corner (sweep bench, vt_up and vt_down), row mode_edge_droop
   * - 6
     - The rows the specification holds to the extracted layout would be judged on the
       schematic, and capacitance-only extraction misses the metal resistance of the power path.
     - moderate
     - The drawn core gets its layout key, so every row runs on the extracted core. The layout
       script keeps each power strap under 0.5 ohm and prints the estimate.
     - every locked row on the extracted core (signoff/rectifier.toml), DRC, LVS and the row
       pce_085_cross of signoff/core.toml; the strap resistances printed by ``make layout``
   * - 7
     - The automatic mode was only measured from start-up, in the cross-coupled state. Settled
       at 1.8 V and then lowered to just below the transition, the rectifier stays bootstrapped
       for up to the hysteresis, where M5's forward drop can cost more than 5 points.
     - serious
     - The modes bench measures automatic mode twice, from zero and after settling at 1.8 V
       peak, and auto_vs_best takes the worse of the two.
     - row auto_vs_best (modes bench, pce_auto_rising and pce_auto_falling)
   * - 8
     - Swapped or dead test pins and a stuck or inverted flag pass every locked row, because
       auto_vs_best takes only the better forced mode and the toggle count ignores polarity.
     - serious
     - The gate of M5 is checked in each forced mode at 1.8 V peak, and the flag is checked low
       at 0.7 V and high at 1.8 V peak. sweep.toggles counts the flag pin.
     - rows force_cross_gate, force_boot_gate, flag_low_070 and flag_high_180
   * - 9
     - During the make-before-break overlap, boot is at vout while the cross pull-down holds the
       gate of M5 at ground, so diode-connected M6 shorts vout to ground with several mA and
       drops vout by 0.2 to 0.6 V.
     - serious
     - A PMOS switch in series with M6, gated by cross, so it is off while cross is high. An
       overlap transient of output_switch with ideal drivers (tt, vout near 1.2 V) gave 1 uA of
       M6 current through the overlap with the switch, and 3.6 to 3.9 mA with it shorted.
     - row mode_edge_droop (modes bench)

Review of the first design
--------------------------

The first transistor-level design departed from the plan in five points: a low-threshold M7, a
30 pF capacitor from boot to ground, L = 0.5 um for M1, M2, M5 and M6, a series switch and a
40 um pull-down on the gate of M5, and delays charged from the driven outputs in mode_control.
A reviewer who had no part in the design got only the specification, the plan and a list of
those changes with their reasons, worked cases through them and ran four short simulations
(output_switch alone at ff_hot and ss_cold, and the rectify testbench). None of them broke a
locked row at the three corners. Each is now settled by the second design, as the table says.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - In bootstrapped mode at ff_hot, M6 drops only 48 mV, so it is not a saturated diode and
       the leak estimate I6 (W/L)5/(W/L)6 (20 uA) is low. output_switch alone leaks 39 to 83 uA
       backward at vout = 1.22 V, and the rectify testbench gives 4.0 % reverse charge against the
       2.5 % budgeted, so 1 point is left for mismatch and extraction.
     - moderate
     - M5 narrowed to 2400 um, so W5/W6 = 10. A 3 Mohm I6 string was tried and gave less (3.9 %
       against 4.7 % with 1 Mohm well sinks). The rectify testbench on the extracted core now
       gives 3.2 % at ff_hot.
     - row reverse_180 at ff_hot (rectify)
   * - 11
     - I6 is 1.31 uA at ff_hot with the resistors low, over its 1 uA budget, which adds to 10.
     - minor
     - I6 stays at 1 Mohm. What its budget protects is the reverse leak, which 10 brings under
       budget with the narrower M5.
     - row reverse_180 at ff_hot (rectify)
   * - 12
     - Start-up at ss_cold and 0.7 V peak takes 5.5 us against the 5 us budget (the limit is
       20 us).
     - minor
     - The well sinks of 14 give M5 forward body bias at start-up. Start-up there is 5.1 us on the
       extracted core, against the 5 us budget and the 20 us limit. The budget is not met, and the
       limit is.
     - row startup_070 at ss_cold (rectify)
   * - 13
     - With R2b shorted in bootstrapped mode, the pole of the divider with the 1 pF MIM moves
       from 3.5 MHz to 24 MHz, above the carrier, so about 87 % of the ripple of vout reaches M7.
       The detector testbench ramps a clean vout, so its falling V_T leaves this out. Found by
       hand calculation and not simulated.
     - minor
     - The divider is no longer switched (see 16), and the gate of M7 has its own filter, now
       170 kohm from the divider tap and 1.8 pF to vout. A probe run of the rectifier at ff_hot and
       0.85 V peak (schematic) gave 0.55 mV peak to peak on the source-gate voltage of M7 with
       25 mV on vout, most of the ripple being at twice the carrier.
     - row mode_stability and the falling transition vt_down of the sweep testbench, which runs
       with the real ripple

Review of the first design at the corners
-----------------------------------------

The first design was run again from a fresh clone at tt, ss_cold and ff_hot, with probe runs of
the rectifier at ss_cold and 0.7 V peak that saved the wells, the gate of M5 and the nodes of the
mode control. Five findings came out of it. The changes that mend them (well sinks in the
body-bias cells, a new bias point and hysteresis for the detector, a narrower M5) were then given
to a reviewer who had only the specification, the plan and the change, and who ran 20 short
simulations of it. That review is 19 to 22. It also worked the vertical PNP of each well by
hand, which ngspice does not model: with a beta of 16 to 19 from the kit's model file and at most
0.2 uA of base current through a sink, it takes at most 10 uA from vout in all, about 2 % of the
output power at 0.7 V peak.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At ss_cold and 0.7 V peak the body-bias cell of M5 can't switch, so its well floats and
       keeps its history. After 8 us at 1.8 V peak it stayed at 0.51 to 0.53 V with vout at
       0.34 V, and automatic mode gave 55.8 % against 73.4 % in forced cross.
     - serious
     - A sink from each well to ground, 2 Mohm in the end (see failures). Where the PMOS of the
       cell can't switch, the well settles at a defined forward body bias whatever came before.
       The fall testbench at ss_cold now gives the well of M5 0.22 V below vout (extracted core),
       where the first design gave 0.12 V above it.
     - row well_after_fall at every corner (fall testbench); row auto_vs_best at ss_cold (modes,
       after a spell at 1.8 V); planted fault well_sink_left_out
   * - 15
     - After the same step the mode control, supplied by vout at 0.34 V, took more than 14 us to
       raise cross and 13 us to drop the flag.
     - serious
     - With the well sinks vout settles near 0.45 V after the fall at ss_cold, where the logic
       runs, and the return path of the logic was widened. cross returns 3.8 us after the step
       and the flag falls after 2.6 us (fall testbench, ss_cold, extracted core). The first design
       gave more than 8 us for cross on the same testbench.
     - rows cross_after_fall and flag_after_fall at every corner (fall testbench)
   * - 16
     - At ff_hot the rising transition (0.49 V) sat on the cross-coupled vout at 0.7 V peak, so the
       flag was high at 0.7 V, and the 77 mV hysteresis on the ramp gave 29 mode changes.
     - serious
     - M7 trips at about 3 uA (R3a = 115 kohm), where the corner ratio of its source-gate
       voltage is 1.5 instead of 1.9, and the divider only trims (k = 61/60). Hysteresis comes
       from R3b, which M8 shorts while cross is high. The windows and transitions at each corner
       are in the README's crossing table.
     - rows flag_low_070, flag_low_startup_070 and mode_stability at ff_hot; row auto_vs_best at
       every corner
   * - 17
     - reverse_180 was 4.0 % at ff_hot against 5 %, and function 55.8 % at ss_cold against 55 %,
       before the extraction adds capacitance.
     - moderate
     - See 10 and 14. On the extracted core, reverse_180 is 3.2 % at ff_hot (1.8 points of margin)
       and function is at least 62.0 % at every corner (7 points).
     - rows reverse_180 and function at every corner
   * - 18
     - The pending list named the model and the layout but not the datasheet or the planted
       faults still to come.
     - moderate
     - signoff/pending lists every unbuilt part under a key with no colon.
     - the pending list printed by CI
   * - 19
     - The detector testbench ramps vout at about 22 mV/us, and the 0.8 us gate filter lags the
       gate of M7 by about 19 mV each way. On a ramp 15 times slower the nominal ff_hot part trips
       at 0.532 V up and 0.444 V down, 89 mV of hysteresis, so the worst sample is near 80 mV.
       The mode-edge step there is 26 to 41 mV, so nothing fails.
     - minor
     - The hysteresis budget is read as static hysteresis of at least twice the mode-edge step,
       and mode_edge_droop is tightened from 75 to 40 mV to keep its meaning. The gate filter went
       from 0.8 to 0.3 us, which cuts the lag, and M7 trips at a higher current (see failures).
       The detector figures in the README say that they come from the testbench ramp.
     - row mode_edge_droop at every corner (modes); row mode_stability (sweep)
   * - 20
     - Comments in output_switch still gave 3600 um for M5 and W5/W6 = 15, and the plan's port
       tables still listed decision on detector, core and mode_control.
     - minor
     - Comments mended. The README's port and block tables give the new ports.
     - reading of cells/output_switch.spice and the README
   * - 21
     - ``signoff sim`` of the detector testbench at several corners at once stops with an error,
       because the locked row transition_mismatch gives no reason for not using vdd. A whole
       ``signoff run`` does run the row at each corner.
     - moderate
     - None in the project. ``make mismatch`` runs one corner at a time.
     - row transition_mismatch in every sign-off run
   * - 22
     - t90_us took the first time vout reached 90 % of its final value, which at 1.8 V peak falls
       in the first half-cycles, before the mode change, so startup_180 could not see a slow
       settling after the change.
     - minor
     - t90_us is now the time from which vout stays at 90 % of its final value or above.
     - rows startup_070 and startup_180 (rectify); tests of measure.rectify

Behavioural model
-----------------

The Verilog-A model, its block testbenches and the production record add no block, port or
device to the circuit, and follow the plan's model and views, so they had no review of the
architecture. The one departure from the plan is in how the model gets a parameter: the
threshold of the bootstrapped M5 is calibrated in a transient of the bridge and output_switch,
not only in a DC sweep, for the reason given in doc/failures.rst. The model is held to the
transistors by model_pce at every corner (model testbench), its bootstrapped leak by
boot_leak_180, which the planted fault i6_segments_short trips, and its fit by
tests/test_model_fit.py.

Review of the built specification
---------------------------------

The landed design was run again from a fresh clone and then case by case on the extracted core:
the modes testbench between the listed amplitudes, the rectify and modes testbenches at sf and fs,
an envelope fall over 2 us, and a probe of the mode control at fs and 85 C. The layout was traced
in the GDS. The findings that the transitions and the layout answer are below (27 to 29 and 34
belong to the model and to the transition trim, and 36 to the whole rectifier drawn).

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Between the listed amplitudes the automatic mode missed the better forced mode by more
       than 5 points. At ss_cold and 1.15 V peak it stayed cross-coupled (70.0 %) while forced
       boot gave 76.7 %, because the rising transition (0.821 V) lay above the cross-coupled
       vout there. The window had been read at the six listed amplitudes only.
     - serious
     - The forced-mode curves are recorded in 0.05 V steps at the locked corners and at sf and
       fs at both temperature ends (records/forced.md, ``make forced``), and each transition is
       placed in the window that they leave. The detector was redesigned for it (33). The auto
       testbench now reads -0.04 points at ss_cold and 1.15 V peak (extracted core).
     - rows auto_window_tt, auto_window_ss_cold and auto_window_ff_hot (signoff/rectifier.toml)
       and auto_window of each skew (signoff/skews.toml), at the two amplitudes that bound each
       window (auto testbench)
   * - 24
     - At fs and 27 C the rectifier cycled between the modes at 0.85 V peak (flag edges at 2.6,
       12.3, 14.6, 21.8 and 24.0 us), because the bootstrapped vout at the switching amplitude
       lay below the falling transition. Modes at 0.9 V peak read -5.5 points.
     - serious
     - The falling transition is placed below the bootstrapped vout at the amplitude where the
       rising one is reached, at every corner and skew (33). The rectify testbench at fs and
       27 C now shows no flag edge after start-up at 0.85 V peak.
     - rows flag_edges_modes and flag_edges_rectify at every locked corner, flag_edges_rectify at
       fs_room (signoff/skews.toml), auto_window_fs_room at 0.9 and 1.05 V peak
   * - 25
     - The substrate rings of M5, M6 and its series switch, the cross pull-down and the
       generator's own ring around each of the 16 M3 and M4 blocks carried li but no metal to
       vss. 931 of the 3526 um2 of n+ lay farther than 15 um from a tap tied by metal. DRC and
       LVS can't see it.
     - serious
     - Every tap ring is tied to vss by metal, the generator's rings through their own contacts
       and via1. layout/taps.py follows li and metal from the vss label to the p+ taps and prints
       the farthest NMOS source or drain, or n-well edge, for each device group. The farthest is
       5.7 um, inside an M3 or M4 block.
     - ``make layout``, which fails above 15 um; row tap_distance of signoff/core.toml; planted
       fault tap_tie_left_out
   * - 26
     - The power-path estimate left out the diffusion contacts (585 ohm a cut on p+, 185 ohm on
       n+) and the high-resistance corner. Counted, vout reached 0.52 ohm and vx 0.72 ohm.
     - moderate
     - The estimate counts the contacts of each source and drain column, at typical and at the
       high-resistance corner of the kit's extraction rules. The rf and vout headers were widened
       and m3 added under vx and vout, which brings vout to 0.459 ohm at the high corner. The vx
       paths stay at 0.874 ohm (0.653 typical), because the drain contacts of M1 or M2 and the
       source contacts of M5 alone take 0.42 ohm there. Only larger devices would lower that, so
       the path stands in signoff/pending.
     - the table that ``make layout`` prints; signoff/pending
   * - 30
     - After a 2 us fall from 1.8 to 0.7 V peak at ss_cold, boot was left to decay from 0.37 V
       after cross returned, and PCE took about 17 us to settle.
     - minor
     - The new mode control (32) drives boot low about 5 us after cross returns. A probe run of
       the first mode control with boot clamped to ground showed that the decay did no harm: it
       held the gate of M5 slightly below ground, which lifted PCE early, and the settling is set
       by the well of M5 draining through its sink. After the 2 us fall at ss_cold PCE now takes
       20.7 us to come within 1 point of its value at 40 us, against 10.3 us before
       (doc/failures.rst). No row covers it.
     - a scratch copy of the fall testbench with a 2 us envelope fall (ss_cold, extracted core)
   * - 31
     - Finding 14 named a fault that does not exist (well_sink_looped), the README said that most
       of the core's area is MIM, and layout/fingers.py summed drain and source areas by position,
       so both sides of M5 came out equal.
     - minor
     - Mended. The merged M5 now has 348 and 365 um2 on its two sides.
     - tests/test_fingers.py (unequal sides, both ways round)
   * - 32
     - At fs and 85 C, after a step from 1.8 to 0.7 V peak, det stayed high and so did the flag,
       yet want fell and cross rose: the two off pfet_01v8_lvt of the pull-up of want_n leaked
       more than two on nfet_01v8_lvt in series pulled down at a 0.48 V gate. The rectifier ran
       cross-coupled while the flag reported bootstrapped.
     - serious
     - cross and boot now come straight from the Schmitt output through one gate each, untimed
       pull-ups are pfet_01v8, and each timed edge is a narrow lvt PMOS over an NMOS about
       twenty times wider (doc/failures.rst). The levels testbench supplies the mode control at
       0.40 and 0.48 V of vout in nine input states. Its worst level was a node at the wrong rail
       at ff_hot, fs_room and fs_hot before, and is 0.03 of vout or less at every corner and skew.
     - rows logic_levels (levels testbench) and flag_matches_mode (fall testbench) at every
       corner and skew
   * - 33
     - No divider tap or R3a setting could place the rising transition at fs and at ss_cold
       together. fs at 27 C needed it above 0.633 V and ss_cold below about 0.78 V, a ratio of
       1.23 or less, and the detector gave 1.35 (0.821 against 0.607 V), because pfet_01v8_lvt
       moves 0.155 V at fs. Its sigma at fs was 19 mV.
     - serious
     - The divider now drives an nfet_01v8_lvt gain stage (M9 with R4), whose drain drives the
       gate of M7. The transition is mostly the gate-source voltage of M9 scaled by the divider,
       with about a fifth of the lvt PMOS shift through M7. The hysteresis is a step of the
       divider ratio (M8) and of R3 (M8b). Reviewed before it was built (37 to 41).
     - records/forced.md and the detector testbench at every corner and skew; the rows of 23
       and 24; records/mismatch.md
   * - 35
     - The new rows at every amplitude step, skew, trim setting and frequency would cost about
       611 CPU minutes against 109 and the 150 budget.
     - serious
     - CI holds the locked rows, the two amplitudes that bound each corner's window on the short
       auto testbench, and the short testbenches of the skew findings in signoff/skews.toml. The
       dense curves, the crossings and the mismatch record are make targets. The README gives the
       CPU time of ``.ci/run``.
     - the CPU time of ``.ci/run`` in the README

Review of the new detector
--------------------------

Before it was built, the change to the detector went to a reviewer who had only the
specification, the plan and a note of the change with its simulated transitions. The reviewer
worked the cases by hand and ran ten short simulations of the detector with the mode control
(detector testbench, schematic), among them the resistor extremes at sf and fs, ripple on the
supply, a start-up and a fall from an ideal source.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The current of M9 is set by the absolute value of R4, so the transition now moves with the
       resistor corner. At sf and 0 C with low resistors the rising transition reads 0.762 V
       against 0.747 V with typical ones, 3 mV under the top of its window (0.765 V), less than
       three sigma.
     - serious
     - Not changed in the design. Every window is met with three sigma at the corners and skews
       that the plan names, where the skews run with typical resistors. ``make crossings`` now runs
       the resistor extremes at the skews (schematic). sf at 0 C with low resistors reads 0.764 V
       against 0.765 V and still switches at 1.1 V peak (-0.1 points). fs at 85 C with low
       resistors stays cross-coupled at 0.9 V peak, 4.5 points below forced boot. sf at 85 C with
       high resistors cycles between the modes at 0.9 V peak (-3.9 points), which stands in
       signoff/pending.
     - records/crossings.md (sf_cold with low resistors, sf_hot with high ones, fs_hot with low
       ones)
   * - 38
     - The planned trim no longer works as planned. Through R3 a 30 mV step would need the trip
       current of M7 changed about 47 times, and an NMOS across part of the upper R2 would stay
       off in the bootstrapped mode.
     - moderate
     - The trim, which comes next, acts on M9 instead (extra fingers switched by NMOS in their
       sources, which are referred to ground, or segments of R4). Nothing is built for it here.
     - the trim's own rows, when it is built
   * - 39
     - The specification describes the detector as a resistor divider R1/R2 driving a sensing
       PMOS with load R3. Here the divider drives M9, which drives M7.
     - moderate
     - Accepted as a departure and written in the README and the datasheet. The divider still
       sets the transition, M7 still senses into R3 and drives the Schmitt input, and no other
       arrangement of divider, PMOS and R3 could meet the windows at ss_cold and fs (33).
     - README, How it works
   * - 40
     - The new transistors had no junction areas.
     - minor
     - Added, with the rule of the other cells.
     - reading of cells/detector.spice
   * - 41
     - Several figures in the note were wrong: the idle current at tt is 12.8 uA, not 14.5 uA,
       and a 10 um unit of res_high_po_0p35 is 12.3 kohm in the kit's model, not 9.6 kohm.
     - minor
     - The comments of cells/detector.spice give the model's values, and the README gives the
       idle current of the sign-off run.
     - row idle_current (idle testbench)

Review of the placed transitions
--------------------------------

The release with the transitions placed at every corner and skew was run again from a fresh
clone, then case by case on the extracted core, with the mode control's nodes saved in probe runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - Forced boot never completed at 0.7 V peak at ss_cold. boot_stage took 17 us to climb
       through a pfet_01v8 pull-up at 0.47 V of source-gate voltage, boot reached 0.18 V at
       40 us with cross still high, and vout sagged to 0.31 V. The levels testbench set each
       state at 1.2 V of vout, so no row made an edge at a low vout.
     - serious
     - The pull-ups of the forced path are lvt at L = 0.5 um and the stacks of both edges are
       wider (doc/failures.rst). The edges now complete within 5 us at tt, ff_hot, sf_hot,
       fs_room and fs_hot, and the boot edge at fs_cold. At ss_cold and sf_cold, and for the
       return at fs_cold (5.38 us), three attempts within vout failed, and the rows stand in
       signoff/pending with their best figures. The auxiliary rail is the way left.
     - rows forced_boot_edge, forced_cross_edge and forced_flag_low (pins testbench, 0.7 V peak)
       and edge_time and edge_levels (edges testbench, each edge made at 0.40 and 0.48 V of
       vout), at the three corners and every skew; the planted fault
       force_boot_inverter_standard_vt
   * - 43
     - The auto_window rows compared the automatic mode with forced-mode figures from a record
       of an earlier circuit.
     - serious
     - Each auto_window row now takes the automatic figure and both forced figures from one
       modes run at its corner and amplitude. records/forced.md is regenerated on this release
       as the source of the windows only, and a test holds each row's amplitudes to the
       windows of the record.
     - rows auto_window_* (modes testbench); tests/test_windows.py
   * - 44
     - At sf, 85 C with high resistors and capacitors the modes cycled at 0.9 V peak on the
       schematics, and the extracted core showed a thin margin there. No configuration ran the
       resistor extremes.
     - serious
     - A corner sf_hot_high in signoff/skews.toml, with the least margin found in 0.05 V steps at
       0.85 V peak (-12.8 mV on the extracted core). Three detector attempts did not remove the
       cycle without taking ss_cold out of its window, so it stays open (doc/failures.rst,
       records/attempts/sf_hot_high_*.md).
     - rows auto_hold_sf_hot_high and flag_edges_hold (both met on this release), hold
       testbench
   * - 45
     - After an abrupt step from 1.8 to 0.95 V peak at sf and 27 C the mode changed three times
       in 6 us before it settled. An envelope fall over 2 us gives one change.
     - minor
     - None. A coil's envelope can't step in a nanosecond.
     - not covered by a row
   * - 46
     - The power-path resistances were printed but not simulated.
     - moderate
     - The resistances at the high-resistance corner are series resistors on M1 to M5 in the
       merged netlist, so every testbench of the whole rectifier sees them. The vx paths still
       read 0.874 ohm against the 0.5 ohm budget and stay in signoff/pending.
     - every row on the extracted core; tests/test_fingers.py
   * - 47
     - CI used 149 of its 150 CPU minutes before the next blocks add rows.
     - serious
     - Coarser time steps where the figures were shown not to move, less waveform written,
       and each planted fault aimed at the shortest testbench that catches it.
     - the CPU time of `.ci/run` in the README
   * - 48
     - The production record and the model records predated the detector and mode control of
       that release.
     - moderate
     - records/production.md is regenerated on this release. Its forced-boot step at 0.7 V peak
       fails at ss_cold, as finding 42 predicts.
     - records/production.md, which names its commit
   * - 49
     - Documents claimed one return to cross at 85 C, fall times of an earlier mode control
       and a model running in any transient.
     - minor
     - Datasheet and README corrected.
     - fall rows; the cycle at 85 C by no row
