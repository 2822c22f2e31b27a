Nourish-Bridge core: forced cross-coupled mode from zero, 4 us
.include netlists/core.spice
.include benches/harness.spice

vamplitude amplitude 0 {vdd}
xcoil amplitude rf_p rf_n coil
xdut rf_p rf_n vout det boot cross 0 core
xload vout load

* mode_control in forced cross-coupled mode, through 1 kohm each
* The real cross follows vout, and 0.85 V stands for it because the row runs at 0.85 V peak.
vcross cross_drive 0 pwl(0 0 1n 0 2n 0.85)
rcross cross_drive cross 1k
vboot boot_drive 0 0
rboot boot_drive boot 1k
* the Schmitt input of mode_control
cdet det 0 10f

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(vout) v(amplitude) v.xcoil.vsense_p#branch v.xcoil.vsense_n#branch v.xload.vsense#branch
tran 0.2n 4u 0 0.2n
let i_p = v.xcoil.vsense_p#branch
let i_n = v.xcoil.vsense_n#branch
let i_out = v.xload.vsense#branch
wrdata core.dat rf_p rf_n i_p i_n vout i_out amplitude
.endc
.end
