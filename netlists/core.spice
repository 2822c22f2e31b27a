* Nourish-Bridge core: bridge, body-bias cells, output switch and detector

.subckt core rf_p rf_n vout det boot cross vss
xbridge rf_p rf_n vx well_p well_n vss bridge
xwell_p rf_p vx well_p vss dbb
xwell_n rf_n vx well_n vss dbb
xwell_switch vx vout well_switch vss dbb
xswitch vx vout boot cross well_switch gate vss output_switch
xdetector vout det cross vss detector

* The wiring is in the layout (layout/core.tcl); signoff/core.toml extracts it.
.ends
