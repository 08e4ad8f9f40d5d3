# Bandwidth at ss_cold, N = 16: a lock point on a knot of the ring's table

At ss_cold the logic locks N = 16 on band 12, gain 10, about 0.1 V below vpivot. The model bench's
bandwidth there swung from 12.66 MHz worst-seed (12.13 MHz nominal, lock at vc 0.3007 V, clean-clone
CI run of commit 06dcd83) to 6.935 MHz worst-seed (7.354 MHz nominal, lock at vc 0.2918 V, clean-clone
CI run of commit 89a8475), so it missed the 8 to 12 MHz row on both sides. Between the two runs the
ring's reference gained its settling phase, which moved band 12 up by about 0.2 % and nothing else.

## Cause

The model takes the ring's frequency from a table at seven vc points (0.150, 0.200, 0.299, 0.399, 0.499,
0.599 and 0.649 V at ss_cold) and interpolates linearly between them. At gain 10 (between the measured
codes 8 and 15) band 12 rises by 0.801 GHz/V from 0.200 to 0.299 V and by 1.122 GHz/V from 0.299 to
0.399 V in both runs, a step of 1.40 in the tuning slope at the knot of 0.299 V. The first run locked
9 mV above the knot and the second 8 mV below it, so the loop gain took one chord slope or the other.
The ring's real slope at 0.30 V lies between the two chords, so neither bandwidth is the design's, and
the row's figure at this corner comes from the table's spacing rather than from the loop.

## Fix

Not yet made. The model bench's ring table needs points close on either side of each lock point (or a
smooth interpolation across the knots), and the trim's band choice at ss_cold would give more margin
with a lock point nearer vpivot, where the slope changes least.
