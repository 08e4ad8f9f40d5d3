# Sampling phases and the buffers' threshold offsets

With threshold mismatch (delvtrand, sigma 30 mV/sqrt(nfin), on the interpolator and the ring core at tt), the phase8 bench gives spacing errors of several picoseconds where the nominal devices give 0.48 ps or less. Over seeds 1 to 8 the worst step of each seed is 4.9 to 14.2 ps at 3 GHz and 5.1 to 10.7 ps at 5 GHz, and its duty error 2.0 to 4.9 % and 3.3 to 6.4 %. The largest sigma of one step over the seeds is 7.47 and 5.73 ps (phase8 bench at tt on commit 379c4a7). Every seed runs at its own lock point (vc found again within 0.5 %), so the ring's frequency shift is not the cause.

## Cause

A self-biased stage does not hold its duty at 50 % under an offset. Rfb closes a loop from the first inverter's output to its gate, so the gate settles where the output's mean equals the gate's mean. With a swing at the output near the supply, the output's duty therefore follows the stage's own switching threshold divided by vdd, and an offset of the threshold moves the rising and falling edges apart by that share of the period. With the mixed node's 0.2 V swing at 3 GHz, a 15 mV shift of the threshold gives about 1.5 % of duty and moves each edge by about 2.5 ps. A least-squares fit of the 24 output duty errors of seeds 1 to 3 at 3 GHz on the offsets of each output buffer's own six devices leaves 0.18 % of a 2.07 % rms spread. The coefficients are -0.057 and +0.061 % per mV on the first stage's NMOS and PMOS, 0.028 % per mV (in size) on the second stage and 0.022 % per mV on the driver, so the first stage's 2 and 3 fins dominate. The restoring buffers between the averages and the mixers are built alike and add the same kind of error to the mixers' inputs.

## Fix

No fix is in place. Larger devices cut the error only as the square root of the fin count, so a twentyfold cut needs about 400 times the fins in every buffer. A side run with the first stage of every restoring and output buffer at 16 and 24 fins (8 times) took seed 2 at 3 GHz from 12.88 to 7.08 ps and its duty error from 4.85 to 2.54 %, while the nominal error went from 0.479 to 0.496 ps and the interpolator's power from 349 to 1060 uW, so the size was not kept. The mixed node rises only about 1.4 mV/ps (0.2 V swing behind 190 to 290 ps of mixing time constant), so a buffer whose offset is not fed back into its duty still turns a few millivolts into picoseconds. The next step is a first stage kept linear (a small output swing), so that its feedback finds the crossing rather than the duty, with a faster mixing node of larger swing, or else a per-phase skew trim.
