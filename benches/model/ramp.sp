Nourish-Bridge model: amplitude ramp 1.8 to 0.7 to 1.8 V peak, automatic mode
.include $ROOT/benches/harness.spice
.include $PARAMETERS
.temp $TEMPERATURE
.param hold=$HOLD ramp=$RAMP

* hold, down, hold, up, hold
vamplitude amplitude 0 pwl(0 1.8 {hold} 1.8 {hold + ramp} 0.7 {2 * hold + ramp} 0.7
+ {2 * hold + 2 * ramp} 1.8 {3 * hold + 2 * ramp} 1.8)
xcoil amplitude rf_p rf_n coil
ndut rf_p rf_n vout force_cross force_boot flag 0 rectifier_model
xload vout load
xpin_cross force_cross pin_driver
xpin_boot force_boot pin_driver
cflag flag 0 20f

.control
set num_threads=1
pre_osdi $OSDI
set wr_singlescale
set wr_vecnames
save v(vout) v(amplitude) v(flag)
tran 0.2n $STOP 0 0.2n
wrdata ramp.dat amplitude vout flag
.endc
.end
