# Band search: a lock near vlo at ss_cold, N = 20

Once each count resolves one edge (logic-trim-half-step-tie), a cold start from the CI run's ss_cold
parameters (commit 85d7d27) takes band 15 at N = 20 and locks at vc 0.2423 V, just above vlo
(0.1996 V). The nominal bandwidth is 7.504 MHz, and 7.073 to 7.808 MHz over the ten seeds (logic of
commit 93c9874). The CI run took band 14, locked at 0.5643 V and gave 9.750 MHz. The specification's
bandwidth row holds at N = 16 only, so no row fails.

## Cause

At vpivot and gain 8, band 15 lies 11.64 edges above the goal of 320 and band 14 lies 12.78 below it.
The search keeps the band nearer the goal, so band 15 is right by its own rule, and the earlier counter
took band 14 only because its even counts made the two look equally far. Band 15 locks well below the
below target's design point, midway between vlo and vpivot (0.30 V), and the ring's gain falls steeply
near vlo at ss_cold: 1.015 GHz/V at 0.2423 V against 1.301 GHz/V at 0.30 V (band 15, gain 10), so the
loop gain is about a fifth below what the target assumes.

## Fix

Not applied. A choice between the last two bands that weighs each one's distance by the ring's gain on
its side of vpivot, or targets that follow the lock point, is the next step.
