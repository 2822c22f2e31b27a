Nourish-Bridge production: automatic, forced cross, forced boot, automatic again, 48 us
.include netlists/rectifier.spice
.include benches/harness.spice

* automatic from zero 0-7.5 us, force_cross 7.5-11 us, force_boot 11-19 us, automatic 19-48 us
* Each step ends in a window of 20 coil periods (1.5 us). The last step is long because at
* ss_cold and 0.7 V peak vout sits near 0.3 V in forced boot, where the mode control, supplied
* from vout, pulls boot and the gate of M5 down slowly: vout is back at the cross-coupled level
* 18 to 24 us after force_boot falls (nominal part and 10 samples).
vamplitude amplitude 0 {vdd}
xcoil amplitude rf_p rf_n coil
xdut rf_p rf_n vout force_cross force_boot flag 0 rectifier
xload vout load
xpin_cross force_cross pin_driver rise=7.5u fall=11u
xpin_boot force_boot pin_driver rise=11u fall=19u
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(amplitude) v(flag) v(force_cross) v(force_boot)
tran 0.2n 48u 0 0.2n
wrdata production.dat amplitude vout flag force_cross force_boot
.endc
.end
