# Duty bench stopped short of settling

The duty bench continues each run in segments until the corrector settles. Two faults were met while
it was built (`benches/dcc.py` at tt and ss).

A segment restarted from window averages of the corrector's slow nodes (set with `.ic`) kicked the
output duty by about 1 % at every restart at tt, so seed 1 with a 40 % input never met the settling
test in six 10 ns segments. The averages of the rippling filter and integrator nodes are not a
consistent state. Fix: every segment is a whole number of periods, and the next one starts from the
instantaneous voltage of every node of the buffer and corrector at its end, with the sources in the
same phase.

A settling test on the change between the last two windows (0.02 % over 2 ns) passed at ss while the
loop still had about 0.1 % to go, because its time constant there is about 10 ns. Seed 1 with a 60 %
input read 49.509 % and 49.366 % on the two outputs, against 49.445 % and 49.427 % under the test
below. Fix: the test reads three windows, takes the two steps as an exponential decay and requires
the change still to come to be at most 0.02 % on both outputs.
