# Noise spectra written from the wrong plot

The first detector noise run (ss) failed with "no such vector onoise_spectrum" at its `wrdata`, after a clean operating point and noise sweep.

Cause: every ngspice noise analysis makes two plots, the spectral densities first and the integrated noise second, and leaves the second one current. The spectrum is therefore not found by name.

Fix: the decks set the plot before each `wrdata`. The k-th noise analysis of a run writes its spectrum from plot noise(2k - 1), and `setplot const` follows, so the next analysis numbers its plots the same way.
