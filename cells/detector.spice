* Output voltage detector
* Junction areas of every MOSFET: ad = as = 0.29*W um2, pd = ps = 2*W + 0.58*nf um.

.subckt detector vout det decision vss

* Divider lengths in um, which set V_T
.param length_r1=545 length_r2a=27 length_r2b=105

* Divider
xr1 vout tap vss sky130_fd_pr__res_high_po_0p69 l={length_r1} $ 257 kohm, 376 um2, divider 5 uA at 1.3 V with R2b shorted
xr2a tap hyst vss sky130_fd_pr__res_high_po_1p41 l={length_r2a} $ 6.7 kohm in 38 um2, sets the falling V_T
xr2b hyst vss vss sky130_fd_pr__res_high_po_0p69 l={length_r2b} $ 50 kohm, 72 um2, shorted in boot mode for hysteresis
xc1 vout tap sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about 12 kohm at 13.56 MHz against the 48 kohm of R2

* Sense and load
xm7 det tap vout vout sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt tracks the crossing over the corners; 16 um2 for matching
xr3 det vss vss sky130_fd_pr__res_high_po_0p35 l=460 $ 430 kohm, 3 uA at 1.3 V

* Hysteresis switch
xm8 hyst decision vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm against the 50 kohm of R2b near the falling V_T
.ends detector
