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
solution). It was taken out again.

Fix, not applied: start the noise decks from held nodes without uic, as the mismatch step does, with
a bias state taken with ref low. Until then the two rows have no figure at ff and are listed. Their
estimates in that CI run were 3.481 and 3.318 ps at ss.
