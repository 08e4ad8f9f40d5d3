# Reference servo ringing in the pd deck at ff

At ff the pd deck gave Ipd 5.9 % low at vhi, and at the ff-slow-rc crossing 76 % low, while vlo, the pivot and 0.14 V were within 2 %. No change in the detector moved these figures.

## Cause

The bench holds the Ipd mirror gate with a bounded source of gain 50 on the drain of its copy of the bias sink stack, and that drain had only 1 pF. The loop's crossover sat near 700 MHz, above the poles of the sixteen-device stack, so it was unstable and rang up from numerical noise. With the detector taken out of the deck (`build/exp/pd/servo-slowrc-ff`) the gate stayed put for 12 ns, then swung between its bounds of 0 and 0.6 V from about 35 ns on, the window in which vhi is read.

## Fix

The stack's drain carries 100 pF, which leaves one dominant pole near 7 MHz. The operating point is unchanged and the gate stays flat through 220 ns (`build/exp/pd/servo2-slowrc-ff`). The deck's pass conditions are unchanged. vhi now reads +0.91 % at ff (`build/fin/pd-ff`).
