Nourish-Bridge model: transitions and supply current of the blocks on vout
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice

* cross-coupled hold, ramp up through the rising transition, bootstrapped hold, ramp down
vsupply supply 0 pwl(0 0.5 4u 0.5 36u 1.3 40u 1.3 80u 0.3)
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
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(flag) vsense#branch
tran 5n 80u
let i_supply = vsense#branch
wrdata transition.dat vout flag i_supply
.endc
.end
