# Ring reference with a 30 k settling phase before the slow filter

The third attempt at the tt lock problem (see "Loop bench on the ring's own reference: not judged
locked", Still open at tt) keeps the 1 M filter, the sram `Noffgate` and a 1 pF `Campo` of the second
attempt ("Ring reference with a slow gate filter and a capacitor on ampo: tt start"), and adds a middle
phase. After the fast start, `settle` stays high until about 1 us after en (1.3 us at ss), and
`Nsettle` shorts `Rslow` for that time, so the start settles on the earlier 30 k filter and the 1 M
filter takes over before the loop bench's pre-run ends.

## Result

The step deck (`benches/ring_reference.py --linear`, commit fb5ef42) met the start and the step at tt
and ss. Moves are of the branch's mean over each reference period, against its level over the 10
periods before the long one.

| Corner | Branch level | Largest move after the step | Move 160 ns after | Spread over the judged window | Drift over the 10 periods before | At 1 us after en | Run |
|---|---|---|---|---|---|---|---|
| tt | 179.110 uA | -94.6 ppm at 164 ns | -94.6 ppm | 1.34 ppm | -1.90 ppm | +30.7 ppm | `build/refstep/settle-tt` |
| ss | 189.211 uA | -48.6 ppm at 200 ns | -42.5 ppm | 5.78 ppm | -5.82 ppm | +115.5 ppm | `build/refstep/settle-ss` |
| ff_hot | | -144.0 ppm at 200 ns | -136.9 ppm | 8.36 ppm | | +180.8 ppm | `build/refstep/settle-ff_hot` (commit 6695cbf) |

At ss_cold the step deck has no operating point (the reference buffer's node refm has no solution from
zero, as the loop bench finds without uic), so the start and the step there come only from the sign-off
runs of the loop and model benches.

At tt the branch rang during the 30 k phase (+522 ppm at 0.7 us, -84 ppm at 0.8 us after en), read
+28.6 ppm 1.024 us after en and then crept down by about 6 ppm every 100 ns on the slow pole. At ss it
read +104 ppm at 1.024 us and was still falling by about 16 ppm every 100 ns when the period was
stepped, which is most of its spread over the judged window.

The deck's linear run (switched capacitor taken as a resistor) gave the following.

| Corner | Largest move after the kick | Move 160 ns after | Spread over the judged window | Noise on vgate, 10 kHz to 10 MHz |
|---|---|---|---|---|
| tt | -127.7 ppm at 147 ns | -127.6 ppm | 1.13 ppm | 2.61 uV |
| ss | +72.5 ppm at 2.0 us (the run's end) | -11.1 ppm | 1.69 ppm | 4.18 uV |

The loop bench at tt (`make loop CORNER=tt N=16`, same commit, run in `build/loop/tt-n16`) locked.

| Figure | Value |
|---|---|
| Ring cycles in the last 10 reference periods | 16 in each |
| Reference delay after div over them | 2223.08 ps mean, 0.03 ps peak to peak |
| Reference delay after div | 2225.72 ps before the step, 2223.08 ps at the end |
| Phase drift over the 20 ns before the step | -4.15 ps |
| Ring reference branch over the last 10 periods | 179.150 uA, +0.1 ppm (-8.4 ppm over the 20 ns before the step) |
| Spur | -59.93 dBc |
| Power | 3.035 mW |
| Step error against the model | 2.385 % |

The pre-run ended with the branch at 179.111 uA, -1.0 ppm over its last 5 periods. The loop bench was
not run at the other corners on this commit.

## Cause

The earlier attempts had to settle the start and filter the long period with the same gate filter. With
30 k alone the loop rang near 200 ns at tt, so the long period moved the branch by 0.13 % about 50 ns
after the step and it was still ringing in the judged window. With 1 M alone the slow pole could not
finish the start before the loop bench's pre-run ended. The settling phase splits the two jobs. The
30 k loop finishes the start, and its ringing at tt has died out by the time `settle` falls. After that,
the 0.9 mV that a long period leaves on x reaches vgate only through the 1 M filter, so the branch
moves by under 0.01 % and recovers on the slow pole, which is far longer than the 40 ns judged window.

## Fix

No further change was needed. The settling timer, `Rslow` and `Campo` stay at 1.45 pF, 1 M and 1 pF.
