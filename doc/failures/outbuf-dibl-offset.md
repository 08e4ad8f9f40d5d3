# Drain-induced offset at ss

At ss the first-stage output rested 0.11 V away from the mirror's diode voltage, and drain-induced barrier lowering in the pair gave 6.6 to 9.6 mV of offset (0.5 to 0.7 % of duty). A cascode did not fit at ss.

Fix: a Miller output stage that replicates the mirror, so the first-stage output rests at the diode voltage.
