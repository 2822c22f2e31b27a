Nourish-Bridge auto: automatic mode from zero and after 1.8 V peak
.include netlists/rectifier.spice
.include benches/harness.spice

* {vdd} 0-10 us, 1.8 V 10-14 us, {vdd} 14-26 us, both test pins low
vamplitude amplitude 0 pwl(0 {vdd} 10u {vdd} 10.001u 1.8 14u 1.8 14.001u {vdd})
xcoil amplitude rf_p rf_n coil
xdut rf_p rf_n vout force_cross force_boot flag 0 rectifier
xload vout load
xpin_cross force_cross pin_driver
xpin_boot force_boot pin_driver
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(vout) v(amplitude) v(flag) v(force_cross) v(force_boot) v(xdut.xcore.gate)
save v.xcoil.vsense_p#branch v.xcoil.vsense_n#branch v.xload.vsense#branch
tran 0.2n 26u 0 0.2n
let i_p = v.xcoil.vsense_p#branch
let i_n = v.xcoil.vsense_n#branch
let i_out = v.xload.vsense#branch
let gate = v(xdut.xcore.gate)
wrdata auto.dat rf_p rf_n i_p i_n vout i_out amplitude gate flag force_cross force_boot
.endc
.end
