# Delay capacitors without a DC path

The st0 delay was loaded by two gate capacitors drawn with drain and source tied to a rail. BSIM-CMG leaves the internal node of such a device without a DC path, which is one of the reasons the whole loop had no operating point.

Fix: the same gates (14 fins at 40 nm each) now form a load inverter whose output is left unloaded, so every device has its drain and source on different nets. The delay hardly moved. In the phase generator deck the smallest gap is 35.2 ps at ff (32 ps before), 45.1 ps at tt and 60.4 ps at ss, and the evaluate window is at least 3.29 ns at every N and corner.
