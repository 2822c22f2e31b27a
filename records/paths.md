# Power-path resistors

The rectify and modes testbenches with and without the power-path resistors in series with M1 to
M5, on the extracted core. Before is commit 615e665, whose merged netlist has no path resistors.
After is commit e13d21a, where layout/fingers.py puts the paths of build/layout/paths.txt (the
estimate of layout/core.tcl at the high-resistance corner) in series at every corner. Each tree was
built with `make extracted` and run with

```
signoff sim signoff/rectifier.toml rectify --corner tt,ss_cold,ff_hot -j 1
signoff sim signoff/rectifier.toml modes --corner tt -j 1
```

on 2026-12-24. Both runs ended with every row of these testbenches met (rectify at tt, ss_cold and
ff_hot, modes at tt only), and the modes testbench was not run at ss_cold or ff_hot. The figures
are those printed in each run's post.log, rounded for the tables. The first table gives the worst
of each row over what was run.

| Row | Limit | Before, worst | After, worst | Where (after) |
|---|---|---|---|---|
| pce_085 | at least 55 % | 60.851 % | 60.583 % | ff_hot, 0.85 V |
| pce_180 | at least 60 % | 74.481 % | 74.105 % | ff_hot, 1.8 V |
| vce_070 | at least 35 % | 67.994 % | 67.562 % | ss_cold, 0.7 V |
| reverse_180 | at most 5 % | 2.942 % | 2.950 % | ff_hot, 1.8 V |
| startup_070 | at most 20 us | 4.806 us | 4.954 us | ss_cold, 0.7 V |
| startup_180 | at most 20 us | 0.862 us | 0.862 us | ss_cold, 1.8 V |
| flag_low_startup_070 | low | low | low | every corner |
| flag_edges_rectify | none | 0 | 0 | every corner and amplitude |
| auto_vs_best (tt only) | at least -5 points | -1.265 | -1.291 | tt, 1.1 V |
| function_tt, function (tt only) | at least 55 % | 70.927 % | 70.530 % | tt, 1.1 V |
| pce_130 (stretch) | at least 70 % | 73.070 % | 72.679 % | tt, 1.3 V |
| force_cross_gate | -0.1 to 0.1 V | 0.00024 V | 0.00026 V | tt, 1.8 V |
| force_boot_gate | 0 to 0.7 V | 0.224 V | 0.223 V | tt, 1.8 V |
| force_boot_lifts_gate | at least 0.1 V | 0.364 V | 0.362 V | tt, 0.9 V |
| mode_edge_droop (tt only) | at most 40 mV | 38.9 mV (0.7 V) | 36.0 mV | tt, 1.8 V |
| flag_edges_modes (tt only) | none | 0 | 0 | tt, every amplitude |

## Every figure

