# Trim targets from the measured detector gain

With the bias's Csc drawn at twice its size (the fault patch), the model bench at tt measured Ipd = 69.5 uA against 37.1 uA, and the Delta-count targets that the model computed from that Ipd fell from 99 and 91 to 54 and 49 at N = 16. The trim then needed half the ring's gain, ran out of gain code and reported "gain code saturated" at N = 12, 16 and 20, so the fault showed as a calibration failure and not as the bandwidth error that it is.

Cause: targets computed from the measured Ipd trim out every error of the detector gain, which the chip cannot do, because its registers are written before it runs and it has no way to measure Ipd.

Fix: the bench sets the targets from the design's detector gain, M (vdd/2) fref Csc over C1 with M = 8, Csc = 50 fF and C1 = 200 fF, and prints the targets from the measured gain beside them. With those targets the same fault run locks at band 8, gain 5 and gives a nominal bandwidth of 25.3 MHz (10.6 MHz without the fault).
