# Mode cycle at sf_hot_high, attempt 3: Cd of 0.24 pF and R3b of 225 kohm

Both changes together: an 11 x 11 um cap_mim_m3_1 (0.24 pF) from drive to vout, drawn right of
M8b with its top plate on the m4 level of drive and its bottom plate up to the vout rail on m3,
and R3b of 200 um (225 kohm). `make extracted` was rerun, and Magic extracted Cd between
xdetector_drive and vout. The layout was not checked by DRC or LVS. The change, as run:

```
cells/detector.spice
-xr3b load vss vss sky130_fd_pr__res_high_po_0p35 l=120 $ 135 kohm more ...
+xr3b load vss vss sky130_fd_pr__res_high_po_0p35 l=200 $ 225 kohm more ...
+xcd drive vout sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF

layout/core.tcl
-set r3b_length 120
+set r3b_length 200
+set ripple_unit {w 11 l 11}       ;# Cd, drive to vout
 (after the cross line of the detector row)
+set cd [gen sky130_fd_pr__cap_mim_m3_1 $ripple_unit]
+set ld [dict get $ripple_unit l]
+set wd [dict get $ripple_unit w]
+set xcd [expr {$xm8b + $c8bx + 1.0 + 1.34 + $ld / 2.0 + 0.93}]
+put $cd $xcd $ym
+rect m4 [expr {$xcd - 0.4}] $ym [expr {$xcd + 0.4}] [expr {$ylv + 0.25}]
+rect m4 [expr {$xm7 + 0.4}] [expr {$ylv - 0.25}] [expr {$xcd + 0.4}] [expr {$ylv + 0.25}]
+set xcv [expr {$xcd + $ld / 2.0 - 2.0}]
+rect m3 $xcv [expr {$ym + $wd / 2.0}] [expr {$xcv + 2.0}] [expr {$yr + 1.6}]
+stack 3 5 $xcv $yr [expr {$xcv + 2.0}] [expr {$yr + 1.6}]
```

Runs, each `signoff sim` of signoff/skews.toml's corners with the changed cells, on commit 615e665:

| Run | Figure | Before | Attempt 3 |
|---|---|---|---|
| detector testbench, sf_hot_high | falling transition | 0.492 V | 0.482 V |
| detector testbench, ss_cold | falling transition (window from 0.589 V) | 0.600 V | 0.592 V |
| detector testbench, tt | rising and falling transition | 0.676, 0.538 V | 0.678, 0.533 V |
| detector testbench, fs_cold | rising and falling transition | 0.714, 0.571 V | 0.717, 0.566 V |
| modes, extracted, 0.85 V peak | flag edges, automatic less the better forced mode | 2, -1.1 points | 0, 0.0 points |
| modes, extracted, 0.9 V peak | flag edges, automatic less the better forced mode | 0, -1.9 points | 0, -1.5 points |
| modes, schematic, 0.9 V peak | flag edges, automatic less the better forced mode | 4, -3.9 points | 0, -3.8 points |
| modes, schematic, 0.85 V peak | flag edges, automatic less the better forced mode | 0, 0.0 points | 0, 0.0 points |

On the extracted core the rising transition is no longer reached at 0.85 V peak (det in cross
swings 37 mV where it swung 116 mV), so the automatic mode stays cross-coupled there. The cycle
moved rather than went: automatic runs of 70 us from zero change mode every 15.5 us at 0.875 V
peak (extracted) and every 14.5 us at 0.9 V peak (schematic). An 80 us forced-boot run at 0.9 V
peak on the schematic shows the flag falling 20 us after the mode change at a settled vout of
0.504 V (0.491 V at the ripple's low point), where the testbench reads 0.482 V. The falling
transition at ss_cold sits 3 mV inside its window, under three sigma of mismatch (7.5 mV). Not
kept.
