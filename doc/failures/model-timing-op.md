# Model bench timing run without an operating point

The first timing run of the model bench (bias, detector, filter, phase generator and divider on a clean ring clock, N = 16, tt) stopped before its first time point. ngspice reported a singular matrix at `n.xnocgen.ndcn#di` and `n.xmssf.ndummy_p#di`, gmin and source stepping failed, and the transient ended with "Timestep too small; initial timepoint: trouble with node ref_mid".

Cause: the gate-capacitor devices in the phase generator and the transfer dummies in the filter have drain tied to source, so the internal nodes of their BSIM-CMG models have no DC path and the whole deck has no operating point.

Fix: the timing runs start with `uic` from the node voltages at the end of the bench's own bias run, with vs at vdd and vc at vpivot, and zero elsewhere. This also gives every timing run at one N the same start, so the divider's phase found in the first run holds in the second, which the bench checks.
