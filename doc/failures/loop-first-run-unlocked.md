# First transistor loop did not lock

The first closed loop on transistors at tt slipped cycles for the whole 250 ns run, with 13 to 15 ring cycles a reference period and vc swinging between 0.15 and 0.68 V. The band search had picked band 6 from ring runs of a few nanoseconds started from zero. The band-segment nodes of the ring settle through 1 M with a time constant of tens of nanoseconds, so those short runs read the ring about 12 % fast, and band 6 could not reach 4 GHz anywhere in the vc range.

Fix: the sweep's first run lasts 30 ns and each later run starts from the previous run's final voltages, and the closed loop starts from the sweep's final state at the chosen band. The loop then locked at band 7.
