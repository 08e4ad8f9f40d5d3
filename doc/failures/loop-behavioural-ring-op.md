# Behavioural ring without an operating point

The settling run of the two-run form uses the behavioural ring, whose quadrature nodes x and y hold only capacitors and behavioural current sources. The operating point of the loop found no DC path there and stopped with a singular matrix at `xpll.xring.x` (tt, `build/loop/tt`).

Fix: the bench holds x at 1 V and y at 0 V through the operating point, which also starts the oscillation at full amplitude when they are released.
