Nourish-Bridge datasheet
========================

Nourish-Bridge is a full-wave CMOS rectifier for a 13.56 MHz coil, on SKY130 with 1.8 V
devices. It turns a floating coil voltage of 0.7 to 1.8 V peak into the DC rail that feeds the
LDO of an energy-harvesting power-management chip, from 0 to 85 C. At low amplitude it works as
a fully cross-coupled rectifier. At high amplitude a detector on the output turns the output
PMOS into a bootstrapped diode, which blocks the reverse current that costs a cross-coupled
rectifier its efficiency there. Two test pins force either mode, and a flag reports which mode
the detector chose. The IP needs no bias, clock or supply of its own, since the detector and
the mode control run from the output.

Block diagram
-------------

::

    rf_p ──┬──────────────┐                                    ┌──> flag
           │   bridge     │ vx     output_switch      vout     │
           │ M1 M2 (pfet) ├─────── M5 ────────────┬─────────── vout ──> LDO
           │ M3 M4 (nfet) │        │gate  M6  C1  │
    rf_n ──┴──────────────┘        └──┬────┬──────┤
      wells of M1 M2 M5 <── dbb x3    │boot│cross │
                                      │    │      ├── detector ── det ──┐
                                      └── mode_control <────────────────┘
                                             ^ force_cross  ^ force_boot    (supply: vout)

The bridge conducts through one PMOS (M1 or M2) into vx and one NMOS (M3 or M4) to ground on
each half cycle, each gate driven by the opposite coil pin. M5 joins vx to vout. In the
cross-coupled mode its gate is held at ground and it is a switch. In the bootstrapped mode its
gate sits one source-gate drop of the diode M6 below vout, so M5 conducts only when vx rises a
little above vout. Three body-bias cells (dbb) hold the wells of M1, M2 and M5. The detector
compares a divided vout with the gate-source voltage of an NMOS, which switches the sensing PMOS
into its load, and the mode control turns its decision into the gate drive of M5 with
make-before-break timing. The README describes each block, and the layout is in
``doc/layout.png`` (198 x 461 um).

Pins
----

=========== =================== ===============================================================
Pin         Direction           Function
=========== =================== ===============================================================
rf_p, rf_n  input               coil, 0.7 to 1.8 V peak differential at 13.56 MHz, floating
vout        output              rectified rail to the LDO, and the supply of the detector and
                                the mode control
force_cross input, pulled down  forces the cross-coupled mode when high
force_boot  input, pulled down  forces the bootstrapped mode when high, and wins over force_cross
flag        output              high when the detector chooses the bootstrapped mode, low
                                otherwise, in every mode of the test pins
vss         ground
=========== =================== ===============================================================

The test pins are read against vout and may be driven up to 1.8 V. Each has a 300 kohm poly
pull-down, so an open pin selects automatic mode. The flag is a CMOS output on vout, and its
level only means something once vout is above about 0.35 V, where the mode control runs.

Operating conditions
--------------------

