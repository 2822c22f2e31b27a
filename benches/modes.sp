Nourish-Bridge modes: automatic, forced cross, forced boot, automatic after 1.8 V
.include netlists/rectifier.spice
.include benches/harness.spice

* automatic 0-12 us, cross 12-22 us, boot 22-32 us, 1.8 V 32-36 us, automatic 36-48 us
vamplitude amplitude 0 pwl(0 {vdd} 32u {vdd} 32.001u 1.8 36u 1.8 36.001u {vdd})
xcoil amplitude rf_p rf_n coil
xdut rf_p rf_n vout force_cross force_boot flag 0 rectifier
xload vout load
xpin_cross force_cross pin_driver rise=12u fall=22u
xpin_boot force_boot pin_driver rise=22u fall=32u
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(vout) v(amplitude) v(flag) v(force_cross) v(force_boot) v(xdut.xcore.gate)
save v.xcoil.vsense_p#branch v.xcoil.vsense_n#branch v.xload.vsense#branch
tran 0.5n 48u 0 0.5n
let i_p = v.xcoil.vsense_p#branch
let i_n = v.xcoil.vsense_n#branch
let i_out = v.xload.vsense#branch
let gate = v(xdut.xcore.gate)
wrdata modes.dat rf_p rf_n i_p i_n vout i_out amplitude gate flag force_cross force_boot
.endc
.end
