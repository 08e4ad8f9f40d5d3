# No operating point at -40 C

The bias deck stops at ff in its operating point: gmin stepping, source stepping and the transient operating point all fail, and every node ends as nan ("timestep too small; trouble with node ref"). The same deck finds its operating point at ff with the temperature set to 25 C and fails at tt with -40 C, where `.options rshunt=1e10` lets it converge. The first-cut bias passes at ff in the same bench.

This failure is open, and the bias deck has no ff figures. Its cause is not isolated. Shunts of 10 G on every internal node of the bias alone do not help, and neither does replacing each series stack by a single device, so the next step is to shunt the bench's nodes and the load stack one group at a time.
