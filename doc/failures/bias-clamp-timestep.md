# Reservoir clamp stopped the transient

With the clamp switches between the rails and the clamp resistors, the bias deck stopped at 10.04 ns, just after en rose, with "timestep too small" (trap, side run at tt). The same deck ran with gear integration, and with the clamp removed.

Fix: the switches sit on the x side of the clamp resistors, so no tiny node lies between a switch and a resistor.
