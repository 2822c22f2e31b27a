Nourish-Bridge edges: the mode control switching at vout = {vdd}
.include benches/harness.spice

* {vdd} is vout here, not the coil amplitude. vout rises to {vdd} at the start and stays there, so
* every state below is reached by an edge made at {vdd}. Each state lasts 6 us and is read over
* its last microsecond, so a node that needs more than 5 us to reach its level fails. det stays low,
* because the detector can't rise below its rising transition (0.57 V at the lowest) and its own
* edges are timed on the rectifier (fall and rectify testbenches).
vsupply vout 0 pwl(0 0 50n {vdd})

* force_cross, force_boot: 00 01 11 10 00 01 00
vdet_state det_state 0 0
vcross_state cross_state 0 pwl(0 0 12u 0 12.001u 1 24u 1 24.001u 0 42u 0)
vboot_state boot_state 0 pwl(0 0 6u 0 6.001u 1 18u 1 18.001u 0 30u 0 30.001u 1 36u 1 36.001u 0 42u 0)
rdet_state det_state 0 1meg
rcross_state cross_state 0 1meg
rboot_state boot_state 0 1meg

* inputs at the rails of vout, pins through 1 kohm
bdet det 0 v = v(det_state) * v(vout)
bcross_pin cross_drive 0 v = v(cross_state) * v(vout)
bboot_pin boot_drive 0 v = v(boot_state) * v(vout)
rcross_pin cross_drive force_cross 1k
rboot_pin boot_drive force_boot 1k

* mode control with the output switch, wiring and flag pad as loads
xcontrol det force_cross force_boot boot cross flag vout 0 mode_control
xswitch vout vout boot cross vout gate 0 output_switch
cwire_boot boot 0 20f
cwire_cross cross 0 20f
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(det_state) v(cross_state) v(boot_state)
+ v(xcontrol.schmitt_out) v(flag) v(xcontrol.force_boot_n)
+ v(xcontrol.cross_gate_n) v(cross) v(xcontrol.boot_stage) v(xcontrol.boot_1) v(xcontrol.boot_2)
+ v(xcontrol.boot_stage_n) v(boot) v(xcontrol.boot_late_n)
tran 2n 42u
let det = v(det_state)
let force_cross = v(cross_state)
let force_boot = v(boot_state)
let schmitt_out = v(xcontrol.schmitt_out)
let force_boot_n = v(xcontrol.force_boot_n)
let cross_gate_n = v(xcontrol.cross_gate_n)
let boot_stage = v(xcontrol.boot_stage)
let boot_1 = v(xcontrol.boot_1)
let boot_2 = v(xcontrol.boot_2)
let boot_stage_n = v(xcontrol.boot_stage_n)
let boot_late_n = v(xcontrol.boot_late_n)
wrdata edges.dat vout det force_cross force_boot schmitt_out flag force_boot_n cross_gate_n cross
+ boot_stage boot_1 boot_2 boot_stage_n boot boot_late_n
.endc
.end
