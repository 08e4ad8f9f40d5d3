# Window path without an operating point at ss_cold

The window-open path's noise deck places the phase generator alone, holds div, st1 and st2 where the
divider run finds them as the window opens, and holds each node of the path from st0 to phe in
turn at vdd/2, with the nodes before it where the edge leaves them and those after it where they
were.

In the model bench at ss_cold (run folder `build/run-ss_cold`, N = 12, band 12, gain 4,
vc 0.2877 V) the operating point of the second stage (st0d at vdd/2) failed after gmin stepping,
source stepping and the transient operating point, with "trouble with node xnocgen.win", and the
bench printed `failed: jitter at N 12: ngspice run window_noise failed (exit 1, Error)`. The first
stage gave a drive of 29.37 uA. At ss the deck ran through (`build/run-ss`).

Cause: the deck kept the loop bench's 1 Tohm shunts, and at -40 C the decode's static nodes next to
the held ones (win, and xz once win was held) carry only leakage. Holding win, or a nodeset on it,
moved the failure to xz (hand runs in `build/dbg-win`), and more gmin and source steps did not help.

Fix: the edge-path decks (window, latch and buffer) use 10 Gohm shunts. The failing deck then
converged at all four stages. On the ss deck the drives moved by under 2 ppm (the phe stage
56.81517 uA against 56.81507 uA) and the spectra by under 2 ppm.
