# Ring reference with a slow gate filter and a capacitor on ampo: tt start

The second attempt kept `Rfilter` at 1 M and the sram `Noffgate` of the first attempt ("Ring reference
with a slow gate filter: start kick at the end of the fast start") and added `Campo` from ampo to vdd,
so that the amplifier's output mean would not move when the fast start ends.

## Result

The step deck (`benches/ring_reference.py`) met the start and the step at ss, but not the start at tt.

| Corner | Campo | Move 160 ns after the step | Spread over the judged window | At 1 us after en | Run |
|---|---|---|---|---|---|
| tt | 5 pF | +328 ppm | 75 ppm | -1558 ppm | `build/refstep/r1mca-tt` |
| ss | 5 pF | -36 ppm | 4.6 ppm | +59 ppm | `build/refstep/r1mca-ss` |
| tt | 1 pF | +221 ppm | 58 ppm | -1151 ppm | `build/refstep/c1p-tt` |
| ss | 1 pF | -50 ppm | 7.1 ppm | +98 ppm | `build/refstep/c1p-ss` |
| tt | 2 pF | +550 ppm | 120 ppm | -2357 ppm | `build/refstep/c2p-tt` |

At tt the branch still drifted by about 70 ppm over the 10 periods before the step, so the judged
window again showed the start rather than the step.

## Cause

While the bypass shorts the filter, the loop's crossing lies where ampo sees the 1 k bypass, and the
capacitor adds a pole there. The amplifier's gain is 13 at tt against 5 at ss, so the fast start rang
at tt (vgate moved by about 1 mV between 0.45 and 0.51 us with 1 pF) and was not settled when fast
fell. The 1 M filter's slow pole (about 1 us at tt) then took the remaining 0.3 % away too slowly for
the start and for the loop bench's pre-run.

## Fix

A middle phase keeps the filter at its earlier 30 k from the end of the fast start to about 1 us after
en (`settle`, a second timer that shorts `Rslow`), so the earlier, faster loop settles vgate before
the 1 M filter takes over.
