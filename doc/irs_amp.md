# irs_amp: the block's description

The inherent-resistance current-sense amplifier with its trim DAC, as the plan
(sicmatch: architecture, section 3) sets it out. Not built yet. This page holds the
rules the block must keep beyond the locked rows, each added from a review case.

| rule | bench and figure | condition | from |
|---|---|---|---|
| every mode settles | settle.settled (1 when X1, X2, outp and outn each settle) | extracted irs_amp, all 7 corners; steps of d and of the common mode; 2 pF from each output to ground; trim codes 0 and 63 | second review, case 1 (doc/design_review.rst, R2-1) |
| every self-biased circuit starts | startup.bias_ratio = least over the constant-gm bias and the bandgap (at least) of final current / operating-point current | VDD ramped in 1 us and in 1 ms from all nodes at 0 V | second review, case 2 (R2-2); design review DR-6 |
| one start-up fault per circuit | [[fault]] startup_removed (constant-gm) and startup_removed_bandgap, each failing spec:startup | | R2-2 |

The settle bench's band and time are set with the block, from its bandwidth row.
