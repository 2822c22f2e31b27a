# Time step of the transient testbenches

Written from `signoff sim` of each testbench at tt, ss_cold and ff_hot on the extracted core of commit
5c06a21 (the design of 615e665), once with `tran 0.2n` and once with `tran 0.5n`, one job at a time.
The table gives, for each testbench, the four figures that moved most between the two steps. It is
not made by a make target: it was written once from those runs (build/cpu of that run), to choose
the step.

User CPU of the three runs together, 0.2 ns against 0.5 ns: modes 4112 s against 1598 s, model
680 s against 343 s, fall 197 s against about 122 s, sweep 822 s against about 360 s (tt and
ss_cold measured, ff_hot taken alike), rectify 895 s against 366 s.

rectify stays at 0.2 ns, because its reverse charge at ss_cold and 1.8 V peak reads 8.4 % at
0.5 ns against 2.0 %. The largest change that was accepted is the droop of the modes testbench at
tt and 0.7 V peak, 38.9 mV at 0.2 ns and 32.4 mV at 0.5 ns. That dip comes from the forced-boot
edge at 0.7 V peak, which on that design was left half made (forced_boot_low_vout), so the droop
row reads 6.5 mV less strictly there; at every other amplitude and corner the droop moved by 1.9 mV
or less and every PCE by 0.5 points or less, apart from forced boot at tt and 0.7 V (1.26 points,
the same half-made edge).

| Testbench | Figure, run | 0.2 ns | 0.5 ns | Change | Adopted |
|---|---|---|---|---|---|
| modes | droop_mv, tt_vdd_0.7 | 38.92 | 32.43 | -6.5 | yes |
| modes | droop_mv, ss_cold_vdd_1.1 | 8.661 | 6.75 | -1.91 | yes |
| modes | pce_boot, tt_vdd_0.7 | 60.82 | 59.56 | -1.26 | yes |
| modes | droop_mv, ff_hot_vdd_1.1 | 8.908 | 8.256 | -0.652 | yes |
| rectify | reverse_pct, ss_cold_vdd_1.8 | 2.032 | 8.419 | +6.39 | no |
| rectify | ripple_mv, ss_cold_vdd_1.8 | 68.13 | 67.87 | -0.256 | no |
| rectify | ripple_mv, ss_cold_vdd_0.7 | 25.43 | 25.18 | -0.25 | no |
| rectify | pce, ss_cold_vdd_0.7 | 78.59 | 78.34 | -0.247 | no |
| sweep | vt_down, tt | 0.5292 | 0.5293 | +0.00013 | yes |
| sweep | vt_down, ss_cold | 0.5907 | 0.5908 | +9.6e-05 | yes |
| sweep | vt_down, ff_hot | 0.4483 | 0.4484 | +6.8e-05 | yes |
| sweep | vt_up, ss_cold | 0.7371 | 0.7371 | +1.3e-05 | yes |
| fall | cross_return_us, ss_cold | 3.964 | 4.067 | +0.103 | yes |
| fall | flag_fall_us, ss_cold | 3.316 | 3.39 | +0.0747 | yes |
| fall | well_lift_v, ss_cold | -0.1787 | -0.1697 | +0.00892 | yes |
| fall | cross_return_us, tt | 0.9939 | 1.001 | +0.00744 | yes |
| model | boot_miss_mv, tt_vdd_0.85 | 7.647 | 7.76 | +0.113 | yes |
| model | boot_miss_mv, tt_vdd_1.8 | 7.647 | 7.76 | +0.113 | yes |
| model | pce_transistors, ss_cold_vdd_1.8 | 78.95 | 78.84 | -0.105 | yes |
| model | pce_transistors, ff_hot_vdd_0.85 | 60.87 | 60.76 | -0.104 | yes |
