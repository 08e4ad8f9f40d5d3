# Reference current high from switch capacitance

With Csc drawn at 49.5 fF, the sink stack carried 4.478 uA against the expected 4.375 uA (+2.36%) at tt in the bias deck. About 0.2% of that came from x sitting 0.8 mV below vdd/2. The rest came from about 1.6 fF of switch and wire capacitance on sctop, which swings between vdd and x with Csc.

Fix: Csc is drawn at 48.4 fF. The reference error is +0.38% at tt.
