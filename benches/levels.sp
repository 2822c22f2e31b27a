Nourish-Bridge levels: logic levels of the mode control held at vout = {vdd}
.include benches/harness.spice

* {vdd} is vout here, not the coil amplitude. Each 0.8 us state is set with vout at 1.2 V,
* then held for 0.6 us at {vdd} and read over its last 0.19 us. Setting it at {vdd} would take
* over 10 us at sf and 0 C, where boot and its 60 pF charge from about 2 uA.
vsupply vout 0 pwl(
+ 0 0 50n 1.2 0.15u 1.2 0.2u {vdd} 0.8u {vdd} 0.805u 1.2 0.95u 1.2 1u {vdd} 1.6u {vdd}
+ 1.605u 1.2 1.75u 1.2 1.8u {vdd} 2.4u {vdd} 2.405u 1.2 2.55u 1.2 2.6u {vdd} 3.2u {vdd}
+ 3.205u 1.2 3.35u 1.2 3.4u {vdd} 4u {vdd} 4.005u 1.2 4.15u 1.2 4.2u {vdd} 4.8u {vdd}
+ 4.805u 1.2 4.95u 1.2 5u {vdd} 5.6u {vdd} 5.605u 1.2 5.75u 1.2 5.8u {vdd} 6.4u {vdd}
+ 6.405u 1.2 6.55u 1.2 6.6u {vdd} 7.2u {vdd})

* det, force_cross, force_boot: 000 010 110 100 101 111 011 001 000
vdet_state det_state 0 pwl(
+ 0 0 1.6u 0 1.601u 1 4.8u 1 4.801u 0 7.2u 0)
vcross_state cross_state 0 pwl(
+ 0 0 0.8u 0 0.801u 1 2.4u 1 2.401u 0 4u 0 4.001u 1 5.6u 1 5.601u 0 7.2u 0)
vboot_state boot_state 0 pwl(
+ 0 0 3.2u 0 3.201u 1 6.4u 1 6.401u 0 7.2u 0)
vwindow window 0 pwl(
+ 0 0 0.6u 0 0.601u 1 0.79u 1 0.791u 0 1.4u 0 1.401u 1 1.59u 1 1.591u 0 2.2u 0 2.201u 1
+ 2.39u 1 2.391u 0 3u 0 3.001u 1 3.19u 1 3.191u 0 3.8u 0 3.801u 1 3.99u 1 3.991u 0 4.6u 0
+ 4.601u 1 4.79u 1 4.791u 0 5.4u 0 5.401u 1 5.59u 1 5.591u 0 6.2u 0 6.201u 1 6.39u 1
+ 6.391u 0 7u 0 7.001u 1 7.19u 1 7.191u 0)
rdet_state det_state 0 1meg
rcross_state cross_state 0 1meg
rboot_state boot_state 0 1meg
rwindow window 0 1meg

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
save v(vout) v(det_state) v(cross_state) v(boot_state) v(window)
+ v(xcontrol.schmitt_out) v(flag) v(xcontrol.force_boot_n)
+ v(xcontrol.cross_gate_n) v(cross) v(xcontrol.boot_stage) v(xcontrol.boot_1) v(xcontrol.boot_2) v(xcontrol.boot_stage_n) v(boot) v(xcontrol.boot_late_n)
tran 1n 7.2u

* expected levels, 1 for vout and 0 for ground
let det = v(det_state) gt 0.5
let force_cross = v(cross_state) gt 0.5
let force_boot = v(boot_state) gt 0.5
let want = force_boot or (det and not force_cross)
let no_det = not det
let no_boot = not force_boot
let no_want = not want
let rail = max(v(vout), 1m)
let window = v(window) gt 0.5

* Distance from the expected rail toward the other one, as a share of vout. A node beyond its
* rail counts as 0, because boot, with 60 pF, lags the steps of the supply.
let schmitt_out_level = vecmax(window * max((no_det - v(xcontrol.schmitt_out) / rail) * (2 * no_det - 1), 0))
let flag_level = vecmax(window * max((det - v(flag) / rail) * (2 * det - 1), 0))
let force_boot_n_level = vecmax(window * max((no_boot - v(xcontrol.force_boot_n) / rail) * (2 * no_boot - 1), 0))
let cross_gate_n_level = vecmax(window * max((want - v(xcontrol.cross_gate_n) / rail) * (2 * want - 1), 0))
let cross_level = vecmax(window * max((no_want - v(cross) / rail) * (2 * no_want - 1), 0))
let boot_stage_level = vecmax(window * max((want - v(xcontrol.boot_stage) / rail) * (2 * want - 1), 0))
let boot_1_level = vecmax(window * max((no_want - v(xcontrol.boot_1) / rail) * (2 * no_want - 1), 0))
let boot_2_level = vecmax(window * max((want - v(xcontrol.boot_2) / rail) * (2 * want - 1), 0))
let boot_stage_n_level = vecmax(window * max((no_want - v(xcontrol.boot_stage_n) / rail) * (2 * no_want - 1), 0))
let boot_level = vecmax(window * max((want - v(boot) / rail) * (2 * want - 1), 0))
let boot_late_n_level = vecmax(window * max((no_want - v(xcontrol.boot_late_n) / rail) * (2 * no_want - 1), 0))
compose levels values schmitt_out_level flag_level force_boot_n_level cross_gate_n_level cross_level
+ boot_stage_level boot_1_level boot_2_level boot_stage_n_level boot_level boot_late_n_level
let worst_level = vecmax(levels)
print schmitt_out_level flag_level force_boot_n_level cross_gate_n_level cross_level
print boot_stage_level boot_1_level boot_2_level boot_stage_n_level boot_level boot_late_n_level worst_level
.endc
.end
