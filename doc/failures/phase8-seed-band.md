# Phase8 mismatch seeds: a seed's ring off the nominal band

The phase8 bench at tt runs eight mismatch seeds at 3 and 5 GHz on the nominal lock point's band and
gain. With the lock codes regenerated from the model_nominal bench, the 3 GHz point at tt is band 4,
gain 4, vc 0.4767 V. In the clean-clone CI run of commit 06dcd83 seed 4's ring ran at 2.8268 GHz
there (-5.773 %), reached only 2.9227 GHz at vc 0.6267 V, and the search asked for 0.7476 V, above
vdd. The bench stopped on that seed, so the phase8 rows at tt had no figure.

## Cause

The mismatch draw on the ring core and gain units moves a seed's ring by several percent, while
gain 4 spans only about 8 % over the control range. The bench held every seed to the nominal band,
whereas the logic calibrates each chip on its own ring and would take the next band.

## Fix

A seed whose search leaves the supply steps one band toward the target, as the band search would
(up for a ring too slow, down for one too fast), at most twice, and searches again from the nominal
vc on the same gain. The seed's line in the log names the band it locked on.
