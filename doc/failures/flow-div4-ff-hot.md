# Counter clocks slower than the ring at ff_hot

The flow clocked `div4` at 650 ps and `div` at 1950 ps, set from the fastest ring that the band search meets at tt (5.5915 GHz) and made 10 % faster. With fast devices hot, the search's first step (band 8 at vpivot, gain 8) runs at 6.2286 GHz, in hand runs of the ring bench on the schematic (`signoff sim signoff/pll.toml ring --corner ff_hot` on commits 6319e06 and b508a6f, `build/ring/ff_hot`). That puts `div4` at 642 ps, shorter than its constraint, so the routed counter was never shown to count every edge of the ring that the search meets at ff_hot. A counter that drops counts there reads the ring as slow and drives the search to band 15. The other corners stay below tt's figure, and ss_cold is the slowest at 3.8278 GHz (`build/ring/ss_cold`, same command at ss_cold on commit b508a6f).

Fix: `flow/constraint.sdc` clocks `div4` at 580 ps and `div` at 1750 ps, which is 6.2286 GHz divided by 4 and by 12 and made 10 % faster. The bound on the Gray count into the lock detector follows the `div` period to 1750 ps. No other constraint, derate or flow setting changed, and the RTL is unchanged.

The hand run of `bash flow/run.sh --folder build/flow/div4-580` on commit b508a6f gave 0 route violations, a worst setup slack of 0.0141 ns at the slow library and a worst hold slack of 0.0291 ns at the fast library, with 3410 cells and 435.75 um2 (the 650 ps run gave 0.0492 ns and 0.0298 ns). The worst setup path is still the half-cycle path from `request_sync` on the rising edge of `div4` to the enables of the falling-edge counter, now 290 ps long. The flow repairs to a 50 ps margin and stopped at 14.1 ps, so this path is the one to shorten if the ring gets faster. A falling-edge copy of `request_sync` that enables the falling-edge counter would leave a single flop on the half cycle and keep the count, since its window moves by one falling edge at both ends.
