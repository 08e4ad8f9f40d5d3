# Bias collapses on some mismatch seeds

With the parked reservoir clamp, the model bench's mismatch step in the CI run of that version (clean clone, `signoff run signoff/pll.toml`) gave Ipd/nominal of 1.0008, 1.0247, 0.2530, 0.9809, 0.9800, 0.9185, 1.0044, 1.0459, 0.8310 and 1.0650 over seeds 1 to 10 at tt, and 0.2039 and 0.7813 for seeds 3 and 9 at ss. Seed 3 alone puts the worst bandwidth at 1.807 MHz at tt and 1.401 MHz at ss, and sigma(Ipd)/Ipd at 24.05 % and 26.04 %. A side run of the same step on the same cells, whose seeds draw in another order because the netlist's cells came in another order, gave 1.96 % at tt and 2.32 % at ss with no collapse, and an earlier side run of the amplifier reworks saw seed 19 of 20 fall to 14 % of the mean.

Cause, as far as it is known: the step replaces Csc by its mean resistor and takes the bias from an operating point with en high, so the start-up circuit never runs. On some draws the operating point lands in a low-current state of the beta multiplier and the amplifier loop around x. It is not known yet whether the cell reaches that state from enable, since the start-up transient with mismatch (`benches/ipd_mismatch.py`) stopped on a time step too small at seed 2.

This failure is open. The step needs either a start-up transient for each seed (about 5 minutes a seed at tt) or a bias whose only operating point with en high is the wanted one. Until then the bandwidth row's worst seed and the Ipd mismatch are listed.
