# Frozen ring without an operating point

The first ring noise run at tt (band 7, gain 7, vc 0.60 V) failed at the bias point half a cycle after the rp1 rising edge, where rp1 and rn1 both sit near mid-swing (0.479 and 0.497 V). Gmin stepping and source stepping failed, then the transient operating point stopped with "timestep too small", and every later noise analysis of the run was lost. The same deck had passed at ss.

Cause: with only the six ring nodes held, the structures behind them still close loops of their own. The output buffers' cross-coupled keepers form a latch between p1 and n1 (0.58 V on p1 at that point), and the divider's first TSPC stage, a toggle loop, then has its clock near its threshold. Neither has a unique operating point.

Fix: the noise deck also holds the six phases p1 to n3 at their transient values, and leaves out the divider stages and the buffer input, which the held phases hide from the ring anyway. All 12 bias points then converge at tt and ss, and the run of 12 noise analyses took 39 s at tt.