============================== ===================================================================
Condition                      Range
============================== ===================================================================
Coil amplitude                 0.7 to 1.8 V peak, differential, floating, 13.56 MHz
Coil source resistance         25 ohm in each leg (as characterised)
Load                           1 kohm in parallel with 400 pF (the LDO's input, as characterised)
Flag load                      20 fF
Test pin drive                 0 or 1.8 V through 1 kohm, 1 ns edges
Temperature                    0 to 85 C
Corners                        tt (1.3 V peak, 27 C); ss_cold (0.7 V peak, 0 C, resistors and
                               capacitors high); ff_hot (1.8 V peak, 85 C, low)
============================== ===================================================================

Modes
-----

=========== ========== ============================ ===============================================
force_cross force_boot Mode                         Gate of M5
=========== ========== ============================ ===============================================
0           0          automatic, the detector      ground, or vout less V_SG of M6
                       chooses
1           0          forced cross-coupled         ground, through the cross pull-down
0           1          forced bootstrapped          vout less V_SG of M6
1           1          forced bootstrapped          vout less V_SG of M6
=========== ========== ============================ ===============================================

In automatic mode the rectifier starts cross-coupled and turns bootstrapped once the mean vout
rises through the rising transition. It returns to the cross-coupled mode when vout falls
through the falling transition, which lies 0.12 to 0.14 V lower. At 85 C, at ss and at sf, the
bootstrapped vout lies below the falling transition at the amplitude where the rising one is
reached. The modes therefore cycle, and the flag toggles, with the coil held just above 0.9 V
peak or ramped slowly through that range. The flag follows the detector in every mode, and
the hysteresis follows the mode in use, so in a forced mode the flag switches at that mode's
transition.

A change of force_boot at 0.7 V peak sets the gate of M5 within 5 us at tt (2.2 us into the
bootstrapped mode, 3.6 us back), ff_hot, and at sf and 85 C, fs and 27 C and fs and 85 C. At fs
and 0 C the return to the cross-coupled mode takes 5.4 us. At ss and 0 C, and at sf and 0 C, the
forced bootstrapped mode is not reached in full at 0.7 V peak, and at ss and 0 C the part stays
near the bootstrapped vout after force_boot falls (pins testbench, `signoff sim` on commit
c1259e6). At 0.9 V peak forced boot lifts the gate of M5 at tt, ss_cold and ff_hot (row
force_boot_lifts_gate, modes testbench).

Electrical characteristics
--------------------------

Every figure below comes from one run of ``signoff run signoff/rectifier.toml`` by ``.ci/run``
on a fresh clone of commit 1c860c2 (2026-12-24), in which each testbench of the whole
rectifier simulates the extracted core (C-only extraction of the drawn core, fingers merged)
with mode_control as a schematic. Min and max are over the three corners, with the corner that
gives each. The table was printed by ``python3 -m measure.datasheet build/signoff/rectifier``
from that run's folder, less its row on the return after a fall, since that run had the mode
control from before commit c1259e6. After 4 us at 1.8 V peak and a fall to 0.7 V peak, cross
is back high and the flag low within the fall rows' 6 us at tt, ss_cold and ff_hot (rows
cross_after_fall and flag_after_fall, fall testbench); a longer stay at 1.8 V peak makes the
return longer.

===================================================  ===============  ========  ===============  ======
Characteristic                                       Min              Typ (tt)  Max              Unit
===================================================  ===============  ========  ===============  ======
PCE, automatic mode, 0.85 V peak                     60.9 (ff_hot)    74.9      82.8 (ss_cold)   %
PCE, automatic mode, 1.3 V peak                      69.5 (ff_hot)    73.1      77.3 (ss_cold)   %
PCE, automatic mode, 1.8 V peak                      74.5 (ff_hot)    77.3      78.9 (ss_cold)   %
VCE, 0.7 V peak                                      68.0 (ss_cold)   72.5      72.5 (tt)        %
vout, 0.7 V peak                                     0.476 (ss_cold)  0.507     0.507 (tt)       V
vout, 1.8 V peak                                     1.202 (ff_hot)   1.211     1.233 (ss_cold)  V
vout ripple, peak to peak, 1.8 V peak                66 (ff_hot)      66        68 (ss_cold)     mV
reverse charge, share of forward charge, 1.8 V peak  2.0 (ss_cold)    2.1       2.9 (ff_hot)     %
start-up to 90 % of vout, 0.7 V peak                 0.20 (ff_hot)    0.42      4.81 (ss_cold)   us
start-up to 90 % of vout, 1.8 V peak                 0.53 (ff_hot)    0.68      0.86 (ss_cold)   us
rising transition (vout, flag goes high)             0.572 (ff_hot)   0.671     0.737 (ss_cold)  V
falling transition (vout, flag goes low)             0.448 (ff_hot)   0.529     0.591 (ss_cold)  V
automatic less the better forced mode, 1.1 V peak    -1.3 (tt)        -1.3      -0.1 (ff_hot)    points
vout dip at a mode change, 1.8 V peak                30 (ff_hot)      34        36 (ss_cold)     mV
vout less gate of M5, forced boot, 1.8 V peak        0.05 (ff_hot)    0.22      0.36 (ss_cold)   V
model PCE less transistors' PCE, 0.85 V peak         -2.1 (ss_cold)   -1.7      -0.6 (ff_hot)    points
model PCE less transistors' PCE, 1.8 V peak          -1.5 (tt)        -1.5      -0.4 (ss_cold)   points
===================================================  ===============  ========  ===============  ======

The detector and body-bias cells, the mode control and the bias of M6 draw 12.2 uA from a 1.3 V
output at tt (idle testbench, schematic). Under mismatch the rising transition moves by one
sigma of 2.0 mV at tt (30 fixed-seed samples of the detector testbench, schematic), and of
1.8, 2.2 and 2.1 mV at ss_cold, ff_hot and fs at 27 C (records/mismatch.md). The transitions
at the skews and their windows are in the README.

