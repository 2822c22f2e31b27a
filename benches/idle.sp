Nourish-Bridge idle: detector, mode control and body-bias cells from a 1.3 V output
.include benches/harness.spice

vsupply supply 0 1.3
vsense supply vout 0

xdetector vout det cross 0 detector
xcontrol det force_cross force_boot boot cross flag vout 0 mode_control
xswitch vout vout boot cross well_switch gate 0 output_switch
xwell_p vout 0 well_p 0 dbb
xwell_n vout 0 well_n 0 dbb
xwell_switch vout 0 well_switch 0 dbb
xpin_cross force_cross pin_driver
xpin_boot force_boot pin_driver
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vout) vsense#branch
tran 1n 5u
let i_supply = vsense#branch
wrdata idle.dat i_supply
.endc
.end
