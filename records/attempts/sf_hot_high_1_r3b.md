# Mode cycle at sf_hot_high, attempt 1: R3b of 270 kohm

The falling transition was lowered through the PMOS share of the hysteresis: R3b went from 120 to
240 um of res_high_po_0p35 (135 to 270 kohm), in cells/detector.spice and as `r3b_length 240` in
layout/core.tcl, and `make extracted` was rerun. The layout was not checked by DRC or LVS.

Runs, each `signoff sim` of signoff/skews.toml's corners with the changed cells, on commit 615e665:

| Run | Figure | Before | Attempt 1 |
|---|---|---|---|
| detector testbench, sf_hot_high | falling transition | 0.492 V | 0.478 V |
| detector testbench, ss_cold | falling transition (window from 0.589 V) | 0.600 V | 0.590 V |
| detector testbench, sf_cold | falling transition | 0.629 V | 0.612 V |
| modes, extracted, 0.85 V peak | flag edges in the settled windows | 2 | 0 |
| modes, extracted, 0.85 V peak | automatic less the better forced mode | -1.1 points | -3.4 points |
| modes, extracted, 0.85 V peak | bootstrapped low point less the falling transition | -12.8 mV | +0.6 mV |
| modes, extracted, 0.9 V peak | flag edges, automatic less the better forced mode | 0, -1.9 points | 0, -1.3 points |
| modes, schematic, 0.9 V peak | flag edges, automatic less the better forced mode | 4, -3.9 points | 0, -3.9 points |

At 0.85 V peak the flag still fell 9.4 us into the forced-boot segment, and after the fall from
1.8 V peak it went to cross and back to boot within the first half of the automatic segment. An
80 us forced-boot run (extracted, cross for 3 us, then boot) settles the bootstrapped vout at
0.479 V, 0.467 V at the ripple's low point, 11.5 mV below the falling transition, so the cycle
remains with a longer period. Not kept.
