# Model bench's mismatch step at ff

At ff the model bench stopped in its mismatch step, before the logic ran around the model: "Transient op failed, timestep too small", naming `xbias.enb` and, with more iterations, `xpd.qb` (hand runs at ff, and the CI run of commit 4b3d509). The step swaps Csc for its mean resistor and takes the bias from an operating point with en high. Neither `.nodeset` from the bias run's settled nodes nor more gmin and source steps found one, and without the detector the bias alone still had none. A start-up transient instead stopped on the enable edge with trap, and with gear at 100 ps steps.

Cause: the bias has no operating point with en high at ff (-40 C) that ngspice can reach, so any step built on one fails there.

Fix, in part: the model bench keeps the figures that do not need the seeds (lock time and the nominal bandwidth and phase margin) and says that the step failed, so bandwidth and phase margin over seeds have no figure at ff, and those rows fail. The loop bench no longer runs the step, because it needs only the nominal codes. The bias itself is open (listed as `bias_ff_start`).