The metal of the power paths is not extracted. The resistance that ``make layout`` estimates for
each path at the kit's high-resistance corner (0.39 to 0.47 ohm, and 0.874 ohm from M1 or M2 to
M5) is simulated as series resistors on M1 to M5 in every testbench of the whole rectifier, at
every corner. The table above comes from the run of commit 1c860c2, before those resistors. The
table below gives the rectify testbench at each corner before (commit 615e665) and after (commit
e13d21a) they were added, from ``signoff sim signoff/rectifier.toml rectify --corner
tt,ss_cold,ff_hot`` on the extracted core. In the modes testbench at tt the automatic-mode PCE
falls by 0.28 to 0.46 points and forced cross-coupled PCE by up to 2.7 points (1.8 V peak). Every
row of the rectify testbench at the three corners and of the modes testbench at tt is still met,
and records/paths.md has every figure.

==================================  =======================  =======================  =======================
Characteristic (rectify testbench)  tt                       ss_cold                  ff_hot
==================================  =======================  =======================  =======================
PCE at 0.7 V peak (%)               81.12 to 80.82 (-0.30)   78.59 to 78.06 (-0.52)   65.54 to 65.43 (-0.11)
PCE at 0.85 V peak (%)              74.85 to 74.60 (-0.26)   82.77 to 82.47 (-0.30)   60.85 to 60.58 (-0.27)
PCE at 1.8 V peak (%)               77.32 to 76.85 (-0.46)   78.95 to 78.52 (-0.43)   74.48 to 74.11 (-0.38)
VCE at 0.7 V peak (%)               72.46 to 72.17 (-0.29)   67.99 to 67.56 (-0.43)   69.45 to 69.24 (-0.21)
vout at 0.7 V peak (mV)             507.2 to 505.2 (-2.0)    476.0 to 472.9 (-3.0)    486.2 to 484.7 (-1.5)
vout at 1.8 V peak (mV)             1211.1 to 1205.3 (-5.8)  1232.7 to 1227.5 (-5.1)  1201.8 to 1196.3 (-5.5)
ripple at 1.8 V peak (mV)           66.4 to 65.8 (-0.6)      68.1 to 67.6 (-0.6)      66.0 to 65.4 (-0.6)
reverse charge at 1.8 V peak (%)    2.05 to 2.05 (0.00)      2.03 to 2.04 (0.00)      2.94 to 2.95 (+0.01)
start-up at 0.7 V peak (us)         0.422 to 0.455 (+0.033)  4.806 to 4.954 (+0.148)  0.200 to 0.200 (0.000)
start-up at 1.8 V peak (us)         0.678 to 0.678 (0.000)   0.862 to 0.862 (0.000)   0.529 to 0.529 (0.000)
==================================  =======================  =======================  =======================

.. figure:: pce_amplitude.png

   PCE against coil amplitude in automatic mode and in both forced modes. The lines are the
   Verilog-A model (records/model_sweep.csv, ``make model-records``), the markers the extracted
   core in the modes testbench of the sign-off run above.

.. figure:: startup.png

   Start-up of vout from zero at 0.7 and 1.8 V peak, automatic mode, extracted core
   (``make plot-data``, which runs the rectify testbench at each corner). At 1.8 V peak vout
   overshoots while the rectifier is still cross-coupled and settles once the bootstrapped
   mode is taken.

.. figure:: ramp.png

   vout (mean over one coil period) and the flag while the coil amplitude ramps from 0.7 to
   1.8 V peak and back over 100 us, extracted core (sweep testbench, ``make plot-data``).

.. figure:: layout.png

   The core as drawn in Magic by ``layout/core.tcl`` (198 x 461 um). The plates of the two 30 pF
   MIM arrays of C1 and the boot hold capacitor take about a third of it.

Behavioural model
-----------------

``model/nourish_bridge.va`` is a Verilog-A model of the whole rectifier for OpenVAF, with the
rectifier's seven ports. It is continuous-time and runs in transient, DC and AC analyses of
ngspice. Its records use a 0.2 ns step, and the model testbench runs it at 0.5 ns in automatic
mode. In forced cross at 1.5 V peak and above, a transient with a coarser step can stop with
'timestep too small'. Each switch of the power path follows equation 5 of the journal paper on
the wide-range rectifier with a dynamic output voltage detector (section 3), carried over the whole
channel so that it also saturates and has a subthreshold tail:

