# Amplifier output ripple at the reference rate

The gate of the reference PMOS carried 70 to 100 mV of ripple at 250 MHz, because the amplifier had a gain of about 20 at that rate and only about 1 fF on its output.

Fix: a gain resistor (gain near 7) and 20 fF on the output. The ripple is 2 to 4 mV. A later offset of -0.8 % from unequal current densities was removed by making the source and mirror devices 5 fins and the gain resistor 400 k.
