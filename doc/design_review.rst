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
     - Hysteresis of 150 mV or more at ff_hot, and above the mode-change step plus ripple at
       every corner. Not met yet: with the low-threshold M7 the hysteresis on the sweep ramp is
       126 mV at tt, 184 mV at ss_cold and 77 mV at ff_hot, where it shows 29 mode changes. Listed in
       signoff/pending.
     - row mode_stability at every corner (sweep bench, vt_up and vt_down)
   * - 6
     - The rows the specification holds to the extracted layout would be judged on the
       schematic, and capacitance-only extraction misses the metal resistance of the power path.
     - moderate
     - The drawn core gets its layout key, so every row runs on the extracted core. The layout
       script keeps each power strap under 0.5 ohm and prints the estimate.
     - not built yet; listed in signoff/pending under layout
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
(output_switch alone at ff_hot and ss_cold, and the rectify testbench). The design was not
changed after this review, so each finding is still open, and none of them breaks a locked row
at the three corners.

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
     - not fixed yet. A longer I6 string (3 Mohm, 0.47 uA) cuts the leak by about 40 % and must be
       checked against start-up.
     - row reverse_180 at ff_hot (rectify)
   * - 11
     - I6 is 1.31 uA at ff_hot with the resistors low, over its 1 uA budget, which adds to 10.
     - minor
     - size the string at ff_hot, together with 10
     - row reverse_180 at ff_hot (rectify)
   * - 12
     - Start-up at ss_cold and 0.7 V peak takes 5.5 us against the 5 us budget (the limit is
       20 us).
     - minor
     - not fixed yet; the slow part of the start-up is still to be found
     - row startup_070 at ss_cold (rectify)
   * - 13
     - With R2b shorted in bootstrapped mode, the pole of the divider with the 1 pF MIM moves
       from 3.5 MHz to 24 MHz, above the carrier, so about 87 % of the ripple of vout reaches M7.
       The detector testbench ramps a clean vout, so its falling V_T leaves this out. Found by
       hand calculation and not simulated.
     - minor
     - not fixed yet. Put the MIM across R1 and R2a, or size it for a pole below 3 MHz with R2b
       shorted.
     - row mode_stability and the falling transition vt_down of the sweep testbench, which runs
       with the real ripple
