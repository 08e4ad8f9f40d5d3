# Whole loop started with uic

The operating point of the whole loop on transistors still fails at tt. After gmin and source stepping ngspice reports a time step too small in the operating point (hand run in `build/loop-fix/op`, band 8, gain 5, vc 0.3479 V).

Workaround: the loop bench tries the operating point first and, when it fails, starts every loop run with uic. It prints that it did, and `uic_start = 1`. The start sets vc, vs and the two sides of the ring's first stage (rp1 1 mV above rn1, both near vdd/2) by `.ic`, and every other node starts at 0 V. Earlier runs started the buffered phases p1 and n1 50 mV inside the rails instead, which pushed the ring apart harder than any real imbalance.

With uic, ngspice keeps an `.ic` value only on a node that has a capacitor of its own. The bias's amplifier and the sink stacks of the bias and the detector therefore started from 0 V, and their charge lifted the filtered Ipd gate from 0.3101 V to 0.3470 V within 2 ns (tt, band 9, gain 0, hand run in `build/loop-fix/short9`). So the bench also holds every bias and sink node that was quiet at the end of the pre-run through a 10 ohm switch to its pre-run value, and opens the switches after two reference periods (8 ns), when the ring, divider, phase generator and filter are running. The judged cycles come long after that.

This is not the operating-point start that the design review asks for in F1, so F1 stays open until every device has a DC path and the whole loop has an operating point.
