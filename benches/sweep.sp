Nourish-Bridge sweep: amplitude ramp 0.7 to 1.8 to 0.7 V peak
.include netlists/rectifier.spice
.include benches/harness.spice

* settle 0-6 us, up 6-32 us, hold 32-36 us, down 36-62 us, hold 62-70 us
vamplitude amplitude 0 pwl(0 0.7 6u 0.7 32u 1.8 36u 1.8 62u 0.7 70u 0.7)
xcoil amplitude rf_p rf_n coil
xdut rf_p rf_n vout force_cross force_boot flag 0 rectifier
xload vout load
xpin_cross force_cross pin_driver
xpin_boot force_boot pin_driver
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(amplitude) v(flag)
tran 0.5n 70u 0 0.5n
wrdata sweep.dat amplitude vout flag
.endc
.end
