* Nourish-Bridge core: bridge, body-bias cells, output switch and detector

.subckt core rf_p rf_n vout det decision boot cross vss
xbridge rf_p rf_n vx well_p well_n vss bridge
xwell_p rf_p vx well_p dbb
xwell_n rf_n vx well_n dbb
xwell_switch vx vout well_switch dbb
xswitch vx vout boot cross well_switch vss output_switch
xdetector vout det decision vss detector

* estimated wire loads, dropped once the core is drawn
cwire_rf_p rf_p vss 100f
cwire_rf_n rf_n vss 100f
cwire_vx vx vss 150f
cwire_vout vout vss 150f
cwire_boot boot vss 20f
cwire_cross cross vss 20f
cwire_det det vss 5f
.ends
