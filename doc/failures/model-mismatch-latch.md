# Mismatch operating point with the detector latch set

The first nominal mismatch op at tt gave Ipd = -0.014 uA against the 35 uA expected, while the switched-capacitor reference drew 4.20 uA as it should. The detector's latch had settled with qb low, so the output current went through the stop device to vdd and not from vs. A `.nodeset` of qb high did not change the result. Holding php high and reading Ipd on the detector's own ground fixed that detector, but the reworked detector with the window latch draws a crowbar current in that state (84.5 uA read for about 35 uA of Ipd).

Cause: with ref and php low, only the keepers hold the detector's latches, and an op can settle them in either state. Held in precharge, the window latch's set and reset devices fight.

Fix: each seed runs a 3 ns transient from the operating point, with one precharge pulse that clears the latches, and Ipd is the mean current of the vs source over the last nanosecond (33.49 uA nominal at tt, a ratio of 7.99 to the switched reference).
