# Ring reference without the ivco share misses the range at ss

The beta multiplier's noise reaches the ring through the sixth of its reference that `Ndnf` copies from ivco, and it gives most of the ring's jitter at ss (see the notes on ring phase noise at ss). As a quieter reference, `Ndnf` was removed and `Rfeed` lowered from 3k to 2.5k, which keeps the reference at tt, with the fixed load and the band segments as they were (`build/probe/ringR1.sp`).

The ring bench at ss gave f_high_ghz 4.9603 against the 5.0 of the range row, overlap_pct 16.2644, f_low_ghz 1.6811 and f_search_max_ghz 4.714, with trim codes 5 to 9 (`build/ringv-R1-ss`). In side runs of the band measurement (`build/probe/rR1`), band 8 at vpivot spread from 2.976 GHz at ss to 5.166 GHz at ff, a ratio of 1.74 against 1.63 for the landed ring, and the crossings missed as before (band 15 at vhi 4.190 GHz at ss-cold, band 0 at vlo 3.124 GHz at ff-low-hot).

## Cause

The ivco share is a current that follows temperature over resistance, so it adds current at ss, which is hot, and takes some away at ff, which is cold. Without it the corners spread about 6 % further apart, while the range rows had about 2 % of margin at each end. Widening the band steps to make up for it would take the overlap at ss, already down to 16.3 %, below 15 %.

## Fix

None, so the ivco share stays. A quieter reference has to keep the corner spread, which a resistor-defined current without the share cannot do.
