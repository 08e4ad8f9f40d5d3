# Jitter at N = 12 and 20 at ff: no operating point for the noise decks

The model bench estimates the jitter at N = 12 and 20 at every corner for the project's own rows. At
ff its first noise deck (`ring_reference`, the bias with en high, ref low and the ring at the lock
point) stops on its operating point: "Timestep too small; initial timepoint", node xbias.enb, in a
`signoff sim` of the model bench on commit 7093fd5. The bias has no free operating point with en high
at ff that ngspice finds (the note on the mismatch step's operating point at ff), and the noise decks
start from a free operating point.

A `.nodeset` at the bias run's end nodes on every noise deck did not lead ngspice there at ff, and in
the CI run of commit 98e9fa5 it stopped the same deck at tt, where it had run without the hint (the
bias run ends with ref switching, the noise decks hold ref low, so the hint is far from their
solution). It was taken out again. The estimates in that CI run were 3.481 and 3.318 ps at ss.

## What failed on the way

Hand runs of the single decks at ff (`build/exp/ff-*` in the worktree of branch noise-corners, on
commit 6319e06 and the commits after it) showed that every deck with the enabled bias fails its free
operating point at ff, and that holding the bias is not always enough:

| Deck and start | ff |
|---|---|
| `ring_reference`, `.ic` on every bias node and port at the bias run's end | failed |
| the same without the divider stages or without the buffer load, or with ivco left free | converged |
| `detector_noise`, free or with `.nodeset` on the bias's nodes | failed |
| `detector_noise`, `.nodeset` on every node at a settled state of its own circuit | converged |
| `ring_noise`, `.nodeset` on the bias's nodes and ports, even at the end of a held run of its own circuit | failed |
| `ring_noise`, the bias's nodes kept through 1 GH inductors | converged, 2.28 nA in the largest keeping source |

The ring's deck with the bias held still failed at N = 20 (band 8, gain 4, vc 0.4128 V) in a
`signoff sim` of the model bench on commit 980b77a, and the divider's edge deck failed at N = 20 on
commit 6964d67. Both converge with the divider's first two stages held low (`build/exp/ff20`,
`build/exp/ffdiv`), because with their clock at rest the toggling stages have no operating point that
ngspice finds at -40 C. At ss_cold the ring's noise deck failed with the bias's own nodes kept but its
ports free, and converged with vpivot kept as well (`build/exp/ss_cold-noise12`). The divider's noise
deck had its own fault (the note on the divider noise deck's held node).

## Fix

The noise decks now start from the bias run's end, which is taken with ref low, and never look for a
free operating point of the bias:

1. The bias is placed as the mismatch step places it, with ref held low and a resistor of
   1/(Csc fref) into its reservoir in place of the switching, in every deck. Its noise equals the
   switched capacitor's sampled noise up to fref/2.
2. A settling run holds every node of the bias and the detector at the bias run's end (`.ic` without
   `uic`), lets them go and runs 2 us with gear at 1 ns steps. Its end state is the bias's operating
   point at the lock point.
3. The ring's two transients hold the bias's own nodes at that state in the same way, and start the
   divider's first two stages low. The divider's edge deck starts its stages low too.
4. The noise analyses keep the bias's nodes and ports at that state through 1 GH inductors, which are
   shorts at DC and open across the sweep, as vbot was already kept. Each deck prints the largest
   current in a keeping source, and the measurement fails above 100 nA, since that would mean the
   kept state is not the deck's own operating point.

No tolerance was changed. In the `signoff sim` of the model bench at ff on commit 5f48bf3 every noise
deck converged at N = 12 and 20, with at most 2.28 nA in a keeping source (on the enable timer
`late`, still settling through its 1 Mohm). The estimates there are 4.379 ps at N = 12 and 3.82 ps
at N = 20 (model). The row at N = 12 is missed at ff, which is its own failure (the note on the
jitter at N = 12). On commit 50f5309 every noise deck converged at the ratios that lock at ss_cold
(N = 12, 5.463 ps, at most 21 nA in a keeping source) and ff_hot (N = 20, 3.049 ps, at most
2.28 nA). At tt on the same commit the estimates are 3.649 ps at N = 12 and 3.472 ps at N = 20, as in
the CI run of commit 8e24cb3. At ss they are 3.921 ps at N = 16, 3.487 ps at N = 12 and 3.325 ps at
N = 20, against 3.892, 3.481 and 3.318 ps in that CI run (0.75 % at most).
