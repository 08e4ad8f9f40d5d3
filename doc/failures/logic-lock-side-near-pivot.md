# Gain trim: the wrong side's target at ff, N = 16

In the model bench at ff (CI run of commit 85d7d27), the trim took gain 1 at N = 16 (band 7, lock at
vc 0.462 V) for a nominal bandwidth of 11.56 MHz and 12.26 MHz at the worst mismatch seed, against at
most 12 MHz. N = 12 and 20 took gain 0 for 9.21 and 9.61 MHz.

## Cause

Band 7 runs at 3.9878 GHz at vpivot and gain 8, 0.3 % below 4 GHz, which is 255.2 edges in the band
search's 32 cycles against a goal of 256. The div4 counter, whose counts were always even
(logic-trim-half-step-tie), read 256. That is not below the goal, so the band was taken as fast, with
its lock below vpivot and the target below it, 105 counts. The loop locked above vpivot (0.441 V),
where the target is 93. From 105 the trim computed gain 1 and kept it, as the span it read (110 counts,
108.6 in the model's table) was 5 counts off against a half step of 5.8. Gain 0 gives 96.8 counts.

The other suspects do not account for it. The bank's law holds at ff within about 1 % (96.8 counts at
gain 0 against 95.7 from the law and gain 8). The targets from the design's detector gain (105 and 93)
lie below those from the measured one (110 and 97), so they lower the bandwidth. The above target at
the real lock point leads to gain 0 and 9.81 MHz.

## Fix

With counts that resolve one edge, band 7 reads 255, below the goal. A band within one edge of the goal
can still read on either side of it, though, and its lock then lies next to vpivot, between the two
targets' design points. There the wrong side's target is 12 counts off at ff and 21 at ss_cold (N = 16).
The logic therefore takes the mean of the two targets for a band whose count at vpivot lies within one
edge of the goal. The cases `near_pivot_slow` and `near_pivot_fast` hold band 8 half an edge from the
goal with targets of 115 and 83. With the side's target both trims ended 17 % off the mean, and they
now end within 3 % of it.

A cold start from the CI run's ff parameters with the logic of commit 93c9874 takes band 7, gain 0 and
locks at vc 0.4658 V at N = 16, for a nominal bandwidth of 9.810 MHz and 9.213 to 10.393 MHz over the
ten seeds. N = 12 and 20 keep gain 0 (9.210 and 9.611 MHz nominal, 8.658 and 9.026 MHz at the worst seeds).

At ff the trim sits at gain 0 for all three ratios, and at N = 12 gain 0 gives 70.9 counts against a
target of 71. A faster ring at ff would need a code below 0, so the gain bank needs more range below
its fixed part to keep margin there.
