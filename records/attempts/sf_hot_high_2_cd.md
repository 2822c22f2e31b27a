# Mode cycle at sf_hot_high, attempt 2: Cd of 0.5 pF from drive to vout

drive lags vout through R4, so the coil ripple reaches the gate-source voltage of M7 (37 mV peak
to peak in cross at 0.85 V peak, extracted) and swings det by 116 mV. A 16 x 16 um
cap_mim_m3_1 (0.5 pF) from drive to vout was added to cells/detector.spice so that drive follows
the ripple. It was run on the schematic only.

Runs, each `signoff sim` of signoff/skews.toml's corners with the changed cells, on commit 615e665:

| Run | Figure | Before | Attempt 2 |
|---|---|---|---|
| detector testbench, sf_hot_high | rising and falling transition | 0.612, 0.492 V | 0.613, 0.491 V |
| detector testbench, ss_cold | rising and falling transition | 0.743, 0.600 V | 0.745, 0.599 V |
| detector testbench, fs_hot | rising and falling transition | 0.617, 0.482 V | 0.621, 0.477 V |
| modes, schematic, 0.9 V peak | flag edges in the settled windows | 4 | 2 |
| modes, schematic, 0.9 V peak | automatic less the better forced mode | -3.9 points | -3.5 points |
| modes, schematic, 0.9 V peak | det in cross, peak to peak | 111 mV | 58 mV |

The transitions of the testbench move by 0.3 to 5 mV at the nine corners, through the current
that its ramp drives into Cd. The modes still cycle at 0.9 V peak. Not kept.
