* Mode control, static CMOS supplied from vout
* Junction areas of every MOSFET: ad = as = 0.29*W um2, pd = ps = 2*W + 0.58*nf um.

.subckt mode_control det force_cross force_boot boot cross flag vout vss

* Test pin pull-downs
xrfc force_cross vss vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kohm, open pin reads 0
xrfb force_boot vss vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kohm, open pin reads 0

* Schmitt input
xsp1 schmitt_p det vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, so lvt leakage stays low
xsp2 schmitt_out det schmitt_p vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, so lvt leakage stays low
xsp3 schmitt_p schmitt_out vss vout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the falling threshold
xsn1 schmitt_n det vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size
xsn2 schmitt_out det schmitt_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size
xsn3 schmitt_n schmitt_out vout vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the rising threshold

* Decision and flag
xdp decision schmitt_out vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt, an lvt leaks as much as the nfet drives at ff_hot and 0.4 V
xdn decision schmitt_out vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ return path to cross, 4 um for speed at 0.4 V
xfp flag schmitt_out vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF pad load
xfn flag schmitt_out vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF pad load, 4 um for speed at 0.4 V

* Mode select
xip force_cross_n force_cross vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate
xin force_cross_n force_cross vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate
xap1 select_stack force_boot vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 4 um for speed at 0.4 V
xap2 want_n decision select_stack vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 4 um for speed at 0.4 V
xap3 want_n force_cross_n select_stack vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 4 um for speed at 0.4 V
xan1 want_n force_boot vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate
xan2 want_n decision select_n_stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xan3 select_n_stack force_cross_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xwp want want_n vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, drives one gate
xwn want want_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ return path to cross, 4 um for speed at 0.4 V

* Boot gate, boot = want or not delayed cross
xop1 boot_stack want vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xop2 boot_gate_n cross_late_n boot_stack vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xon1 boot_gate_n want vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate
xon2 boot_gate_n cross_late_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate

* Boot driver
xb2p boot_stage boot_gate_n vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of about 4
xb2n boot_stage boot_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of about 4
xb3p boot_stage_n boot_stage vout vout sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ taper of about 4
xb3n boot_stage_n boot_stage vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper of about 4
xb4p boot boot_stage_n vout vout sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 5 pF of C1 in about 3 ns at 1.3 V
xb4n boot boot_stage_n vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 8 um fingers, wide for drive at 0.5 V

* Cross gate, cross = not want or not delayed boot
xqp1 cross_stack want_n vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xqp2 cross_gate_n boot_late_n cross_stack vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xqn1 cross_gate_n want_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ return path to cross, 4 um for speed at 0.4 V
xqn2 cross_gate_n boot_late_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate

* Cross driver
xc2p cross cross_gate_n vout vout sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ about 100 fF of gates, wide for the return to cross at 0.4 V
xc2n cross cross_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the timed edge, so stronger than the pull-up

* Break delays
* Each RC is charged from the driven output itself, so the delay starts at the real edge
* even when the 5 pF load slows boot down at low vout. Only the rising edge of each RC is timed.
xrb boot boot_rc vss sky130_fd_pr__res_high_po_0p35 l=160 $ 160 kohm, 28 ns with 0.25 pF
xcb boot_rc vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
xtbp boot_late_n boot_rc vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak standard-Vt pull-up keeps the trip near 0.4 vout
xtbn boot_late_n boot_rc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ timed edge, fast down to 0.5 V
xrc cross cross_rc vss sky130_fd_pr__res_high_po_0p35 l=160 $ 160 kohm, 28 ns with 0.25 pF
xcc cross_rc vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
xtcp cross_late_n cross_rc vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak standard-Vt pull-up keeps the trip near 0.4 vout
xtcn cross_late_n cross_rc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ timed edge, fast down to 0.5 V

.ends mode_control
