# Model bench's mismatch step at ff

At ff the model bench stopped in its mismatch step, before the logic ran around the model: "Transient op failed, timestep too small", naming `xbias.enb` and, with more iterations, `xpd.qb` (hand runs at ff, and the CI run of commit 4b3d509). The step swapped Csc for its mean resistor and took the bias from an operating point with en high. Neither `.nodeset` from the bias run's settled nodes nor more gmin and source steps found one, and without the detector the bias alone still had none. A start-up transient instead stopped on the enable edge with trap, and with gear at 100 ps steps.

Cause: the bias has no free operating point with en high at ff (-40 C) that ngspice can reach, so any step built on one fails there.

First fix: the model bench kept the figures that do not need the seeds (lock time and the nominal bandwidth and phase margin) and said that the step failed, so bandwidth and phase margin over seeds had no figure at ff. The loop bench no longer runs the step, because it needs only the nominal codes.

## Second fix

The step no longer needs the free operating point. The bias run now also keeps the detector's nodes at its end, where the detector is in evaluate with its reference low, and each seed's run holds every node of the bias and the detector there for its operating point (`.ic` without `uic`), lets them go and runs 2 us, so that the seed's offsets settle through the amplifier loop and the Ipd filter. Ipd is the mean over the last 200 ns, and the 200 ns before must agree within 0.2 %. No edge falls in the run.

Two forms were tried on the way, in hand runs of the bias run and the step at tt and ff (`build/coord/mm-tt`, `mm-ff` in a worktree of commit 4703620 with the new step):

| Form | tt | ff |
|---|---|---|
| `uic` from the settled nodes, precharge pulse at 2.4 ns, trap | stopped on the precharge edge (2.4 ns) | stopped at 27 ps |
| `uic`, no pulse, gear at 1 ns steps | seeds 2, 3 and 5 stopped near 0.37 ns on `xbias.enb` | seed 1 stopped |
| held operating point, no `uic`, gear at 1 ns steps | all 11 runs, 92 s | all 11 runs, 96 s |

Under `uic` the OSDI devices start with no charge, and the first steps pulled `xbias.enb` from 0 to 0.475 V and `xbias.vn` from 0.279 to 0.400 V; with the held operating point their charges agree with their nodes. The nominal runs read 33.384 uA at tt (ratio 7.992 to the switched reference) and 31.778 uA at ff (ratio 8.003); at ff gear at 1 ns and at 200 ps gave the same current to 5 digits.
