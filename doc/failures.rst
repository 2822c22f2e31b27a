Design failures
===============

Each failure met while the circuit was designed, with its cause and the fix. The runs are
schematic simulations at the corner named.

Detector
--------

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

Mode control
------------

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
