# Detector mirror ratio and flatness

The first cut gave a mirror ratio of 8.58 for 8 at tt (reference diode drain at 0.196 V, output drain at 0.4 V), and Ipd fell from 37.3 to 31.5 uA as vs went from 0.6 to 0.14 V. The 64-fin diode and the 512-fin output were single short devices in weak inversion, their drains sat at different voltages, and the output went into triode at low vs.

Fix: the reference is a sink stack (16 devices of 128 fins, 160n) whose drain is x, held at vdd/2 by the amplifier, and its gate is the Ipd gate. No diode or PMOS copy sits in the current's path. The detector's output is the same stack with 8 times the fins, and its drain (the tail) sits within 50 mV of vdd/2 at vpivot, so the ratio holds to the stack's output conductance. At tt the bias deck gives a ratio of 7.983 (-0.21%) with the load's drain at vpivot. The pd deck gives 8.002 with an ideal reference, and Ipd within -0.65% and +0.82% of its vpivot value at vlo and vhi.

At ss the pd deck still misses two conditions, which stay open: the ratio is 7.881 (-1.49%) and Ipd at vs = 0.14 V is 8.4% below its vpivot value (tail at 127 mV). Flatness holds there (-1.86% and +1.49%).

At ff the pd deck misses its flatness condition, which is also open. Ipd at vhi is 31.15 uA against 33.10 uA at vpivot (-5.89%), while vlo gives -0.63%, the ratio is 8.006 and the drop at vs = 0.14 V is -1.62%. The vhi point is measured 8 to 10 ns after vs steps up from 0.14 V, so a slow recovery of the stack's inner nodes at -40 C has not been ruled out.
