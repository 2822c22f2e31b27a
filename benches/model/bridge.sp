Nourish-Bridge model: conduction of the bridge
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vlevel level 0 0
vdrop drop 0 0

* M1 from rf_p to vx, its gate rf_n at ground
ep_source p_rf_p 0 level 0 1
bp_drain p_drive 0 v = v(level) - v(drop)
vp_sense p_vx p_drive 0
xp p_rf_p 0 p_vx p_well_p p_well_n 0 bridge
xp_well_p p_rf_p p_vx p_well_p 0 dbb
xp_well_n 0 p_vx p_well_n 0 dbb

* M4 from rf_n to ground, its gate rf_p at level
en_gate n_rf_p 0 level 0 1
vn_sense n_drive n_rf_n 0
en_drain n_drive 0 drop 0 1
xn n_rf_p n_rf_n 0 n_well_p n_well_n 0 bridge
xn_well_p n_rf_p 0 n_well_p 0 dbb
xn_well_n n_rf_n 0 n_well_n 0 dbb

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdrop -0.2 0.3 0.02 vlevel 0.1 1.9 0.05
let i_pmos = vp_sense#branch
let i_nmos = vn_sense#branch
let level = v(level)
let drop = v(drop)
wrdata bridge.dat level drop i_pmos i_nmos
.endc
.end
