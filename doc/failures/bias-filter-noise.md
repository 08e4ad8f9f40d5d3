# Ipd gate filter above the loop band

The first cut filtered the Ipd mirror gate with 500 ohm and 10 pF, so the filter acted only above about 32 MHz, and the thermal noise of the bias branches reached the loop's 12 MHz noise band. A filter at 1 MHz or below settles too slowly from a cold start (over 1 us to 1%).

Fix: Rfilter is 150 k and Cfilter 0.5 pF, which with the detector stack's 2.5 pF of gate gives a pole near 0.35 MHz at tt and 0.34 MHz at ss (from the parts and the load's gate capacitance in the bias deck). A switch bypasses Rfilter for the first 0.5 us after en, so Ipd settles to 1% in 445 ns at tt and 699 ns at ss.

Later change: Rfilter is now 80 k, because the detector stack's gate leakage dropped too much across 150 k at ss. The pole is 0.66 MHz at tt, 0.64 MHz at ss and 0.69 MHz at ff (bias deck at each corner), still below the 1 MHz that the bias's noise allows.
