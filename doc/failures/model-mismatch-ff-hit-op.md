# Detector's spare output in the mismatch step at ff

With the larger beta multiplier, seed 6 of the sign-off's draw stopped the model bench's mismatch step at ff on its first time point, "Timestep too small; initial timepoint: trouble with node xbias.enb", with every step limit (`build/mm-ff`). Its held operating point had put the detector's `hit` output at 0.05 V although `hitb` was held at 0 V, so the first time point had to pull `hit` to vdd at once.

Cause: the step holds every internal node of the bias and the detector, but `hit` is a port, left open in the step as `xpd_hit`, and it is not held. On this seed's offsets of `Nhit_n` and `Nhit_p` the direct Newton iteration of the operating point stops on that wrong value. It does so with the landed bias too, given the held nodes of this bias run, and passes with it given those of the landed bias run, which differ from them by at most 0.17 mV (on vs). So whether a seed meets it is a matter of round-off, not of the bias. Taking `Nhit_n` and `Nhit_p` back to no offset, or holding `xpd_hit` at vdd, or skipping the direct iteration (`noopiter`, which goes to gmin stepping) each lets the seed run.

Fix: the bias run keeps `xpd_hit` with the detector's nodes, and the step holds it with them. In a side run with it held, seed 6 gave 0.9700 of nominal and no other seed moved (`build/mm-ff-hit`).
