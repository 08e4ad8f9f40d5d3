# Sampling phases and the ring's stage skew at band 4

With resistor mixing (see the note on tied inverter pairs), the phase8 deck on the real ring at the model bench's tt lock points missed the 3 GHz spacing row, though it met the others:

| Mixing resistance | 3 GHz | 4 GHz | 5 GHz |
|---|---|---|---|
| 8k | 2.698 ps | 0.612 ps | 0.724 ps |
| 12k (sign-off run) | 2.451 ps | 0.577 ps | 0.779 ps |

## Cause

The ring's own phases are not evenly spaced. At the 3 GHz lock point (band 4) the band segments that are switched in load the three stages with 98, 148 and 145 fF, and the spacing errors of the six ring outputs are -0.53, 3.20, -2.95, 0.45, 2.12 and -2.27 ps, largest where p3 and n3 come late. Without the divider and buffer loads they are larger still (up to 4.5 ps), so the loads are not the cause. At bands 9 and 12 the segments are nearly balanced, and the mixing brings ring errors of up to 2.3 ps down to 0.6 to 0.8 ps. The error changes with the band, so no fixed weight set removes it, and a search over five-phase weights in a linear model of the mixers could not bring all three ratios below 1.37 ps.

## Fix

Each tap is first replaced by the equal mean of itself and its two neighbours, which come from the other two stages, and restored to full swing by a self-biased buffer. A stage's delay error then reaches all six averages alike. The interpolators mix the averages as before, with 18k. This gave 0.885, 0.290 and 0.164 ps. The 90 and 135 degree outputs then still lagged by about 0.8 ps at 3 GHz, an error of the mixing itself that shrinks fast with the spacing of the edges, so their weights were moved by 0.23 of a 32nd towards the earlier input. The rows were met with 0.524, 0.165 and 0.244 ps. A balanced assignment of the band segments to the stages would remove the skew at its source, but it changes the band plan.
