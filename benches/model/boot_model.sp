Nourish-Bridge model: the model forced bootstrapped into the load, three peaks, as boot.sp
.include $ROOT/benches/harness.spice
.include $RUN/boot_model/parameters.spice
.temp $SIGNOFF_TEMP

.subckt boot_peak peak=1
vamplitude amplitude 0 {peak}
xcoil amplitude rf_p rf_n coil
vforce force_boot 0 1.8
ndut rf_p rf_n vout 0 force_boot flag 0 rectifier_model
rload vout 0 1k
cload vout 0 400p
.ends

xpeak_1 boot_peak peak=1.0
xpeak_2 boot_peak peak=1.4
xpeak_3 boot_peak peak=1.8

.control
pre_osdi $RUN/nourish_bridge.osdi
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
