Nourish-Bridge model: output switch bootstrapped behind the bridge into the load, three peaks
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice

* The bridge and its body-bias cells drive vx as in the core, and boot is tied to vout. cross holds the gate of M5 at ground for the first 3 us and then falls,
* as at a mode change, so C1 starts charged to vout and the gate settles within a few periods.
.subckt boot_peak peak=1
vamplitude amplitude 0 {peak}
xcoil amplitude rf_p rf_n coil
xbridge rf_p rf_n vx well_p well_n 0 bridge
xwell_p rf_p vx well_p 0 dbb
xwell_n rf_n vx well_n 0 dbb
vcross cross 0 pwl(0 1.8 3u 1.8 3.02u 0)
xswitch vx vout vout cross well gate 0 output_switch
xwell vx vout well 0 dbb
rload vout 0 1k
cload vout 0 400p
.ends

xpeak_1 boot_peak peak=1.0
xpeak_2 boot_peak peak=1.4
xpeak_3 boot_peak peak=1.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpeak_1.vout) v(xpeak_2.vout) v(xpeak_3.vout)
tran 0.5n 10u 0 0.5n
let vout_1 = v(xpeak_1.vout)
let vout_2 = v(xpeak_2.vout)
let vout_3 = v(xpeak_3.vout)
wrdata boot.dat vout_1 vout_2 vout_3
.endc
.end
