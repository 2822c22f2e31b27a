* Output PMOS with its bootstrap diode, bias and mode switches
* Junctions: ad = as = 0.29*W um2 and pd = ps = 2*W + 0.58*nf um, for W in nf fingers

.subckt output_switch vx vout boot cross well gate vss

* M5 output switch, 2400 um in six blocks
* L = 0.5 um keeps the bootstrapped reverse leak down at ff_hot. The forward body bias of its
* well gives it enough drive at ss_cold and 0.7 V peak.
xm5_1 vx gate vout well sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm5_2 vx gate vout well sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm5_3 vx gate vout well sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm5_4 vx gate vout well sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm5_5 vx gate vout well sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm5_6 vx gate vout well sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* Bootstrap diode and its mode switch
* The series PMOS opens whenever cross is high. During the make-before-break overlap boot and cross
* are both high, and without it M6 would pull vout to ground through the pull-down.
xm6 gate gate diode_source vout sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ same L as M5 so the offset tracks; W5/W6 = 10 sets the reverse leak
xmseries diode_source cross boot vout sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries only I6 and the gate refresh

* Cross-coupled pull-down
xmpull gate cross vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ sinks the C1 current of a fast boot edge and clamps the kick when boot falls

* C1, 30 pF from gate to boot, eighteen 1.67 pF units (the kit's MIM units are at most 30 um a side)
* C1 is about twice the gate capacitance of M5, so vx swinging under the gate moves it little.
xc1_1 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_2 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_3 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_4 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_5 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_6 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_7 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_8 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_9 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_10 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_11 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_12 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_13 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_14 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_15 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_16 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_17 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xc1_18 gate boot sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87

* Boot hold, 30 pF from boot to ground, eighteen units as in C1
* Below about 0.35 V of vout the logic can't hold boot, and C1 would then leave the gate free to
* follow vx through the gate capacitance of M5. This capacitor keeps boot, and through C1 the
* gate, at an AC ground without the logic.
xcb_1 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_2 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_3 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_4 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_5 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_6 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_7 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_8 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_9 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_10 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_11 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_12 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_13 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_14 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_15 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_16 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_17 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcb_18 boot vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87

* I6 bias, ten 100 kohm segments to ground (1 uA at a 1 V gate)
xr6_1 gate bias_1 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6_2 bias_1 bias_2 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6_3 bias_2 bias_3 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6_4 bias_3 bias_4 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6_5 bias_4 bias_5 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6_6 bias_5 bias_6 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6_7 bias_6 bias_7 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6_8 bias_7 bias_8 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6_9 bias_8 bias_9 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6_10 bias_9 vss vss sky130_fd_pr__res_high_po_0p35 l=100

.ends output_switch
