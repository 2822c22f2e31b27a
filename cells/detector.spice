* Output voltage detector
* Junction areas of every MOSFET: ad = as = 0.29*W um2, pd = ps = 2*W + 0.58*nf um.

.subckt detector vout det cross vss

* Divider, 60 units of R1 over one of R2
* M7 trips at about 3 uA, in moderate inversion, where its spread over the corners matches the
* crossing of the forced-mode curves, so the divider only trims V_T by 1.7 %. One unit size keeps R2 in
* the middle of the R1 row in the layout.
xr1_1 vout divider_1 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_2 divider_1 divider_2 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_3 divider_2 divider_3 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_4 divider_3 divider_4 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_5 divider_4 divider_5 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_6 divider_5 divider_6 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_7 divider_6 divider_7 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_8 divider_7 divider_8 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_9 divider_8 divider_9 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_10 divider_9 divider_10 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_11 divider_10 divider_11 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_12 divider_11 divider_12 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_13 divider_12 divider_13 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_14 divider_13 divider_14 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_15 divider_14 divider_15 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_16 divider_15 divider_16 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_17 divider_16 divider_17 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_18 divider_17 divider_18 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_19 divider_18 divider_19 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_20 divider_19 divider_20 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_21 divider_20 divider_21 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_22 divider_21 divider_22 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_23 divider_22 divider_23 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_24 divider_23 divider_24 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_25 divider_24 divider_25 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_26 divider_25 divider_26 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_27 divider_26 divider_27 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_28 divider_27 divider_28 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_29 divider_28 divider_29 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_30 divider_29 divider_30 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_31 divider_30 divider_31 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_32 divider_31 divider_32 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_33 divider_32 divider_33 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_34 divider_33 divider_34 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_35 divider_34 divider_35 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_36 divider_35 divider_36 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_37 divider_36 divider_37 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_38 divider_37 divider_38 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_39 divider_38 divider_39 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_40 divider_39 divider_40 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_41 divider_40 divider_41 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_42 divider_41 divider_42 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_43 divider_42 divider_43 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_44 divider_43 divider_44 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_45 divider_44 divider_45 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_46 divider_45 divider_46 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_47 divider_46 divider_47 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_48 divider_47 divider_48 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_49 divider_48 divider_49 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_50 divider_49 divider_50 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_51 divider_50 divider_51 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_52 divider_51 divider_52 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_53 divider_52 divider_53 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_54 divider_53 divider_54 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_55 divider_54 divider_55 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_56 divider_55 divider_56 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_57 divider_56 divider_57 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_58 divider_57 divider_58 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_59 divider_58 divider_59 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1_60 divider_59 tap vss sky130_fd_pr__res_high_po_0p35 l=10
xr2 tap vss vss sky130_fd_pr__res_high_po_0p35 l=10

* Gate filter of M7
* Cf holds the gate to vout at the carrier, so the ripple of vout reaches M7 about 45 times
* smaller. After a fall of vout Cf also drags the gate below ground, which holds det high until Rf
* lets go, so the time constant is kept short.
xrf tap gate vss sky130_fd_pr__res_high_po_0p35 l=185 $ 170 kohm, 0.3 us with Cf
xcf vout gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* Sense and load
xm7 det gate vout vout sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2 for matching, W/L sets the current density
xr3a det load vss sky130_fd_pr__res_high_po_0p35 l=120 $ 115 kohm sets the rising V_T
xr3b load vss vss sky130_fd_pr__res_high_po_0p35 l=85 $ 80 kohm more in the bootstrapped mode sets the falling V_T

* Hysteresis switch, closed while cross is high
xm8 load cross vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm against R3b
.ends detector
