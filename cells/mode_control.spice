* Mode control, static CMOS supplied from vout
* Junction areas of every MOSFET: ad = as = 0.29*W um2, pd = ps = 2*W + 0.58*nf um.

.subckt mode_control det force_cross force_boot boot cross flag vout vss

* Test pin pull-downs
xrfc force_cross vss vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kohm, open pin reads 0
xrfb force_boot vss vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kohm, open pin reads 0

* Every gate holds its level down to 0.40 V of vout at each corner and skew. At fs an off
* pfet_01v8_lvt leaks about ten times what an on nfet_01v8_lvt drives at that supply, so the
* pull-ups are standard Vt, except on the timed edges, where a narrow lvt sits over an NMOS
* about twenty times wider.

* Schmitt input
xsp1 schmitt_p det vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, xsp3 takes the lvt leak at fs
xsp2 schmitt_out det schmitt_p vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, xsp3 takes the lvt leak at fs
xsp3 schmitt_p schmitt_out vss vout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the falling threshold
xsn1 schmitt_n det vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size
xsn2 schmitt_out det schmitt_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size
xsn3 schmitt_n schmitt_out vout vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the rising threshold

* Flag
xfp flag schmitt_out vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF pad load
xfn flag schmitt_out vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF pad load, 4 um for speed at 0.4 V

* force_boot inverted
xjp force_boot_n force_boot vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt at L = 0.5, the return edge at 0.4 V and 0 C
xjn force_boot_n force_boot vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ holds against the xjp leak at fs, 85 C with the pin at vout

* Cross gate, low while cross is wanted: cross = not want or not delayed boot
* want = force_boot or (det and not force_cross), read from the Schmitt output here and in the boot gate
xqp1 cross_stack boot_late_n vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at L = 0.5, the break edge at a low vout
xqp2 cross_gate_n force_boot_n cross_stack vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at L = 0.5, the forced break edge at a low vout
xqp3 cross_p_stack force_cross cross_stack vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt for the leak at fs, 4 um for the break edge
xqp4 cross_gate_n schmitt_out cross_p_stack vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt for the leak at fs, 4 um for the break edge
xqn1 cross_gate_n boot_late_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ untimed
xqn2 cross_gate_n schmitt_out cross_n_stack vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ return to cross after a fall, at 0.35 V and 0 C
xqn3 cross_gate_n force_cross cross_n_stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static pin
xqn4 cross_n_stack force_boot_n vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96 $ foot of xqn2, three times wider so it costs little

* Cross driver
xc2p cross cross_gate_n vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for the return at ss and 0 C, narrow for its leak at fs
xc2n cross cross_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ holds cross low against the lvt leak at fs and 0.4 V

* Boot gate, high while boot is wanted: boot = want or not delayed cross
xop1 boot_stage cross_rc vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt for the leak at fs, edges at 0.57 V and above
xop2 boot_stage force_boot_n vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt at L = 0.5, the forced edge at a low vout
xop3 boot_p_stack force_cross vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt for the leak at fs, edges at 0.57 V and above
xop4 boot_stage schmitt_out boot_p_stack vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt for the leak at fs, edges at 0.57 V and above
xon1 boot_stage cross_rc boot_n_stack vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ takes boot down soon after cross is back
xon2 boot_n_stack schmitt_out boot_n_foot vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ light load on the Schmitt output
xon3 boot_n_stack force_cross boot_n_foot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds boot_stage low against the xop2 leak at fs, 85 C
xon4 boot_n_foot force_boot_n vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.35 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28 $ foot, twice xon1 so it costs little

* Boot driver
xb1p boot_1 boot_stage vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for the edge that takes boot down
xb1n boot_1 boot_stage vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 20 times xb1p, holds the low level at fs
xb2p boot_2 boot_1 vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at L = 0.5, the forced edge at a low vout
xb2n boot_2 boot_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ drives the gate of xb3n
xb3p boot_stage_n boot_2 vout vout sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, turns xb4n on within about a us at 0.4 V and 0 C
xb3n boot_stage_n boot_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6 $ 20 times xb3p, holds the low level at fs
xb4p boot boot_stage_n vout vout sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ lvt, boot must follow vout down after a fall
xb4n boot boot_stage_n vss vss sky130_fd_pr__nfet_01v8_lvt w=768 l=0.35 nf=96 ad=222.72 as=222.72 pd=1591.68 ps=1591.68 $ holds boot low against the 15 uA leak of xb4p at fs, 85 C, 0.4 V

* Break delays
* Each RC is charged from the driven output itself, so the delay starts at the real edge
* even when the 60 pF on boot slows it down at low vout. Only the rising edge of each RC is timed.
xrb boot boot_rc vss sky130_fd_pr__res_high_po_0p35 l=130 $ 130 kohm, cross falls 30 to 40 ns after boot
xcb boot_rc vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
xtbp boot_late_n boot_rc vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak standard-Vt pull-up keeps the trip near 0.4 vout
xtbn boot_late_n boot_rc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ timed edge, fast down to 0.5 V
xrc cross cross_rc vss sky130_fd_pr__res_high_po_0p35 l=400 $ 400 kohm, 40 ns with 0.1 pF
xcc cross_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, small to keep the load off cross

.ends mode_control
