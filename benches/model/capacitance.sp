Nourish-Bridge model: capacitance of a coil pin and of vx at 13.56 MHz, the power path off
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* every terminal at 1 V, M5 bootstrapped; one copy driven at vx, one at rf_p
.subckt power_path rf_p rf_n vx vout
xbridge rf_p rf_n vx well_p well_n 0 bridge
xwell_p rf_p vx well_p 0 dbb
xwell_n rf_n vx well_n 0 dbb
xwell_switch vx vout well_switch 0 dbb
xswitch vx vout vout 0 well_switch gate 0 output_switch
.ends

vout vout 0 1.0
vvx vx 0 1.0 ac 1
vpin_p pin_p 0 1.0
vpin_n pin_n 0 1.0
xvx pin_p pin_n vx vout power_path

vdrive drive 0 1.0 ac 1
vquiet quiet 0 1.0
xpin drive pin_n quiet vout power_path

.control
set num_threads=1
ac lin 1 13.56meg 13.56meg
let c_vx = -imag(vvx#branch) / (2 * pi * 13.56meg)
let c_in = -imag(vdrive#branch) / (2 * pi * 13.56meg)
set wr_singlescale
set wr_vecnames
wrdata capacitance.dat c_vx c_in
.endc
.end
