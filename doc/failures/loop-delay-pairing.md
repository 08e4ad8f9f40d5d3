# Step response paired with the wrong divider edge

The first model comparison paired each reference edge with the nearest divider edge. The model, started from a settled delay of 1903 ps at tt, saw the 100 ps step as a jump from 1903 to 1998 ps on the first edge and then to -2002 ps, because a delay past half a reference period (2 ns) is nearer to the next divider edge than to its own.

Fix: each reference edge is paired with the last divider edge at or before it, since that edge opened the window that the reference edge closes. The lock verdict, the drift before the step and the comparison all use this delay.
