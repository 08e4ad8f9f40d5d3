# Loop run stopped at reference edges

Early loop runs stopped with a time step too small at reference edges. One cause was the branch current of sources that drive only gates, and the other a resistor-fed reference node.

Fix: the decks use abstol of 1 nA and a 1e12 ohm rshunt, tie the logic pins directly to the rails, and drive ref from the pulse source through two bench inverters, which form its source impedance.
