# Frozen ring decks at ss_cold, N = 16: the band decoder's series nodes

At ss_cold, N = 16 the lock point is band 12, gain 10, vc 0.3007 V. In the clean-clone CI run of commit
06dcd83 the ring reference's settling deck stopped on its operating point, and in a hand run of the jitter step alone
(`build/ns16-main`, same lock point and parameter file, on commit 06dcd83) the settling deck passed and the ring's noise deck failed
("Transient op failed, timestep too small", "DC solution failed", node xbias.enb). The model bench
then had no figures at ss_cold. N = 12 and N = 20 passed at ss_cold in the same CI run.

## Result

With the fallback below, the hand run goes through. Its ring noise deck lost its operating point
untied, was run again tied, and the jitter at the lock point is:

| Source | Jitter (ps) | Share (%) |
|---|---|---|
| ring | 0.9231 | 6.68 |
| ring current | 3.248 | 82.8 |
| detector | 0.9476 | 7.04 |
| filter | 0.4774 | 1.79 |
| bias | 0.4264 | 1.43 |
| divider | 0.04736 | 0.0176 |
| window | 0.07461 | 0.0437 |
| latch | 0.0628 | 0.0309 |
| buffer | 0.1473 | 0.17 |
| corrector | 0.06939 | 0.0378 |
| total | 3.571 | |

The ring current's share at unit dln f/dln I is 4.152 ps, and dln f/dln I is 0.782. The largest
keeping current in the ring's noise run was 54.9 nA (xbias.late).

## Cause

The log's order misleads, because ngspice writes its warnings unbuffered and its results buffered.
All 12 noise analyses of the frozen points converged. The operating point that failed is the last
`op` of the deck, taken after vc is stepped by 10 mV to measure the sink's slope. It fails at the
first frozen point as well as at the last, and a deck without that step runs clean.

The ring's band decoder is static, and for every band code one or two of its series nodes sit
between two off devices. At band 12 these are row1x (two off PMOS, 0.411 V) and col3x (two off
NMOS, 20 mV). Only leakage and the 1 Tohm shunt set their level, so the frozen ring's operating
point is found or lost by chance as vc or the ring's held levels move. The reference's fill_mid2,
which moved 136 mV in the settling run, is another such node, but the noise deck keeps it (1.3 pA in
its keeping source), and a shunt on it did not help. ngspice names xbias.enb only in its last,
transient attempt, where the 1 GH keeping inductors leave the kept nodes free.

Operating points from zero of the ring's noise deck at 13 levels of vc from 0.28 to 0.34 V, each at
the 12 frozen points, and of the settling deck's start at 25 levels over the same span:

| Deck | Added to the deck | Failed |
|---|---|---|
| ring noise | nothing | 13 of 156 |
| ring noise | 10 Gohm from row1x and col3x to ground | 0 of 156 |
| ring noise | 10 Gohm from row1x alone, or from col3x alone | 0 of 156 each |
| ring noise | 10 Gohm from row1, col3 and sx5, which are driven | 5 of 156 |
| reference settling | nothing | 1 of 25 (0.285 V, "initial timepoint", xbias.enb) |
| reference settling | 10 Gohm from row1x and col3x to ground | 0 of 25 |

The CI run's log is not at hand, so the cause of its settling deck's failure is inferred from this
deck's behaviour, not confirmed.

## Fix

Both frozen ring decks (the reference's settling run and the ring's noise run) are first run as
before. Only where a deck's operating point fails are the decoder's four series nodes (row1x,
row3x, col1x, col3x) tied to ground through 10 Gohm, and the deck is run again. The bench's log says
so, and the untied deck's log is kept as `ring_noise_plain.log` (or `ring_reference_settle_plain.log`).
The tie then stays for the lock point's later frozen decks. Where the plain decks converge, the figures
are those of the plain decks. At this lock point the tie moved the 13 spectra of the noise deck by at
most 5e-8 of their value, against the plain deck whose noise analyses had converged.

A level for these nodes in the ring cell itself would remove the hazard from every bench, but it is a
design change and was not made here.
