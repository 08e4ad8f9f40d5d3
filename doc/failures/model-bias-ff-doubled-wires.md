# Model bench's bias run stopped at ff with doubled wire loads

In the first `make wires` run on commit 3f97c06, the loop bench at ff with every wire load doubled
(`signoff sim signoff/pll.toml loop --corner ff --at wscale=2`) stopped 8 s in, in its model pre-run:
the bias run of the model bench ran out of steps. A copy of that deck, run by hand in each of its
settings, stopped as follows.

| Integration, largest step | Stopped at | Node named |
|---|---|---|
| trap, 80 ps | 10.044 ns | ref_mid |
| trap, 40 ps | 10.044 ns | ref_mid |
| gear, 40 ps | 10.044 ns | ref_mid |
| gear, 10 ps | 2.049 ns | xbias.ltop |
| gear, 5 ps | ran through in 112 s | |

Cause: the two places are the ones the note on the model bench's bias run at ff names, the detector's
single precharge edge at 2 ns (whose latches resolve within 40 ps at ff and -40 C) and the bias's
enable edge at 10 ns. With twice the wire capacitance on the clock and latch nodes, the largest step
that gear holds through them fell from 10 ps to 5 ps. The named node is where Newton gave up, not
where the charge moved: xbias.ltop sits at 10 uV on the unpowered ladder at 2 ns.

Fix: the bias run has a fifth setting, gear with steps of at most 5 ps, tried only when the four
before it stop. The tolerances are the same, and the run gives only the slow quantities the other
settings give. `make wires` was started again on the commit that carries it.
