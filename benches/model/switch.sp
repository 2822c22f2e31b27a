Nourish-Bridge model: output switch in both modes, DC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vlevel level 0 0
vdrop drop 0 0

* cross-coupled: gate of M5 pulled to ground, cross high at vout
ec_out c_vout 0 level 0 1
bc_in c_drive 0 v = v(level) + v(drop)
vc_sense c_drive c_vx 0
xcross c_vx c_vout 0 c_vout c_well c_gate 0 output_switch
xc_well c_vx c_vout c_well 0 dbb

* Bootstrapped: boot at vout, cross low. The well is held at the higher terminal, because in DC
* the well sink would bias the source junction forward, which the well's capacitance prevents
* at 13.56 MHz while M5 blocks.
eb_out b_vout 0 level 0 1
bb_in b_drive 0 v = v(level) + v(drop)
vb_sense b_drive b_vx 0
bb_well b_well 0 v = max(v(level), v(level) + v(drop))
xboot b_vx b_vout b_vout 0 b_well b_gate 0 output_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdrop -0.5 0.4 0.025 vlevel 0.3 1.9 0.05
let i_cross = vc_sense#branch
let i_boot = vb_sense#branch
let level = v(level)
let drop = v(drop)
wrdata switch.dat level drop i_cross i_boot
.endc
.end
