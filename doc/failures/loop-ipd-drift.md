# Phase drift from the filtered Ipd gate

A whole-loop run at tt, started with uic from a pre-run of the bias alone (band 8, gain 5, hand run in `build/loop/dev3`), counted 16 ring cycles in every judged period, but the reference delay after div grew by about 4.2 ps a cycle with vc steady at 0.401 V. It read 971.98 ps before the step and 1129.76 ps at the end, 37.01 ps peak to peak over the judged cycles, so the loop was not judged locked and the model comparison refused the response.

Cause: with vc steady the ring is settled, so the drift comes from the discharge of C1, which means a drifting Ipd. The filtered Ipd gate carries the detector's sink stack (16 devices of 1024 fins, about 2.5 pF of gate), and it recovers from any charge put on it through the 150 k filter resistor with a time constant near 450 ns, longer than the whole run. The pre-run had no detector on ipd, and the uic start left the sink stacks at 0 V, so their charge landed on the gate. With the detector in the pre-run but the stacks still free at the start, ipd read 0.34696 V at the first reference edge against 0.31007 V at the end of the pre-run, and the delay still grew by about 1.4 ps a cycle (hand run in `build/loop-fix/short9`).

Fix: the pre-run carries the detector, idle with its phases low and vs held, so its sink stack runs into the dump switch and loads ipd as in the loop. The loop holds every quiet bias and sink node at its pre-run value for the first two reference periods (see the note on the uic start).
