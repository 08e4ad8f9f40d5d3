# Settling run stopped at 5 ps steps

The settling run of the two-run form was first given 5 ps steps at most, since its behavioural ring is a smooth sinusoid and 50 steps a cycle would resolve it. At tt it stopped 4.93 ns into the run with a time step too small at refm, the node between the two reference buffer inverters. The same deck with 2 ps steps at most runs through.

Fix: every closed-loop run takes 2 ps steps at most, the settling run included.
