# Forced edges at a low vout, attempt 2: lvt at L = 0.5 um on the forced path

Every pull-up on the forced path became a pfet_01v8_lvt at L = 0.5 um, whose leak falls faster
than its drive: the force_boot inverter (xjp 2/0.5 um), the cross gate (xqp1, xqp2 2/0.5 um),
the boot gate (xop2 1/0.5 um) and the boot driver's second stage (xb2p 4/0.5 um). The NMOS that
hold against their leak at fs and 85 C were widened (xjn 16 um, xon3 8 um).

Runs: `signoff sim` of the pins testbench (force_boot high from 6 to 16 us at 0.7 V peak) on
the extracted core of commit 615e665 with the changed cell, and a probe run at ss_cold with the
mode control's nodes saved.

| Corner | Boot edge (us) | Cross edge (us) |
|---|---|---|
| tt | 1.72 | 3.78 |
| ss_cold | never within 10 | never within 10 |
| ff_hot | 0.17 | 0.37 |
| sf_cold | never within 10 | 0, never left |
| sf_hot | 0.89 | not read |
| fs_cold | 6.04 | 5.76 |
| fs_room | 0.59 | 2.59 |
| fs_hot | 0.22 | 0.63 |

The probe at ss_cold: boot_stage reaches vout by 1.5 us after force_boot rises and boot_stage_n
falls by 3 us, so the logic is fast enough. Then boot rises, C1 carries its charge into the gate
of M5, xmpull lets the gate rise to 0.1 V, and vout falls to 0.31 V, where the break edge
(boot_late_n, cross_gate_n, cross) can't be made. The same probe with a fourfold xmpull (160 um,
added in the deck) held the gate no lower than 0.1 V. Kept as the base of attempt 3, since it
meets the edges at tt, ff_hot and the hot skews.
