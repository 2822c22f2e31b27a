Nourish-Bridge detector: slow output ramp through the transition and back
.include benches/harness.spice

vsupply vout 0 pwl(0 0.3 2u 0.3 42u 1.2 82u 0.3)

xdetector vout det cross 0 detector
xcontrol det force_cross force_boot boot cross flag vout 0 mode_control
xswitch vout vout boot cross well_switch gate 0 output_switch
xwell_switch vout vout well_switch 0 dbb
xpin_cross force_cross pin_driver
xpin_boot force_boot pin_driver
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(flag)
tran 5n 82u
wrdata detector.dat vout flag
.endc
.end
