# Impulse-sensitivity transients over their run budget

The first reference run of the ring (ss, 24 kicks planned five cycles apart, 39.6 ns at a 1 ps step limit) took 270 s, and the kicked run would have taken as long. The noise section may use about 4 CPU-minutes a corner.

Cause: the deck carries the real bias, the ring and its loads, about 250 transistors, and the step limit set the time steps.

Fix: 20 kicks four cycles apart from a 3 ns warm-up, and a 2 ps step limit (125 steps a cycle at 4 GHz). Over the last 40 cycles of the reference run the period then spread by 2.7 fs peak to peak at ss and 5.2 fs at tt, well below the 0.1 to 1.2 ps shifts that the kicks give. The reference and kicked runs took 78.8 s and 129.0 s at ss and 76.7 s and 88.3 s at tt, on a shared machine. The node noise is taken at the kicked node alone, and the other five nodes take it shifted by their delay (0.167, 0.338, 0.503, 0.667 and 0.838 of a cycle at ss, within 0.003 of the ideal sixths). On the earlier run at ss that sensed all six nodes, taking rp1 alone and shifting it moved S_phi at 1 MHz by 0.13 dB.
