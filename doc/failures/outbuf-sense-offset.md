# Corrector input offset at ss

The first mismatch run of the corrector's input offset (`benches/dcc.py`, 200 seeds, delvtrand at 30
mV/sqrt(nfin)) gave a sigma of 2.736 mV at ss, so the mean plus four sigma came to 0.828 % of duty
at 0.665 V against the 0.8 % that the duty budget allows the sense offset. Rerun with offsets on one
group of devices at a time (the same offset deck), the 512-fin input pair gave 1.959 mV, the 64-fin
mirror load 1.662 mV and every other device 0.291 mV.

Cause: the degenerated mirror only divides its own offset by about three, and 64 fins carry 3.75 mV
of threshold sigma each, so the load added almost as much as the pair.

Fix: the mirror devices `Nma` and `Nmb` have 256 fins, and the output device `Ncs` has 1024 fins, so
it still replicates four mirror halves and m rests at d1. The same run gives a sigma of 2.287 mV at
ss (0.756 mV of it from the mirror) and 0.729 % at four sigma. Note that at ss the larger mirror
works at about 60 mV of source-gate voltage, below saturation, so m rests 7 mV above d1 and the
nominal offset moves from -0.05 to -0.58 mV (0.04 % of duty).
