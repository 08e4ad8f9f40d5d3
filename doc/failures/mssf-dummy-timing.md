# Transfer dummies switched in the wrong order

With the PMOS gate decoded first and the NMOS gate by an inverter after it, the NMOS dummy switched while the main NMOS was still on. It took part of its charge from vs and left -0.44 mV on vc.

Fix: the NMOS gate is decoded first (NOR of phtb and cal) and the PMOS gate after it, and the dummies are 12 and 16 fins. Every switch step on vc is now 0.19 mV or less.
