# Ring reference with a slow gate filter: start kick at the end of the fast start

The first attempt at the tt lock problem (see "Loop bench on the ring's own reference: not judged
locked", Still open at tt) raised `Rfilter` from 30 k to 1 M and made `Noffgate` an sram device, and
left the rest of `ring_reference` as it was.

## Result

The step deck (`benches/ring_reference.py`) showed a smooth response to the long period, but the
start no longer settled.

| Corner | Branch level | Largest move after the step | Move 160 ns after | Spread over the judged window | At 1 us after en | Run |
|---|---|---|---|---|---|---|
| tt, 30 k | 178.599 uA | -1322 ppm at 48 ns | +67 ppm | 359 ppm | -2 ppm | `build/refstep/base-tt` |
| ss, 30 k | 188.170 uA | -384 ppm at 80 ns | -307 ppm | 46 ppm | +971 ppm | `build/refstep/base-ss` |
| tt, 1 M | 178.683 uA | -324 ppm at 200 ns | -283 ppm | 40 ppm | +741 ppm | `build/refstep/r1m-tt` |
| ss, 1 M | 189.110 uA | -258 ppm at 200 ns | -214 ppm | 40 ppm | +565 ppm | `build/refstep/r1m-ss` |

With 1 M the branch was still falling by about 170 ppm every 100 ns at tt when the period was
stepped (+1627 ppm at 0.6 us, +106 ppm at 1.4 us), so the spread over the judged window was that
drift rather than the step.

## Cause

x carries a sawtooth of about 30 mV a reference period, and with a gain of 13 at tt the amplifier's
output ampo cannot follow it linearly. While the fast start shorts `Rfilter`, ampo carries the 40 pF
of `Cfilter` and its ripple is filtered. Once fast falls, ampo is free, and its mean over a period
rose by about 10 mV at tt (269.5 to 279.6 mV), which needs x about 0.7 mV lower, or 0.2 % less
branch current. With 30 k the loop takes that up in about 0.1 us. With 1 M its slow pole (about 1 us
at tt and 4 us at ss) takes it up slowly, so the pre-run and the loop start on a drifting reference.

## Fix

A capacitor on ampo (`Campo`, 5 pF to vdd) filters the sawtooth in both modes, so the amplifier
stays linear and its mean does not move when fast falls.
