# Jitter at N = 12 at ff and ss_cold

Once the noise decks converged at ff, the model bench gave the project's jitter row at N = 12 its
first figure there, and it misses: 4.379 ps against 4 ps, in a `signoff sim` of the model bench at ff
on commit 5f48bf3 (model). N = 20 meets the row there with 3.82 ps.

| Share at ff | N = 12 | N = 20 |
|---|---|---|
| Lock point (band, gain, vc) | 0, 4, 0.2970 V | 8, 4, 0.4128 V |
| Lock offset (discharge of C1 from vdd to vc) | 2387.0 ps | 1752.4 ps |
| Ring, nodes correlated | 2.918 ps | 2.874 ps |
| Bias | 3.087 ps | 2.310 ps |
| Detector | 0.969 ps | 0.882 ps |
| Filter switches | 0.437 ps | 0.468 ps |
| Divider | 0.023 ps | 0.025 ps |
| Total | 4.379 ps | 3.82 ps |

## Cause

The bias's share carries the miss. Its Ipd noise (26.6 pA/rtHz at 10 kHz, of which 2.67 from the
detector's own stack) moves the detector's edge by the same relative amount over the whole discharge,
so the share grows with the lock offset. At ff band 0 at vpivot already runs at 3.10 GHz, above the
3.0 GHz of N = 12, so the loop locks at vc = 0.297 V, near vlo, and the detector discharges C1 for
2.39 ns from the 0.735 V supply. The ratio of the bias shares at N = 12 and 20 (1.34) follows the
ratio of the offsets (1.36).

## Proposed fix

Not applied, so the row is listed. The lock at N = 12 would sit nearer vpivot with a slower band 0 at
ff, which belongs to the ring's range work (the note on the ring's range at the crossings), or the
bias's Ipd would need less low-frequency noise at the detector's gate.

## ss_cold

At ss_cold the row misses further, 5.463 ps, in the `signoff sim` of the model bench on commit 50f5309
(model). There the ring carries it: ring 4.537 ps, bias 2.904 ps, detector 0.812 ps, filter switches
0.410 ps, divider 0.039 ps, at band 12, gain 3 and vc 0.2744 V with a lock offset of 2413.4 ps. The
ring's impulse sensitivity is about twice that at ff (Gamma/q_max rms 0.00945 /fC against 0.00486
/fC), because its reference current falls when cold (the note on the ring's range at the crossings)
and its swing shrinks to 0.268 to 0.658 V, and the lock near vlo gives the bias's share the long
offset seen at ff. Both causes belong to the ring's reference current, so the fix is the ring's.
