# Band plates settled in 65 ns

With the ring on the real bias and its top-level loads (tt, band 8, gain 8, vc at vpivot), the frequency crept from 4.057 GHz at 3.5 ns to 4.085 GHz at 60 ns, 0.7 % in all, and was still moving. After a vc step from 0.42 to 0.63 V it drifted by a further 0.25 % over the next 5 ns. The mean voltage of the segment plates (sx, sy) moved towards vbot over the same time.

The plates were biased through 1 M to vbot, which with a 65 fF plate is a 65 ns time constant. Each change of the ring's mean node voltage (start-up, a band change, a vc or gain step that moves vbot) kicks the plates, and the on-resistance of the segment switches follows the plate voltage, so the frequency settled with the plates. A band search that counts 32 ns after a band change would read a frequency still on the move.

Fix: the plate and stack resistors are 10 k, 7 times the reactance of the largest plate at 2 GHz, which puts the time constant near 0.7 ns. The frequency is now within 0.02 % 2 ns after a vc or gain step (band 8, tt), and the ring bench allows 2 ns after each step and 2.5 ns after start-up.