.. math::

   I = \frac{\beta}{2}\left[q(V_a - V_T)^2 - q(V_b - V_T)^2\right],\qquad
   q(v) = 2 n U_T \ln\left(1 + e^{v / 2 n U_T}\right)

where V_a and V_b are the gate drives taken from each terminal (V_GS of an NMOS, V_SG of a
PMOS). For a small drain-source voltage in strong inversion this is
I = beta (V_GS - V_T) V_DS, the on-resistance of equation 5. The bridge is four such devices
(beta_p, vt_p, n_p and beta_n, vt_n, n_n), each gate on the other coil pin. M5 is a switch with
its gate at ground in the cross-coupled mode (beta_s, vt_s, n_s), which gives equation 6, and a
diode of threshold V_TH in the bootstrapped mode, which gives equation 7:

.. math::

   I_{boot} = \frac{\beta_b}{2}\left[q(v_x - v_{out} - V_{TH})^2 - q(-V_{TH})^2\right]
   + g_{off}\,v_{out}\,(v_x - v_{out}),\qquad V_{TH} = vth_b + vth\_b\_slope\,(v_{out} - 1\ \mathrm{V})

The two branches of M5 are blended by the mode m, I_5 = (1 - m) I_cross + m I_boot. In
automatic mode m is the decision d, a smooth function of vout with hysteresis: vout passes a
first-order filter of 0.3 us (the gate filter of the detector) to the node sense, and

.. math::

   \tau\,\frac{dd}{dt} = \sigma\!\left(\frac{sense - vt_{up} + (vt_{up} - vt_{down})\,d}{w}\right) - d

with the logistic function sigma, w = 5 mV and tau = 30 ns for the mode control. The feedback
of d on its own threshold gives the two transitions. force_boot sets m to 1 and force_cross to
0 (force_boot winning), each read against half of vout. The blocks on vout draw
vout (g_cross + (g_boot - g_cross) m), each coil pin and vx have a capacitance to ground
(c_in, c_vx), and flag is vout times d through 1 kohm.

Every parameter comes from block testbenches that the model testbench runs at the corner being
judged, each a plain ngspice deck in ``benches/model`` that includes the corner's models and the
blocks' schematics through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``:

================ ============================================================= =====================
Testbench        What it runs                                                  Parameters
================ ============================================================= =====================
bridge.sp        DC sweep of M1 (gate at ground) and M4 (gate at the level),   beta_p, vt_p, n_p,
                 with the body-bias cells                                      beta_n, vt_n, n_n
switch.sp        DC sweep of output_switch, cross-coupled and bootstrapped     beta_s, vt_s, n_s,
                 (boot at vout, well at the higher terminal)                   beta_b, vth_b,
                                                                               vth_b_slope, n_b,
                                                                               g_off
boot.sp,         transient of bridge and output_switch, bootstrapped into the  shift of vth_b and
boot_model.sp    load at 1.0, 1.4 and 1.8 V peak, against the model forced     of vth_b_slope
                 bootstrapped in the same harness
transition.sp    detector, mode control, output_switch and body-bias cells on  vt_up, vt_down,
                 a slow vout ramp up and down                                  g_cross, g_boot
capacitance.sp   AC at 13.56 MHz with the power path off                       c_in, c_vx
================ ============================================================= =====================

The DC fits compare currents on an arcsinh scale, which is linear below 10 uA (1 uA for the
bootstrapped diode) and logarithmic above, so the on-resistance and the leak weigh alike. The
bootstrapped diode is fitted from 0.4 V of vout up, since the mode control can't hold that mode
below about 0.35 V. The
transient of the power path calibrates the bootstrapped threshold, because at 13.56 MHz the
well of M5 sits below the higher terminal, pulled by its sink, and the forward-biased well
conducts far more at the same drop than a DC sweep shows (doc/failures.rst).

The model testbench (``python3 -m model``, the ``model`` testbench of signoff/rectifier.toml)
fits the parameters, compiles the model with OpenVAF, runs it in the coil harness of the rectify
testbench and runs the transistors (the extracted core with mode_control) in the same harness,
both 10 us from zero in automatic mode, and prints pce_error and every parameter. The
parameters at each corner, from the same sign-off run:

