# Switched-capacitor charge switch too weak

Ipd/8 came out 37 % low. The 2-fin charge switch, with its gate driven only to about vdd/2, could not charge the 50 fF Csc fully in the 2 ns phase.

Fix: the charge switch is 8 fins.