| Testbench | Corner | Amplitude (V peak) | Figure | Unit | Before | After | Change |
|---|---|---|---|---|---|---|---|
| rectify | tt | 0.7 | pce | % | 81.119 | 80.823 | -0.296 |
| rectify | tt | 0.7 | vce | % | 72.462 | 72.174 | -0.288 |
| rectify | tt | 0.7 | reverse_pct | % | 13.279 | 12.733 | -0.546 |
| rectify | tt | 0.7 | t90_us | us | 0.4219 | 0.4547 | +0.0328 |
| rectify | tt | 0.7 | vout | V | 0.50723 | 0.50522 | -0.00201 |
| rectify | tt | 0.7 | ripple_mv | mV | 33.46 | 32.90 | -0.56 |
| rectify | tt | 0.7 | flag_low |  | 1 | 1 | 0 |
| rectify | tt | 0.7 | flag_edges |  | 0 | 0 | 0 |
| rectify | tt | 0.85 | pce | % | 74.853 | 74.597 | -0.255 |
| rectify | tt | 0.85 | vce | % | 71.561 | 71.377 | -0.183 |
| rectify | tt | 0.85 | reverse_pct | % | 35.620 | 34.503 | -1.117 |
| rectify | tt | 0.85 | t90_us | us | 0.2316 | 0.2332 | +0.0016 |
| rectify | tt | 0.85 | vout | V | 0.60827 | 0.60671 | -0.00156 |
| rectify | tt | 0.85 | ripple_mv | mV | 61.26 | 59.56 | -1.70 |
| rectify | tt | 0.85 | flag_low |  | 1 | 1 | 0 |
| rectify | tt | 0.85 | flag_edges |  | 0 | 0 | 0 |
| rectify | tt | 1.8 | pce | % | 77.318 | 76.854 | -0.464 |
| rectify | tt | 1.8 | vce | % | 67.282 | 66.961 | -0.321 |
| rectify | tt | 1.8 | reverse_pct | % | 2.055 | 2.052 | -0.003 |
| rectify | tt | 1.8 | t90_us | us | 0.6776 | 0.6775 | -0.0001 |
| rectify | tt | 1.8 | vout | V | 1.21108 | 1.20530 | -0.00578 |
| rectify | tt | 1.8 | ripple_mv | mV | 66.37 | 65.77 | -0.60 |
| rectify | tt | 1.8 | flag_low |  | 0 | 0 | 0 |
| rectify | tt | 1.8 | flag_edges |  | 0 | 0 | 0 |
| rectify | ss_cold | 0.7 | pce | % | 78.587 | 78.064 | -0.523 |
| rectify | ss_cold | 0.7 | vce | % | 67.994 | 67.562 | -0.432 |
| rectify | ss_cold | 0.7 | reverse_pct | % | 1.144 | 1.041 | -0.104 |
| rectify | ss_cold | 0.7 | t90_us | us | 4.8063 | 4.9540 | +0.1477 |
| rectify | ss_cold | 0.7 | vout | V | 0.47596 | 0.47293 | -0.00302 |
| rectify | ss_cold | 0.7 | ripple_mv | mV | 25.43 | 25.14 | -0.29 |
| rectify | ss_cold | 0.7 | flag_low |  | 1 | 1 | 0 |
| rectify | ss_cold | 0.7 | flag_edges |  | 0 | 0 | 0 |
| rectify | ss_cold | 0.85 | pce | % | 82.771 | 82.467 | -0.303 |
| rectify | ss_cold | 0.85 | vce | % | 73.649 | 73.392 | -0.257 |
| rectify | ss_cold | 0.85 | reverse_pct | % | 18.387 | 17.553 | -0.835 |
| rectify | ss_cold | 0.85 | t90_us | us | 0.4197 | 0.4208 | +0.0011 |
| rectify | ss_cold | 0.85 | vout | V | 0.62601 | 0.62383 | -0.00218 |
| rectify | ss_cold | 0.85 | ripple_mv | mV | 45.63 | 44.66 | -0.97 |
| rectify | ss_cold | 0.85 | flag_low |  | 1 | 1 | 0 |
| rectify | ss_cold | 0.85 | flag_edges |  | 0 | 0 | 0 |
| rectify | ss_cold | 1.8 | pce | % | 78.948 | 78.519 | -0.429 |
| rectify | ss_cold | 1.8 | vce | % | 68.480 | 68.196 | -0.284 |
| rectify | ss_cold | 1.8 | reverse_pct | % | 2.032 | 2.036 | +0.004 |
| rectify | ss_cold | 1.8 | t90_us | us | 0.8619 | 0.8617 | -0.0001 |
| rectify | ss_cold | 1.8 | vout | V | 1.23265 | 1.22754 | -0.00511 |
| rectify | ss_cold | 1.8 | ripple_mv | mV | 68.13 | 67.57 | -0.56 |
| rectify | ss_cold | 1.8 | flag_low |  | 0 | 0 | 0 |
| rectify | ss_cold | 1.8 | flag_edges |  | 0 | 0 | 0 |
| rectify | ff_hot | 0.7 | pce | % | 65.537 | 65.425 | -0.112 |
| rectify | ff_hot | 0.7 | vce | % | 69.454 | 69.239 | -0.214 |
| rectify | ff_hot | 0.7 | reverse_pct | % | 36.763 | 35.905 | -0.858 |
| rectify | ff_hot | 0.7 | t90_us | us | 0.1997 | 0.2002 | +0.0004 |
| rectify | ff_hot | 0.7 | vout | V | 0.48617 | 0.48467 | -0.00150 |
| rectify | ff_hot | 0.7 | ripple_mv | mV | 49.65 | 48.49 | -1.16 |
| rectify | ff_hot | 0.7 | flag_low |  | 1 | 1 | 0 |
| rectify | ff_hot | 0.7 | flag_edges |  | 0 | 0 | 0 |
| rectify | ff_hot | 0.85 | pce | % | 60.850 | 60.583 | -0.267 |
| rectify | ff_hot | 0.85 | vce | % | 56.024 | 55.792 | -0.232 |
| rectify | ff_hot | 0.85 | reverse_pct | % | 2.715 | 2.591 | -0.124 |
| rectify | ff_hot | 0.85 | t90_us | us | 0.0907 | 0.0912 | +0.0004 |
| rectify | ff_hot | 0.85 | vout | V | 0.47620 | 0.47423 | -0.00198 |
| rectify | ff_hot | 0.85 | ripple_mv | mV | 24.67 | 24.49 | -0.18 |
| rectify | ff_hot | 0.85 | flag_low |  | 0 | 0 | 0 |
| rectify | ff_hot | 0.85 | flag_edges |  | 0 | 0 | 0 |
| rectify | ff_hot | 1.8 | pce | % | 74.481 | 74.105 | -0.376 |
| rectify | ff_hot | 1.8 | vce | % | 66.767 | 66.460 | -0.306 |
| rectify | ff_hot | 1.8 | reverse_pct | % | 2.942 | 2.950 | +0.007 |
| rectify | ff_hot | 1.8 | t90_us | us | 0.5291 | 0.5289 | -0.0002 |
| rectify | ff_hot | 1.8 | vout | V | 1.20181 | 1.19629 | -0.00552 |
| rectify | ff_hot | 1.8 | ripple_mv | mV | 65.99 | 65.41 | -0.58 |
| rectify | ff_hot | 1.8 | flag_low |  | 0 | 0 | 0 |
| rectify | ff_hot | 1.8 | flag_edges |  | 0 | 0 | 0 |
| modes | tt | 0.7 | pce_auto_rising | % | 81.018 | 80.721 | -0.297 |
| modes | tt | 0.7 | pce_auto_falling | % | 80.791 | 80.490 | -0.301 |
| modes | tt | 0.7 | pce_auto | % | 80.791 | 80.490 | -0.301 |
| modes | tt | 0.7 | pce_cross | % | 81.109 | 80.813 | -0.296 |
| modes | tt | 0.7 | pce_boot | % | 60.820 | 59.277 | -1.543 |
| modes | tt | 0.7 | auto_vs_best | points | -0.3180 | -0.3228 | -0.0047 |
| modes | tt | 0.7 | droop_mv | mV | 38.92 | 32.92 | -6.00 |
| modes | tt | 0.7 | gate_cross_v | V | 0.00014 | 0.00016 | +0.00001 |
| modes | tt | 0.7 | boot_gate_drop_v | V | 0.18166 | 0.17234 | -0.00932 |
| modes | tt | 0.7 | gate_boot_v | V | 0.19438 | 0.19477 | +0.00039 |
| modes | tt | 0.7 | flag_auto_falling |  | 0 | 0 | 0 |
| modes | tt | 0.7 | vout_cross | V | 0.50716 | 0.50514 | -0.00202 |
| modes | tt | 0.7 | vout_boot | V | 0.37604 | 0.36711 | -0.00893 |
| modes | tt | 0.7 | flag_edges |  | 0 | 0 | 0 |
| modes | tt | 0.9 | pce_auto_rising | % | 72.175 | 71.887 | -0.288 |
| modes | tt | 0.9 | pce_auto_falling | % | 72.142 | 71.863 | -0.279 |
| modes | tt | 0.9 | pce_auto | % | 72.142 | 71.863 | -0.279 |
| modes | tt | 0.9 | pce_cross | % | 72.188 | 71.897 | -0.292 |
| modes | tt | 0.9 | pce_boot | % | 69.754 | 69.373 | -0.381 |
| modes | tt | 0.9 | auto_vs_best | points | -0.0469 | -0.0339 | +0.0129 |
| modes | tt | 0.9 | droop_mv | mV | 0.00 | 0.00 | 0.00 |
| modes | tt | 0.9 | gate_cross_v | V | -0.00034 | -0.00028 | +0.00005 |
| modes | tt | 0.9 | boot_gate_drop_v | V | 0.19061 | 0.19009 | -0.00053 |
| modes | tt | 0.9 | gate_boot_v | V | 0.36397 | 0.36160 | -0.00236 |
| modes | tt | 0.9 | flag_auto_falling |  | 0 | 0 | 0 |
| modes | tt | 0.9 | vout_cross | V | 0.63597 | 0.63465 | -0.00131 |
| modes | tt | 0.9 | vout_boot | V | 0.55458 | 0.55169 | -0.00289 |
| modes | tt | 0.9 | flag_edges |  | 0 | 0 | 0 |
| modes | tt | 1.1 | pce_auto_rising | % | 71.563 | 71.171 | -0.392 |
| modes | tt | 1.1 | pce_auto_falling | % | 70.927 | 70.530 | -0.397 |
| modes | tt | 1.1 | pce_auto | % | 70.927 | 70.530 | -0.397 |
| modes | tt | 1.1 | pce_cross | % | 62.933 | 62.287 | -0.646 |
| modes | tt | 1.1 | pce_boot | % | 72.191 | 71.821 | -0.371 |
| modes | tt | 1.1 | auto_vs_best | points | -1.2646 | -1.2905 | -0.0259 |
| modes | tt | 1.1 | droop_mv | mV | 0.00 | 0.00 | 0.00 |
| modes | tt | 1.1 | gate_cross_v | V | -0.00008 | -0.00000 | +0.00007 |
| modes | tt | 1.1 | boot_gate_drop_v | V | 0.19876 | 0.19834 | -0.00042 |
| modes | tt | 1.1 | gate_boot_v | V | 0.50120 | 0.49847 | -0.00273 |
| modes | tt | 1.1 | flag_auto_falling |  | 1 | 1 | 0 |
| modes | tt | 1.1 | vout_cross | V | 0.73479 | 0.73464 | -0.00014 |
| modes | tt | 1.1 | vout_boot | V | 0.69996 | 0.69681 | -0.00315 |
| modes | tt | 1.1 | flag_edges |  | 0 | 0 | 0 |
| modes | tt | 1.3 | pce_auto_rising | % | 73.091 | 72.704 | -0.387 |
| modes | tt | 1.3 | pce_auto_falling | % | 73.070 | 72.679 | -0.391 |
| modes | tt | 1.3 | pce_auto | % | 73.070 | 72.679 | -0.391 |
| modes | tt | 1.3 | pce_cross | % | 57.148 | 55.950 | -1.198 |
| modes | tt | 1.3 | pce_boot | % | 73.275 | 72.895 | -0.381 |
| modes | tt | 1.3 | auto_vs_best | points | -0.2056 | -0.2158 | -0.0102 |
| modes | tt | 1.3 | droop_mv | mV | 26.44 | 27.62 | +1.18 |
| modes | tt | 1.3 | gate_cross_v | V | 0.00021 | 0.00027 | +0.00006 |
| modes | tt | 1.3 | boot_gate_drop_v | V | 0.20710 | 0.20656 | -0.00054 |
| modes | tt | 1.3 | gate_boot_v | V | 0.62841 | 0.62534 | -0.00306 |
| modes | tt | 1.3 | flag_auto_falling |  | 1 | 1 | 0 |
| modes | tt | 1.3 | vout_cross | V | 0.82596 | 0.82694 | +0.00097 |
| modes | tt | 1.3 | vout_boot | V | 0.83551 | 0.83191 | -0.00360 |
| modes | tt | 1.3 | flag_edges |  | 0 | 0 | 0 |
| modes | tt | 1.5 | pce_auto_rising | % | 74.827 | 74.403 | -0.424 |
| modes | tt | 1.5 | pce_auto_falling | % | 74.825 | 74.402 | -0.423 |
| modes | tt | 1.5 | pce_auto | % | 74.825 | 74.402 | -0.423 |
| modes | tt | 1.5 | pce_cross | % | 54.578 | 52.722 | -1.856 |
| modes | tt | 1.5 | pce_boot | % | 74.840 | 74.406 | -0.434 |
| modes | tt | 1.5 | auto_vs_best | points | -0.0153 | -0.0048 | +0.0105 |
| modes | tt | 1.5 | droop_mv | mV | 29.64 | 31.09 | +1.45 |
| modes | tt | 1.5 | gate_cross_v | V | 0.00027 | 0.00031 | +0.00004 |
| modes | tt | 1.5 | boot_gate_drop_v | V | 0.21488 | 0.21417 | -0.00071 |
| modes | tt | 1.5 | gate_boot_v | V | 0.76615 | 0.76220 | -0.00395 |
| modes | tt | 1.5 | flag_auto_falling |  | 1 | 1 | 0 |
| modes | tt | 1.5 | vout_cross | V | 0.92025 | 0.92190 | +0.00165 |
| modes | tt | 1.5 | vout_boot | V | 0.98103 | 0.97637 | -0.00466 |
| modes | tt | 1.5 | flag_edges |  | 0 | 0 | 0 |
| modes | tt | 1.8 | pce_auto_rising | % | 77.319 | 76.855 | -0.464 |
| modes | tt | 1.8 | pce_auto_falling | % | 77.319 | 76.854 | -0.465 |
| modes | tt | 1.8 | pce_auto | % | 77.319 | 76.854 | -0.465 |
| modes | tt | 1.8 | pce_cross | % | 52.355 | 49.682 | -2.672 |
| modes | tt | 1.8 | pce_boot | % | 77.320 | 76.856 | -0.464 |
| modes | tt | 1.8 | auto_vs_best | points | -0.0018 | -0.0021 | -0.0003 |
| modes | tt | 1.8 | droop_mv | mV | 33.70 | 35.97 | +2.27 |
| modes | tt | 1.8 | gate_cross_v | V | 0.00024 | 0.00026 | +0.00003 |
| modes | tt | 1.8 | boot_gate_drop_v | V | 0.22375 | 0.22311 | -0.00064 |
| modes | tt | 1.8 | gate_boot_v | V | 0.98736 | 0.98223 | -0.00513 |
| modes | tt | 1.8 | flag_auto_falling |  | 1 | 1 | 0 |
| modes | tt | 1.8 | vout_cross | V | 1.06455 | 1.06810 | +0.00355 |
| modes | tt | 1.8 | vout_boot | V | 1.21111 | 1.20534 | -0.00577 |
| modes | tt | 1.8 | flag_edges |  | 0 | 0 | 0 |
