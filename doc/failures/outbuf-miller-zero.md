# Right-half-plane zero made the corrector oscillate

The degenerated output stage had a low gm, which put the Miller zero near crossover.

Fix: four times the output-stage gm and a 9 k zero-cancelling resistor.
