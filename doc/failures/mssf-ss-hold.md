# Transfer gate too slow for the real pht, and leaky at ss

At N = 20 the phase generator gives pht only 141 ps at tt and 121 ps at ss, less than the 170 ps that the gate was first sized for. With 22 + 28 fins the pd and mssf deck left 2.5 mV of a 0.47 V step at tt (138 ps) and 38.6 mV at ss (117 ps). At ss, droop plus switch charge also reached 0.54 mV a cycle at vc = 0.23 V, against 0.3 mV.

Fix at tt: 28 + 35 fins, dummies of 15 + 20 fins and gate drivers a quarter stronger. A 0.5 V step now leaves 0.72 mV at tt and 0.02 mV at ff, and droop plus switch charge at tt is 0.22 mV a cycle or less. At ff, though, the switch step at vc = 0.91 vdd rose to 0.39 mV, so the PMOS dummy still needs a new trim for the larger gate (the step is positive, so it needs more fins).

Still open at ss: a 0.42 V step leaves 21.2 mV, and droop plus switch charge is 0.63 mV a cycle at vc = 0.23 V. The droop comes from the PMOS half. From the precharge until vs has fallen about 0.1 V below vdd, its gate and source both sit at vdd, and at 125 C each fin leaks about 5 nA into vc (147 nA for 28 fins at vc = 0.2 V, 91 nA at 0.6 V). The NMOS half leaks under 0.2 nA in all, because its source never falls below vlo. The same PMOS fins carry every transfer that ends above about 0.45 V, where one fin has 15 kohm at ss. Settling 0.5 V to 1 mV in 117 ps needs about 270 ohm, near 57 PMOS fins, while the hold budget allows about 10. Stacked or 40 nm PMOS devices leak about half as much a fin but conduct about half as well, so they do not move the trade. A gate boosted above vdd, or a T-switch whose middle node is driven by a buffer that follows vc, would break it, at the cost of oxide stress or a bias current, and neither is in the design.

## Later fix of the hold

An sram-Vt PMOS half of 56 fins, with 40 NMOS fins and dummies of 24 and 35 fins, leaks about a twentieth as much a fin as the lvt device and conducts about two thirds as well. Droop plus switch charge is now 0.27 mV a cycle or less at ss and 0.28 mV at ff, and the switch step at vc = 0.92 vdd at ff is 0.27 mV. The acquisition residual at ss is still 17 mV, and the note "Large transfer gate against the hold budget" gives the attempts to close it.

## At ss_cold and ff_hot

At ss_cold the worst acquisition residual is 9.626 mV against 1 mV, in the 125 ps that the phase generator leaves there, and the hold is 0.2265 mV a cycle. At ff_hot the residual is 0.1523 mV and the hold 0.2861 mV a cycle, within 0.3 mV. Both come from `tools/run_deck.sh benches/blocks/pd_mssf.sp` at each corner (`build/decks/pd_mssf-ss_cold-temp`, `build/decks/pd_mssf-ff_hot-temp`). The note on block decks that tell the corner by its supply gives the window at these corners.

## On the ring's own input

With the ring's input on vc at gain codes 0 and 15 and the sram-threshold preset PMOS of 4 fins (see "Filter on the ring's own input"), the worst acquisition residual is 24.373 mV at ss and 17.263 mV at ss_cold, both at code 15, against 1 mV, and the hold is 0.2827 mV a cycle at ss and 0.2622 mV at ff_hot (`build/v5`, commit 6905bb3). The heavier node slows the transfer further. Code 0 leaves 18.924 mV at ss and 11.298 mV at ss_cold, and the stand-in load had left 17.31 and 9.626 mV.
