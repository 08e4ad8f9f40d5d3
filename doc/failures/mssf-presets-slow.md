# Calibration presets too slow

The 2-fin select tree and 1-fin final switches left -3.4 mV (tt) and -9.6 mV (ss) on vc after 16 ns, because the final switch is weak at vpivot.

Fix: a 4-fin tree, a 4-fin final NMOS and a 2-fin final PMOS at L = 40n. Settling to 1 mV takes 18 ns at tt and 24 ns at ss.
