# Forced edges at a low vout, attempt 3: a timed break and wider stacks

On top of attempt 2, two changes were tried in cells/mode_control.spice.

A timed break beside the level break: boot_late_n became a NOR of boot_rc and a timer, an RC of
500 kohm and 1.8 pF charged from its own inverter on boot_1, so that cross could fall about 0.9 us
after boot_2 without waiting for boot to reach the trip. Probe at ss_cold (pins testbench, nodes
saved): vout fell to 0.33 V within 0.5 us of boot starting to rise, before the timer had charged
to 0.1 V, and the timer's inverter could not run from there. Dropped.

Wider stacks on both edges: xqp1 and xqp2 4/0.5 um, xc2n 64 um, xqn2 64 um, xqn4 96 um, xon1
64 um, xon2 32 um, xon4 128 um and xtbp 4/0.15 um. Kept. Runs: `signoff sim` of the pins
testbench at 0.7 V peak and of the edges testbench at vout 0.40 and 0.48 V on the extracted core
of commit c1259e6, every corner and skew.

| Corner | Boot edge (us) | Cross edge (us) | Edges at 0.40 V: slowest (us), worst level | Edges at 0.48 V |
|---|---|---|---|---|
| tt | 2.24 | 3.63 | 1.85, 0.006 | 0.71, 0.004 |
| ss_cold | never within 10 | never within 10 | 6.0, 1.05 | 5.07, 0.13 |
| ff_hot | 0.20 | 0.40 | 0.34, 0.011 | 0.22, 0.007 |
| sf_cold | never within 10 | 0, never left | 6.0, 1.01 | 6.0, 1.01 |
| sf_hot | 1.15 | 1.14 | 2.46, 0.004 | 1.02, 0.003 |
| fs_cold | 3.09 | 5.38 | 4.67, 0.020 | 1.02, 0.005 |
| fs_room | 0.51 | 2.32 | 2.01, 0.014 | 0.61, 0.006 |
| fs_hot | 0.23 | 0.63 | 0.69, 0.023 | 0.32, 0.013 |

At fs_cold xc2n trades the two edges through its load on cross_gate_n: at 32 um they read 6.5
and 4.7 us, at 48 um 4.0 and 5.2 us, at 48/0.25 um 9.8 and 4.2 us. At sf_cold a probe showed vout
still rising 10 us after start, boot_stage taking 5 us and boot_2 another 3 us, and xb4p lifting
boot at 0.03 V per us; widening xop2 to 4/0.5 um and xb2p to 8/0.5 um did not change the outcome.
The logic_levels row stays met at every corner and skew (worst 0.023 of vout at fs_hot and 0.40 V).
