Nourish-Bridge forced: forced cross-coupled from zero, then forced bootstrapped
.include netlists/rectifier.spice
.include benches/harness.spice

* cross 0-14 us, boot 14-24 us. The cross-coupled start-up at sf and 0 C takes about 10.4 us at
* 0.7 V peak, so the cross segment runs 14 us to be read settled.
vamplitude amplitude 0 {vdd}
xcoil amplitude rf_p rf_n coil
xdut rf_p rf_n vout force_cross force_boot flag 0 rectifier
xload vout load
xpin_cross force_cross pin_driver rise=0 fall=14u
xpin_boot force_boot pin_driver rise=14u fall=24u
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(vout) v(amplitude) v(flag) v(force_cross) v(force_boot) v(xdut.xcore.gate)
save v.xcoil.vsense_p#branch v.xcoil.vsense_n#branch v.xload.vsense#branch
tran 0.2n 24u 0 0.2n
let i_p = v.xcoil.vsense_p#branch
let i_n = v.xcoil.vsense_n#branch
let i_out = v.xload.vsense#branch
let gate = v(xdut.xcore.gate)
wrdata forced.dat rf_p rf_n i_p i_n vout i_out amplitude gate flag force_cross force_boot
.endc
.end
