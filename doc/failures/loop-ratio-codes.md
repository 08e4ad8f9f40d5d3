# Loop at N = 12 and 20 started from the codes of N = 16

The first runs of `make -j2 ratios` on commit 7e7c3fe (loop bench at tt, N = 12 and N = 20, each from the
model bench's codes) did not lock: the ring ran 16 cycles a reference period in both, the reference
delay after the divider edge moved by 2214 and 4000 ps peak to peak over the last 10 periods, and the
spur was -24.9 and -21.88 dBc (`build/ratios/loop-tt-n12`, `loop-tt-n20`).

Cause: the model bench found the lock points of all three ratios (band 4, gain 4, vc 0.5107 V at
N = 12; band 12, gain 5, vc 0.5071 V at N = 20) but returned only N = 16's (band 9, gain 5), and the
loop bench took those for every ratio, so the ring started near 4.09 GHz with the divider set to 12
or 20. The earlier three-ratio runs had been given their codes by hand, so they never met this.

Fix: the model bench returns the lock point of each ratio, and the loop bench picks the one for its N
(`ratio_codes`, with a test), falling back to the ring table only where the logic found no lock at
that ratio.
