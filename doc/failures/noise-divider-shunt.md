# Divider noise deck without an operating point at ss_cold, N = 16

The divider's noise deck holds the three stages on the path to div's rising edge, each with its
input where the edge leaves it and its output at vdd/2, and finds one operating point for all
three.

Once the ring's noise decks converged at ss_cold, the jitter step at N = 16 (band 11, gain 7,
vc 0.4467 V) stopped at this deck: gmin stepping, source stepping and the transient operating point
failed, with "trouble with node xdivider.xfirst.x1" (hand run of the jitter step on the bias state
of the CI run of commit 85d7d27, `build/drv-ss_cold`). The jitter at N = 16 had not been estimated at
ss_cold before, so the deck had not met this ratio's select code there.

Cause: as in the window path's deck, the deck kept the loop bench's 1 Tohm shunts, and at -40 C the
counter's nodes next to the held clocks carry only leakage.

Fix: the divider's noise deck uses the 10 Gohm shunts of the edge-path decks. The same deck then
converged with drives of 71.52, 71.52 and 47.68 uA (st0, st1, div), the last as in the note on the
divider deck's held node.
