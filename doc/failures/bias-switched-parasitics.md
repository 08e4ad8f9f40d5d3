# Parasitic capacitance switched with Csc

The reference current read 1 % high, because the switch and wire capacitance on the Csc node is charged and emptied each cycle along with it.

Fix: Csc is drawn at 49.5 fF, so the total switched capacitance is 50 fF.
