Nourish-Bridge pins: forced edges at a low coil amplitude
.include netlists/rectifier.spice
.include benches/harness.spice

* automatic from zero 0-6 us, forced boot 6-16 us, automatic again 16-26 us. At the bench's
* {vdd} (0.7 V peak) the automatic mode is cross-coupled, so force_boot makes both edges.
vamplitude amplitude 0 {vdd}
xcoil amplitude rf_p rf_n coil
xdut rf_p rf_n vout force_cross force_boot flag 0 rectifier
xload vout load
xpin_cross force_cross pin_driver
xpin_boot force_boot pin_driver rise=6u fall=16u
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(flag) v(force_cross) v(force_boot) v(xdut.xcore.gate) v(xdut.boot) v(xdut.cross)
tran 0.5n 26u 0 0.5n
let gate = v(xdut.xcore.gate)
let boot = v(xdut.boot)
let cross = v(xdut.cross)
wrdata pins.dat vout gate flag force_cross force_boot boot cross
.endc
.end