========================================  =====  =======  ======
Parameter                                 tt     ss_cold  ff_hot
========================================  =====  =======  ======
beta_p (A/V2)                             0.417  0.445    0.358
vt_p (V)                                  0.385  0.460    0.280
n_p                                       1.63   1.56     2.02
beta_n (A/V2)                             2.711  2.905    2.254
vt_n (V)                                  0.545  0.585    0.484
n_n                                       1.33   1.35     1.26
beta_s (A/V2)                             0.316  0.334    0.281
vt_s (V)                                  0.412  0.483    0.310
n_s                                       1.82   1.64     2.74
beta_b (A/V2)                             0.229  0.270    0.207
vth_b (V)                                 0.170  0.119    0.182
vth_b_slope                               0.087  0.155    0.005
n_b                                       1.53   1.59     1.50
g_off (uS/V)                              13.37  8.19     29.13
vt_up (V)                                 0.677  0.744    0.578
vt_down (V)                               0.536  0.598    0.454
g_cross (uS)                              5.27   3.54     15.23
g_boot (uS)                               9.36   8.49     13.10
c_in (pF)                                 12.93  13.31    13.12
c_vx (pF)                                 5.93   5.93     7.01
path resistance at 0.85 V of drive (ohm)  13.7   15.3     13.0
reverse leak, bootstrapped, DC fit (uA)   13.7   8.4      36.1
worst miss of the boot calibration (mV)   7.6    19.4     0.7
========================================  =====  =======  ======

To use the model, compile it with ``openvaf model/nourish_bridge.va -o nourish_bridge.osdi``,
load it with ``pre_osdi nourish_bridge.osdi`` in the ``.control`` section, and instantiate it
as ``ndut rf_p rf_n vout force_cross force_boot flag vss rectifier_model`` with the model card
of the corner (``parameters.spice`` in the model testbench's run folder,
build/signoff/rectifier/spec/model/CORNER_vdd_1.8, or ``make model-parameters``). It runs a
10 us transient in about 1 s, against about 35 s for the extracted core.

Agreement with the transistors, in automatic mode (same run; the specification asks for
3 points or less at 0.85 and 1.8 V peak). Both are run for 10 us, against 30 us in the rectify
testbench, so the transistors' figures here can differ from the table above by up to 0.2
points.

=======  ==================  ==================  ==============  ===================  ===================  ===============
Corner   Amplitude (V peak)  PCE, extracted (%)  PCE, model (%)  Difference (points)  vout, extracted (V)  vout, model (V)
=======  ==================  ==================  ==============  ===================  ===================  ===============
tt       0.85                74.8                73.2            -1.7                 0.608                0.604
tt       1.8                 77.3                75.9            -1.5                 1.211                1.191
ss_cold  0.85                82.6                80.5            -2.1                 0.625                0.621
ss_cold  1.8                 78.9                78.6            -0.4                 1.233                1.228
ff_hot   0.85                60.9                60.2            -0.6                 0.476                0.481
ff_hot   1.8                 74.5                73.9            -0.5                 1.202                1.189
=======  ==================  ==================  ==============  ===================  ===================  ===============


Over the whole amplitude range (the figure above, and records/model_sweep.md against the
modes testbench of the same sign-off run at 0.7, 0.9, 1.1, 1.3, 1.5 and 1.8 V peak) the model
follows the transistors within 2.9 points in automatic mode and in forced cross at every corner,
and within 1.4 points in forced boot from 0.9 V peak up. It is lowest against them at ss_cold
in the cross-coupled mode from 0.9 to 1.3 V peak (2.1 to 2.9 points) and highest at ff_hot in
forced cross at 1.8 V peak (2.8 points). Forced boot at 0.7 V peak reads far too high (65.6 %
against 51.2 % at tt, 74.8 % against 47.7 % at ss_cold), because the bootstrapped threshold is
calibrated from 1.0 V peak up and the model has no logic floor: it keeps M5 bootstrapped where
the real mode control stops, below about 0.35 V of vout. On the slow ramp of
records/model_ramp.md (200 us each way) the model's flag rises within 10 mV of vout of the
transistors' rising transition on the sweep testbench's ramp (45 us each way) and falls 24 to
30 mV above their falling one.

Production test
---------------

The part is tested with the carrier at two amplitudes, one either side of the transition, and
each path is checked by forcing it. vout is read as a DC level into the characterised load, and
the flag as a logic level against half of vout.

#. Carrier at 0.7 V peak, both test pins open, 6 us or more after the carrier starts. Read vout
   and the flag.
