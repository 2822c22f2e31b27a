Nourish-Bridge hold: automatic mode after a fall from 1.8 V peak, then forced cross and forced boot
.include netlists/rectifier.spice
.include benches/harness.spice

* 1.8 V 0-2 us, then {vdd}: automatic 2-13 us, cross 13-16 us, boot 16-21 us
vamplitude amplitude 0 pwl(0 1.8 2u 1.8 2.001u {vdd})
xcoil amplitude rf_p rf_n coil
xdut rf_p rf_n vout force_cross force_boot flag 0 rectifier
xload vout load
xpin_cross force_cross pin_driver rise=13u fall=16u
xpin_boot force_boot pin_driver rise=16u fall=22u
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(vout) v(amplitude) v(flag) v(force_cross) v(force_boot) v(xdut.xcore.gate)
save v.xcoil.vsense_p#branch v.xcoil.vsense_n#branch v.xload.vsense#branch
tran 0.2n 21u 0 0.2n
let i_p = v.xcoil.vsense_p#branch
let i_n = v.xcoil.vsense_n#branch
let i_out = v.xload.vsense#branch
let gate = v(xdut.xcore.gate)
wrdata hold.dat rf_p rf_n i_p i_n vout i_out amplitude gate flag force_cross force_boot
.endc
.end
