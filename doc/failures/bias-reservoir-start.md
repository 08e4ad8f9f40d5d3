# Bias reservoir started high

The reservoir node x of the switched-capacitor reference started near 0.67 V and took about 330 ns to come down, because leakage of the source device charged the 4 pF reservoir while the block was off and only Csc drained it.

Fix: a switch (Noffx) empties the reservoir while en is low, so x starts from 0 V.