#. force_cross high. After 2 us or more, read vout.
#. force_cross low and force_boot high. After 6 us or more, read vout. The difference of steps
   2 and 3 shows that both paths conduct and that each pin reaches the gate of M5.
#. Both pins low. After 27 us or more, read vout and the flag. At 0.7 V peak in forced boot vout
   sits near 0.3 V, where the mode control runs slowly.
#. Steps 1 to 4 again with the carrier at 1.8 V peak, where forced cross is the worse path and
   the flag must be high.

The limits come from ``make production`` (records/production.md, commit cfe8511, extracted
core, production testbench ``benches/production.sp``), the nominal part and 10 fixed-seed
mismatch samples at each corner and amplitude, each spread widened by 20 mV and rounded outward
to 10 mV. They hold at tt and ff_hot, and at ss_cold at 1.8 V peak. At ss_cold and 0.7 V peak
step 3 reads a bootstrapped vout (0.317 V), but the mode control does not finish the edge there,
and after force_boot falls it does not return to the cross-coupled mode within the waiting time
of step 4 (0.323 V against the limit of 0.43 V). The record would widen the limit of step 4 to
0.29 V to take that in, which would pass a part stuck in the bootstrapped mode, so the limit
below is set from tt and ff_hot, and a part at ss_cold fails step 4. The README lists the rows
that cover this (forced_boot_edge_ss_cold and forced_cross_edge_ss_cold, open):

========= ===================================== ================ ===============
Amplitude Step                                  Reading          Limit
========= ===================================== ================ ===============
0.7 V     1. automatic from zero                vout             0.42 to 0.53 V
0.7 V     1. automatic from zero                flag             low
0.7 V     2. force_cross high                   vout             0.43 to 0.53 V
0.7 V     3. force_boot high                    vout             0.27 to 0.39 V
0.7 V     step 2 less step 3                    vout             0.09 to 0.23 V
0.7 V     4. both pins low again                vout             0.43 to 0.53 V
0.7 V     4. both pins low again                flag             low
1.8 V     1. automatic from zero                vout             1.17 to 1.26 V
1.8 V     1. automatic from zero                flag             high
1.8 V     2. force_cross high                   vout             1.02 to 1.12 V
1.8 V     3. force_boot high                    vout             1.17 to 1.26 V
1.8 V     step 2 less step 3                    vout             -0.18 to -0.11 V
1.8 V     4. both pins low again                vout             1.17 to 1.26 V
1.8 V     4. both pins low again                flag             high
========= ===================================== ================ ===============

A part stuck in either mode fails a difference step: stuck cross-coupled, step 2 less step 3
reads about 0 V at 0.7 V peak, and stuck bootstrapped, about 0 V at 1.8 V peak. A flag stuck at
either level fails step 1 at one of the amplitudes.

What was not verified
---------------------

- The resistance of the metal is not extracted. ``make layout`` prints an estimate for each
  power path with the diffusion contacts counted, 0.39 to 0.47 ohm at the kit's high-resistance
  corner against a budget of 0.5 ohm, except the vx paths from M1 or M2 to M5, which read
  0.874 ohm there (0.653 ohm typical) because the contacts of those devices alone take 0.42 ohm.
  These estimates are simulated as series resistors, at every corner (see Electrical
  characteristics).
- The transitions were placed against forced-mode curves at the process corners and skews with
  typical resistors at the skews. With low resistors at sf and 0 C the rising transition comes
  within 3 mV of its window's upper edge.
- The vertical PNP of each forward-biased well, which ngspice does not model, was worked by
  hand only (doc/design_review.rst, at most 10 uA from vout).
- No noise analysis was run. ngspice devices are silent in transient, and the rectifier's
  figures are large-signal ones.
- The mismatch of the whole rectifier was run with 10 samples a corner and amplitude in the
  production record only; the detector's transition has 30 samples at each corner.
- The production limits come from the same harness as the characterisation (25 ohm legs and
  the 1 kohm, 400 pF load). A tester with another source or load needs limits of its own.
- Only one coil frequency (13.56 MHz) and no load other than the resistor and capacitor above,
  so neither the LDO that follows nor another carrier frequency is covered.
- The model is checked against the transistors only at 0.85 and 1.8 V peak in automatic mode
  (model_pce) and against the modes testbench in the records. Its forced-boot branch below
  about 1 V peak is not to be trusted (see above), and it has no temperature dependence of its
  own beyond U_T: use the card of the nearest corner.
