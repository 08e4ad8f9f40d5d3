# Buffer path held y against x

The output buffer's timing noise is taken stage by stage along the path from inp to out's rising
edge. Each stage's output is held at vdd/2, the nodes before it where the edge leaves them and the
nodes after it where they were before the edge, and the current in the output's source is the
stage's drive.

The first run at ss (side run of `wenmere.noise`'s buffer decks on the bias state of the model
bench's run `build/base-ss`, band 12, gain 8, vc 0.386 V, run folder `build/try-ss`) gave the
stage that drives x only 23.8 uA, against 154.2 uA for the same inverter size in the stage before
it, and the buffer's edge noise integrated flat from 10 kHz to 125 MHz came to 0.2048 ps.

Cause: y follows x through the pass gate that stands in for the inverter on the other side. Held at
its level before the edge (vdd) while x sat at vdd/2, y fed x through the gate against Ni4n, so
the sensed drive was the difference of the two currents, and the stage's noise was referred to
time through that small figure.

Fix: a node listed in `FOLLOWERS` is held with the node before it while that node is the stage, so
the gate carries no current. The same run then gave x 154.2 uA and 0.1135 ps.
