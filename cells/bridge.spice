* Cross-coupled bridge of the power path
* Junctions: ad = as = 0.29*W um2 and pd = ps = 2*W + 0.58*nf um, for W in nf fingers

.subckt bridge rf_p rf_n vx well_p well_n vss

* M1 and M2, 3200 um each in eight blocks
* L = 0.5 um cuts their off-state leak twelve times at ff_hot, and the width holds ss_cold at 0.7 V peak.
xm1_1 rf_p rf_n vx well_p sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm1_2 rf_p rf_n vx well_p sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm1_3 rf_p rf_n vx well_p sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm1_4 rf_p rf_n vx well_p sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm1_5 rf_p rf_n vx well_p sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm1_6 rf_p rf_n vx well_p sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm1_7 rf_p rf_n vx well_p sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm1_8 rf_p rf_n vx well_p sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2

xm2_1 rf_n rf_p vx well_n sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm2_2 rf_n rf_p vx well_n sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm2_3 rf_n rf_p vx well_n sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm2_4 rf_n rf_p vx well_n sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm2_5 rf_n rf_p vx well_n sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm2_6 rf_n rf_p vx well_n sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm2_7 rf_n rf_p vx well_n sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm2_8 rf_n rf_p vx well_n sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* M3 and M4, 3200 um each in eight blocks
* L = 0.25 um conducts better than 0.15 um near threshold at ss_cold, and the width sets PCE at 0.7 V peak.
xm3_1 rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm3_2 rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm3_3 rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm3_4 rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm3_5 rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm3_6 rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm3_7 rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm3_8 rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2

xm4_1 rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm4_2 rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm4_3 rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm4_4 rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm4_5 rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm4_6 rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm4_7 rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xm4_8 rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2

.ends bridge
