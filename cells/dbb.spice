* Dynamic body bias: the well follows the higher of a and b
* Junctions: ad = as = 0.29*W um2 and pd = ps = 2*W + 0.58*nf um, for W in nf fingers

.subckt dbb a b well vss
xma a b well well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only charges a well; 1 um keeps its own leak small
xmb b a well well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xma

* Well sink, ten 200 kohm segments to ground
* At low amplitude and 0 C neither PMOS reaches its threshold and the well would keep whatever
* level an earlier amplitude left. The sink pulls it down until the source junctions clamp it,
* which gives a defined forward body bias there. At high amplitude the PMOS hold the well up
* against the 0.6 uA or so that the sink draws. A stronger sink forward-biases the well of M5 in
* the bootstrapped mode at ss and 0 C, where M5 then leaks backward.
xsink_1 well sink_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xsink_2 sink_1 sink_2 vss sky130_fd_pr__res_high_po_0p35 l=200
xsink_3 sink_2 sink_3 vss sky130_fd_pr__res_high_po_0p35 l=200
xsink_4 sink_3 sink_4 vss sky130_fd_pr__res_high_po_0p35 l=200
xsink_5 sink_4 sink_5 vss sky130_fd_pr__res_high_po_0p35 l=200
xsink_6 sink_5 sink_6 vss sky130_fd_pr__res_high_po_0p35 l=200
xsink_7 sink_6 sink_7 vss sky130_fd_pr__res_high_po_0p35 l=200
xsink_8 sink_7 sink_8 vss sky130_fd_pr__res_high_po_0p35 l=200
xsink_9 sink_8 sink_9 vss sky130_fd_pr__res_high_po_0p35 l=200
xsink_10 sink_9 vss vss sky130_fd_pr__res_high_po_0p35 l=200
.ends dbb
