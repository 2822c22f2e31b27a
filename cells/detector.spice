* Output voltage detector
* Junction areas of every MOSFET: ad = as = 0.29*W um2, pd = ps = 2*W + 0.58*nf um.

.subckt detector vout det cross vss

* Divider, 4 units of R1 over 57 of R2, 12 kohm a unit
* The tap drives M9, whose gate-source voltage sets most of the transition. While cross is high, M8
* shorts the lower 42 units of R2, so the tap sits at 15/19 of vout, and 57/61 once the bootstrapped
* mode is chosen. That step is the hysteresis. Equal units keep the ratios through the corners.
xr1_1 vout divider_1 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_2 divider_1 divider_2 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_3 divider_2 divider_3 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_4 divider_3 tap vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_1 tap lower_1 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_2 lower_1 lower_2 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_3 lower_2 lower_3 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_4 lower_3 lower_4 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_5 lower_4 lower_5 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_6 lower_5 lower_6 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_7 lower_6 lower_7 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_8 lower_7 lower_8 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_9 lower_8 lower_9 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_10 lower_9 lower_10 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_11 lower_10 lower_11 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_12 lower_11 lower_12 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_13 lower_12 lower_13 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_14 lower_13 lower_14 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_15 lower_14 lower_15 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_16 lower_15 lower_16 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_17 lower_16 lower_17 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_18 lower_17 lower_18 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_19 lower_18 lower_19 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_20 lower_19 lower_20 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_21 lower_20 lower_21 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_22 lower_21 lower_22 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_23 lower_22 lower_23 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_24 lower_23 lower_24 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_25 lower_24 lower_25 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_26 lower_25 lower_26 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_27 lower_26 lower_27 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_28 lower_27 lower_28 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_29 lower_28 lower_29 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_30 lower_29 lower_30 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_31 lower_30 lower_31 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_32 lower_31 lower_32 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_33 lower_32 lower_33 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_34 lower_33 lower_34 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_35 lower_34 lower_35 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_36 lower_35 lower_36 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_37 lower_36 lower_37 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_38 lower_37 lower_38 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_39 lower_38 lower_39 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_40 lower_39 lower_40 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_41 lower_40 lower_41 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_42 lower_41 lower_42 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_43 lower_42 lower_43 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_44 lower_43 lower_44 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_45 lower_44 lower_45 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_46 lower_45 lower_46 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_47 lower_46 lower_47 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_48 lower_47 lower_48 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_49 lower_48 lower_49 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_50 lower_49 lower_50 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_51 lower_50 lower_51 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_52 lower_51 lower_52 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_53 lower_52 lower_53 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_54 lower_53 lower_54 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_55 lower_54 lower_55 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_56 lower_55 lower_56 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2_57 lower_56 vss vss sky130_fd_pr__res_high_po_0p35 l=10
xm8 lower_15 cross vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 kohm against the 520 kohm it shorts

* Gate filter of M9
* Cf returns to ground, because M9's gate-source voltage is referred to ground. The ripple of vout
* reaches the gate about 60 times smaller.
xrf tap gate vss sky130_fd_pr__res_high_po_0p35 l=185 $ 210 kohm, 0.37 us with Cf
xcf gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* Threshold stage
* nfet_01v8_lvt moves little at the skews, where pfet_01v8_lvt moves 0.15 V. At W/L = 1 and about
* 1 uA it sits in moderate inversion, which keeps its temperature slope moderate.
xm9 drive gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for matching
xr4 vout drive vss sky130_fd_pr__res_high_po_0p35 l=410 $ 460 kohm, sets the current of M9

* Sense and load
* M7 still adds about a fifth of the lvt PMOS shift, through the slope of drive against vout, which
* puts the transition lower at ff_hot and higher at sf than M9 alone would.
xm7 det drive vout vout sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L = 1 um, short enough to switch from the slope of drive
xr3a det load vss sky130_fd_pr__res_high_po_0p35 l=200 $ 220 kohm
xr3b load vss vss sky130_fd_pr__res_high_po_0p35 l=120 $ 135 kohm more in the bootstrapped mode, the PMOS share of the hysteresis
xm8b load cross vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm against R3b
.ends detector
