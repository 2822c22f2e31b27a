* Nourish-Bridge rectifier: core and mode control

.include core.spice

.subckt rectifier rf_p rf_n vout force_cross force_boot flag vss
xcore rf_p rf_n vout det decision boot cross vss core
xcontrol det force_cross force_boot decision boot cross flag vout vss mode_control
.ends
