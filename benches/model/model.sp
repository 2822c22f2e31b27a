Nourish-Bridge model: the fitted model in the rectify harness, automatic mode from zero, 10 us
.include $ROOT/benches/harness.spice
.include $RUN/parameters.spice
.temp $SIGNOFF_TEMP
.param vdd=$SIGNOFF_VDD

vamplitude amplitude 0 {vdd}
xcoil amplitude rf_p rf_n coil
ndut rf_p rf_n vout force_cross force_boot flag 0 rectifier_model
xload vout load
xpin_cross force_cross pin_driver
xpin_boot force_boot pin_driver
cflag flag 0 20f

.control
set num_threads=1
pre_osdi $RUN/nourish_bridge.osdi
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(vout) v(amplitude) v(flag) v.xcoil.vsense_p#branch v.xcoil.vsense_n#branch v.xload.vsense#branch
tran 0.5n 10u 0 0.5n
let i_p = v.xcoil.vsense_p#branch
let i_n = v.xcoil.vsense_n#branch
let i_out = v.xload.vsense#branch
wrdata rectify.dat rf_p rf_n i_p i_n vout i_out amplitude flag
.endc
.end
