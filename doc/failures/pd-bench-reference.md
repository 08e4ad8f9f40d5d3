# Bench reference at a false operating point

The pd deck first held the detector's mirror gate with an ideal gain of 200 on the drain of the reference sink. The operating point came out with the gate near 2 V and the sink drain at 0.36 V, and Ipd read 416 uA (tt). At that gate voltage gate tunnelling feeds the drain, so the loop latched.

Fix: the bench source is bounded to 0 to 0.6 V and centred on 0.3 V.
