# Corrector noise without its loop

The duty corrector's noise is referred to its out input by a `.noise` run with out and outb at
50 % duty and the trim control kept at its level through a large inductor. A noise v referred to
out moves the duty by v/(2 vdd) while the duty loop follows it, and the rising edge by half of the
change of the high time.

The first reduction applied that transfer at every offset, as a bound. At ss (run folder
`build/try-ss`, the same side run as in `noise-buffer-pass-gate.md`) it gave 39.83 nV/rtHz at
1 MHz referred to out and 0.2359 ps integrated flat from 10 kHz to 125 MHz, more than the buffer's
own stages. The referred noise rises with frequency, since the gain from out to the trim control
falls, so the bound grew where the loop no longer follows.

Cause: above the duty loop's bandwidth the integrator does not pass the noise to the trim control,
and the bound left that out.

Fix: the loop gain |L| is taken from the ratio of the noise at the trim control to the referred
noise (the gain from out to vctl) times 2 vdd and the trim's duty slope, measured by two buffer
transients at vctl 20 mV either side of its level. The transfer is |L|^2/(1 + |L|^2). At ss the
slope was -0.1710 % a mV, |L| fell through 1 near 15.8 MHz, and the corrector gave 0.0612 ps
integrated flat.
