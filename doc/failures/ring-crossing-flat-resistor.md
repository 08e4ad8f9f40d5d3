# Ring range at the crossings with a temperature-flat resistor current

Before the bias's switched-capacitor current was tried as the ring's reference, an ideal source stood in for two candidates in side runs of the ring bench's band measurement (`build/probe`). Each replaced the ivco copy and the current through the feed resistor, and left the rest of the ring as it was. The first gave 175 uA times vdd/0.7 V over rscale, which is what the best temperature compensation of a resistor-defined current could give. The second gave 175 uA times cscale times vdd/0.7 V, which is what a switched-capacitor current gives.

| Point (GHz) | Landed ring, worst | Flat over rscale, worst | Over cscale, worst | Needed |
|---|---|---|---|---|
| Band 0 at vlo, gain 15 | 3.241 at ff-low-hot | 3.049 at ff-low-hot | 2.426 at ff-low-hot | 3.0 or less |
| Band 8 at vpivot, gain 8 | 2.359 at ss-cold | 2.636 at ss-cold | 3.274 at ss-cold | 3 to 6 |
| Band 15 at vhi, gain 8 | 4.127 at ss-cold | 4.573 at ss-cold | 5.542 at ss-cold | 5.0 or more |
| Band 8 spread over the seven conditions | 2.39 | 2.03 | 1.35 | |

## Cause

At a fixed reference current the ring still runs about 10 % slower at ss-cold than at ss, because its swing from vbot to vdd grows as the thresholds rise. Compensating that with a current that rises when cold would speed up ff, which is cold too, and ff already sits at the limit of the range row. A current set by a resistor also keeps the spread of 1.32 to 0.72 in rscale times cscale between the slow and fast passives.

## Fix

None for this candidate, which was dropped. The ring's reference was then copied from the bias's Ipd, which met the range but not the noise (see the note on the ring reference copied from Ipd).
