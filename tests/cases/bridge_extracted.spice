* bridge, extracted by Magic
.subckt bridge rf_p rf_n vout gate vss
X0 vx rf_n rf_p well_p sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 rf_p rf_n vx well_p sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X2 rf_n rf_p vx well_n sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X3 vx rf_p rf_n well_n sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X4 rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.25
X5 vss rf_p rf_n vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.25
X6 vx gate vout well_s sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X7 vout gate vx well_s sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X8 vx rf_p well_p well_p sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.35
X9 vout vss sky130_fd_pr__cap_mim_m3_1 l=28.87 w=28.87
X10 rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.25
Cw0 rf_p vss 12e-15
Cw1 vx vss 20e-15
.ends bridge
