# Held sink drain without an operating point at ss_cold

The ring noise deck moves the drain of the ring's sink (`Nsink`) to a node of its own, so that the
sink's noise leaves the ring's node currents and is sensed once, as the ring current's source. The
first deck held that node at vbot's mean level with a voltage source.

In the model bench at ss_cold (run folder `build/final-ss_cold`, N = 12, band 12, gain 4,
vc 0.2877 V) the operating point of one of the later bias points failed (gmin stepping, source
stepping and the transient operating point), the noise analyses after it wrote from the wrong
plots, and the bench printed `failed: jitter at N 12: ngspice run ring_noise failed`. The sink's own
spectrum, the run's first analysis, had been written. At ss the same deck ran through
(`build/final-ss`).

Cause: with the drain held, vbot's whole DC current ran through the 1 H inductor that holds vbot's
level, and Newton found no operating point at that bias point, where the original deck, with the
sink on vbot, converged.

Fix: the drain is joined to vbot through KEEP_H, so the operating point is the original deck's, and
to ground through 1 F and the sensing source, which carry the noise across the sweep. The deck then
converged at every bias point in a hand run of the same deck (`build/dbg-cold`), and the sink's
noise was the same as with the held drain to the printed digits (239.1 pA/rtHz at 10 kHz,
72.69 pA/rtHz at 1 MHz) on a sink current of 1.2703 mA.
