* Dynamic body bias: the well follows the higher of a and b
* Junctions: ad = as = 0.29*W um2 and pd = ps = 2*W + 0.58*nf um, for W in nf fingers

.subckt dbb a b well
xma a b well well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only charges a well; 1 um keeps its own leak small
xmb b a well well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xma
.ends dbb
