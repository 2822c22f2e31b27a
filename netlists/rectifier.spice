* Nourish-Bridge rectifier: core and mode control

.include core.spice

.subckt rectifier rf_p rf_n vout force_cross force_boot flag vss
xcore rf_p rf_n vout det boot cross vss core
xcontrol det force_cross force_boot boot cross flag vout vss mode_control

* estimated wiring between the core and mode control
cwire_boot boot vss 20f
cwire_cross cross vss 20f
cwire_det det vss 5f
.ends
