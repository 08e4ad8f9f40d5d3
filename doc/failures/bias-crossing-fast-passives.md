# Filter pole and vhi tap at ss with fast passives

At the ss-fast-rc crossing (ss devices, 0.665 V, 125 C, rscale 0.8, cscale 0.9) the bias deck misses two checks besides the reference (`build/crossings-br/bias-ss-fast-rc`). Both pass at the other three crossings and at the corners.

| Check | Figure | Limit | Other crossings |
|---|---|---|---|
| Ipd filter pole | 1.042 MHz | 1 MHz or below | 0.547, 0.893 and 0.424 MHz at ss-cold, ff-low-hot and ff-slow-rc |
| vhi / vdd | 0.8969 | 0.9 within 0.003 | 0.8992 to 0.9013 |

## Causes

The deck takes the pole from Rfilter, Cfilter, the wire and the gate capacitance of the detector's stack. That gate capacitance is the largest part, and it is smallest with ss devices at 125 C (1.935 pF here, 2.481 pF at ss-cold, 3.357 pF at ff-slow-rc). With rscale 0.8 and cscale 0.9 as well, the product falls to 64 k times 2.386 pF.

The ladder's enable switch Nladder (16 fins) stands in for 0.5 k of Rladder1, but its on-resistance does not follow rscale. Operating points of the bias alone (`build/crossings-br/side/bias-*`) give 0.505 k at tt and 0.787 k with ss devices at 125 C. At ss-fast-rc the ladder's resistors are 0.8 of nominal, so the switch stands 0.39 k above its share of a 112 k ladder, which lowers vhi by 0.0031 of vdd. At the ss corner the same switch is only 0.19 k above its share of a 168 k ladder, and vhi / vdd is 0.8990.

## Proposed fix

Not applied, so both misses stand. Raise Rfilter to about 90 k (0.93 MHz at ss-fast-rc from the figures above) and check the drift and settling at ss, where the leakage drop across Rfilter limited it before. Make Nladder about four times wider and give Rladder1 back the on-resistance saved, so that the switch's spread is a small part of the ladder.
