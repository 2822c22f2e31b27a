# Forced edges at a low vout, attempt 1: lvt pull-ups at L = 0.35 um

The three pull-ups that force_boot drives, in the boot gate (xop2) and the cross gate (xqp1,
xqp2), went from pfet_01v8 of 4/0.15 um to pfet_01v8_lvt of 2/0.35 um in cells/mode_control.spice.

Runs: `signoff sim` of the levels testbench on the extracted core of commit 1c860c2 with the
changed cell.

| Run | Figure | Limit | Attempt 1 |
|---|---|---|---|
| levels, fs_hot, vout 0.40 V | worst level, share of vout | at most 0.1 | 0.95 |
| levels, ff_hot, vout 0.40 V | worst level, share of vout | at most 0.1 | 0.109 |

The off lvt pull-ups leak more at fs and 85 C than the NMOS below them hold, so the levels
broke before any forced edge could be judged. Not kept.
