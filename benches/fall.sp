Nourish-Bridge fall: 1.8 V peak, then a step down to 0.7 V peak
.include netlists/rectifier.spice
.include benches/harness.spice

* 1.8 V peak 0-4 us, 0.7 V peak 4-12 us
vamplitude amplitude 0 pwl(0 1.8 4u 1.8 4.001u 0.7 12u 0.7)
xcoil amplitude rf_p rf_n coil
xdut rf_p rf_n vout force_cross force_boot flag 0 rectifier
xload vout load
xpin_cross force_cross pin_driver
xpin_boot force_boot pin_driver
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(amplitude) v(flag) v(xdut.cross) v(xdut.xcore.well_switch) v(xdut.xcore.gate)
tran 0.5n 12u 0 0.5n
let cross = v(xdut.cross)
let well = v(xdut.xcore.well_switch)
let gate = v(xdut.xcore.gate)
wrdata fall.dat amplitude vout flag cross well gate
.endc
.end
