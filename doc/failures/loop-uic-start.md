# Whole loop started with uic

The operating point of the whole loop on transistors still fails at tt. After gmin and source stepping ngspice reports a time step too small in the operating point (hand run in `build/loop-fix/op`, band 8, gain 5, vc 0.3479 V).

Workaround: the loop bench tries the operating point first and, when it fails, starts every loop run with uic. It prints that it did, and `uic_start = 1`. The start sets vc, vs and the two sides of the ring's first stage (rp1 1 mV above rn1, both near vdd/2) by `.ic`, and every other node starts at 0 V. Earlier runs started the buffered phases p1 and n1 50 mV inside the rails instead, which pushed the ring apart harder than any real imbalance.

With uic, ngspice keeps an `.ic` value only on a node that has a capacitor of its own. The bias's amplifier and the sink stacks of the bias and the detector therefore started from 0 V, and their charge lifted the filtered Ipd gate from 0.3101 V to 0.3470 V within 2 ns (tt, band 9, gain 0, hand run in `build/loop-fix/short9`). So the bench also holds every bias and sink node that was quiet at the end of the pre-run through a 10 ohm switch to its pre-run value, and opens the switches after two reference periods (8 ns), when the ring, divider, phase generator and filter are running. The judged cycles come long after that.

Held through the operating point, the ring's first-stage sides break the ring's own loop, and ngspice then finds an operating point of the whole loop at tt. A loop bench run that started from it (`signoff sim signoff/pll.toml loop --corner tt`, `build/signoff-loop-tt-op`, schematic, `uic_start = 0`) locked, with a spur of -82.25 dBc, 2.444 mW and `step_error_pct` 4.617 %, and ipd moved 35.9 uV, vc 1.792 mV and the phase 5.69 ps over the 20 ns before the step. The same run with uic (`build/signoff-loop-tt`) gave -79.83 dBc, 2.443 mW and 2.554 %, with 26.5 uV, 1.292 mV and -4.07 ps. A point that exists only while the ring is held is not the loop's own, so the bench tries the operating point without the ring's sides and sets them only for the runs themselves. Without them the operating point still fails at tt, as it did with p1 and n1 held (hand runs in `build/exp/loopop`).

This is not the operating-point start that the design review asks for in F1, so F1 stays open until every device has a DC path and the whole loop has an operating point.
