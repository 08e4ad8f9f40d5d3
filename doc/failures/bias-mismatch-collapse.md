# Bias collapses on some mismatch seeds

With the parked reservoir clamp, the model bench's mismatch step in the CI run of that version (clean clone, `signoff run signoff/pll.toml`) gave Ipd/nominal of 1.0008, 1.0247, 0.2530, 0.9809, 0.9800, 0.9185, 1.0044, 1.0459, 0.8310 and 1.0650 over seeds 1 to 10 at tt, and 0.2039 and 0.7813 for seeds 3 and 9 at ss. Seed 3 alone puts the worst bandwidth at 1.807 MHz at tt and 1.401 MHz at ss, and sigma(Ipd)/Ipd at 24.05 % and 26.04 %. A side run of the same step on the same cells, whose seeds draw in another order because the netlist's cells came in another order, gave 1.96 % at tt and 2.32 % at ss with no collapse, and an earlier side run of the amplifier reworks saw seed 19 of 20 fall to 14 % of the mean.

Cause, as far as it is known: the step replaces Csc by its mean resistor and takes the bias from an operating point with en high, so the start-up circuit never runs. On some draws the operating point lands in a low-current state of the beta multiplier and the amplifier loop around x. It is not known yet whether the cell reaches that state from enable, since the start-up transient with mismatch (`benches/ipd_mismatch.py`) stopped on a time step too small at seed 2.

This failure is open. The step needs either a start-up transient for each seed (about 5 minutes a seed at tt) or a bias whose only operating point with en high is the wanted one. Until then the bandwidth row's worst seed and the Ipd mismatch are listed.

## The step from the bias run's nodes

The mismatch step now starts each seed from an operating point held at the nodes where the bias run ended, lets them go and runs 2 us (see the note on the mismatch step at ff), instead of taking the free operating point with en high. Hand runs of the bias run and the step on this version's cells (`build/coord/mm-tt`, `mm-ss` and `mm-ff` in a worktree) gave:

| Corner | Ipd/nominal, seeds 1 to 10 | sigma(Ipd)/Ipd | Ratio sigma |
|---|---|---|---|
| tt | 0.9849, 1.0394, 1.0325, 1.0313, 1.0013, 1.0320, 1.0140, 0.9903, 1.0133, 1.0340 | 1.96 % | 1.26 % |
| ss | 0.9873, 1.0365, 1.0263, 1.0362, 1.0034, 1.0496, 1.0120, 0.9882, 1.0109, 1.0496 | 2.32 % | 1.00 % |
| ff | 0.9819, 1.0463, 1.0411, 1.0298, 0.9983, 1.0279, 1.0174, 0.9949, 1.0177, 1.0298 | 2.09 % | 1.63 % |

No seed collapses from that start, and seed 3 sits at +3.3 % at tt. So the low-current state of seed 3 (and the -17 % of seed 9) came from the free operating point, which on those draws lands away from the state that the bias holds once running. Whether the cell can fall into the low state from enable is still not known: a start-up transient with mismatch for each seed is not run (about 5 minutes a seed at tt). The spread itself is over the 2 % aimed at by the review at ss and ff (listed as `ipd_mismatch`).

## The collapse is real: seed 3 in the sign-off's draw at ss

In the clean-clone CI run of commit f17c351, the step from held nodes stopped at ss on seed 3: its Ipd moved +0.657 % between the last two 200 ns windows. The sign-off's netlist holds the cells in another order than a hand session's, so its seed 3 is another draw than the hand runs' seed 3 above. The same deck run for 8 us by hand (`build/coord/ss-seed3`) shows where it goes:

| Time after release | Ipd | x | vn | vg | vgate |
|---|---|---|---|---|---|
| 0 (held) | | 0.3293 V | 0.2729 V | 0.3811 V | 0.3075 V |
| 10 ns | 36.00 uA | 0.3298 V | 0.1585 V | 0.5044 V | 0.2589 V |
| 0.5 us | 7.51 uA | 0.3955 V | 0.1585 V | 0.4897 V | 0.2215 V |
| 2.9 us | 6.95 uA | 0.5467 V | 0.1585 V | 0.4811 V | 0.2254 V |
| 7.5 us | 6.98 uA | 0.5877 V | 0.1585 V | | |

Cause: on this draw the beta multiplier leaves the held state within 10 ns and settles at vn = 0.1585 V, a second operating point at a small fraction of its design current, which the start-up circuit does not catch because its sense device, gated by vn, still holds the kick off there. The amplifier's tail, mirrored from vn, then carries too little current to pull vg down, the source stack turns off, vgate falls and x climbs toward vdd on the reference current, and Ipd ends at about 19 % of nominal. The beta multiplier's devices are 5 fins each, so 30 mV/sqrt(nfin) gives 13 mV of threshold spread on each of its mirrors, which in weak inversion moves the branch ratio that sets its operating point by tens of percent.

Fix, not applied: a beta multiplier drawn larger (the third jitter attempt drew it 16 times larger, which cuts this spread by 4, but stopped the model bench's bias run at ff; see the note on ring phase noise with a filtered ring current) and a start-up that senses the branch current rather than vn. The step now runs 4 us, so that a draw which falls settles before its two windows are compared (the same deck at 4 us moved 0.03 % between them), and such a seed gives its figure: the bandwidth row is listed with a worst seed near 2 MHz at ss.

The same draw falls at tt as well: seed 3 of the sign-off's draw moved +0.446 % between the windows at 2 us in that CI run, and its deck run for 4 us by hand (`build/coord/tt-seed3`) settles at 8.435 uA against 33.384 uA nominal, 25 % of it, with 0.02 % between the last two windows. At ff the same seed moved +0.546 % at 2 us in that run, and settles at 4 us at 12.584 uA against 31.778 uA nominal, 40 % of it (`build/coord/ff-seed3`).

## Fix

The beta multiplier is drawn 16 times larger at the same current density (`Nbeta1`, `Nbetap1` and `Nbetap2` 80 fins, `Nbeta2` 640 fins, `Rbeta` 918.75 ohm), so vn and the mirrored currents stay where they were and the threshold spread of each mirror falls from 13 mV to 3.4 mV. The start-up no longer looks at vn. `Nstartsense`, a 16-fin copy of `Nbetap2`, puts the branch current on `Rsense` (75 k), and an inverter from `ltop` turns that into `kick`. `kick` is high, and `Nstartkick` (16 fins) pulls vn up, whenever the copy carries less than about 20 % (ss) to 40 % (ff) of its design current, whatever vn is in that state.

The bias deck met every check at each corner.

| Corner | `ivco_ua` | `startup_ns` | `settle_ns` | `ipd_drift_pct` | `power_uw` | Run |
|---|---|---|---|---|---|---|
| tt | 49.918 | 0.135 | 446.8 | 0.0021 | 126.7 | `build/bias-tt` |
| ss | 55.696 | 0.205 | 637.0 | -0.0933 | 133.0 | `build/bias-ss` |
| ff | 50.214 | 0.075 | 331.1 | 0.0032 | 134.9 | `build/bias-ff` |

The start-up figure is now a fraction of a nanosecond, because `kick` is high the moment `ltop` rises. At tt `kick` falls 0.18 ns after en, with vn peaking at 0.300 V and ivco at 77.7 uA for a fraction of a nanosecond (`build/peak-tt`). The bias draws about 0.11 mW more than before, almost all of it in the larger beta multiplier.

The model bench's bias run and mismatch step were run by hand on cells and headers written as `signoff sim` writes them (the cells of bench model in the sign-off's order, the corner's vdd, temperature and passive scales, `.option seed=1`), so the seeds draw the sign-off's offsets. The landed cell on that draw gave seed 3 at ff as 0.3960 of a nominal 31.778 uA, as in the CI run, so the draw is the same (`build/landed-ff`). The bias run at ff passed with gear at 10 ps, as it did with the landed cell.

| Corner | Nominal Ipd | Ipd/nominal, seeds 1 to 10 | sigma(Ipd)/Ipd | Ratio sigma | Run |
|---|---|---|---|---|---|
| tt | 33.370 uA | 0.9929, 1.0224, 0.9995, 0.9792, 0.9976, 0.9712, 0.9881, 0.9867, 0.9426, 1.0375 | 2.62 % | 2.25 % | `build/mm-tt` |
| ss | 34.216 uA | 0.9954, 1.0208, 0.9972, 0.9781, 1.0132, 0.9724, 0.9943, 0.9846, 0.9558, 1.0404 | 2.47 % | 1.78 % | `build/mm-ss` |
| ff | 31.766 uA | 0.9878, 1.0234, 1.0026, 0.9743, 0.9859, 0.9700, 0.9809, 0.9910, 0.9316, 1.0389 | 2.95 % | 2.88 % | `build/mm-ff-hit` |

No seed falls at any corner, and seed 3 sits within 0.3 % of nominal. At ff, seed 6 of the unchanged step stopped on its first time point for a reason outside the bias (see the note on the detector's spare output in the mismatch step at ff). The ff row holds the detector's `hit` output at vdd in every run, which moves no other seed: seeds 1 to 5 and 7 to 10 read the same to four digits in the unchanged step (`build/mm-ff`, `build/mm-ff-rest`). The spread is still over the 2 % aimed at for `ipd_mismatch`, because the amplifier's offset and the sink stacks now set it.

The whole model bench ran by hand in the same way at each corner. The bandwidth and phase margin over seeds are the worst of the 10 seeds, as the rows take them.

| Corner | `bw_mhz` | `bw12_mhz` | `bw20_mhz` | `pm_deg` | `bw_nominal_mhz` | `jitter_ps` | Run |
|---|---|---|---|---|---|---|---|
| tt | 8.284 | 9.233 | 9.213 | 71.96 | 9.035 | | `build/s1-model-tt` |
| ss | 9.141 | 8.747 | 10.8 | 70.94 | 9.779 | 3.942 | `build/s1-model-ss` |
| ff, `hit` held | 8.588 | 8.183 | 11.44 | 71.21 | 9.539 | | `build/s1hit-model-ff` |

At ff the unchanged bench stopped its mismatch step on seed 6, as above, so it gave the nominal figures (9.539, 9.076 and 10.8 MHz) and no `bw_mhz` (`build/s1-model-ff`). The ff row comes from a copy of the bench that holds `hit`. The larger cell also lowers the ring's noise, as in the third jitter attempt, and the jitter estimate at ss is 3.942 ps against 4 ps, of which 3.197 ps comes from the ring and 2.071 ps from the bias.

The ring bench at ss gave f_low 1.7448 GHz, f_high 5.1218 GHz, overlap 18.8693 % and f_search_max 4.8789 GHz (`build/s1-ring-ss`), within 0.1 % of the landed ring's except the overlap, which is 0.13 points higher.

## ss_cold and ff_hot

In the `signoff sim` runs of the model bench on commit 50f5309, the step gave sigma(Ipd)/Ipd of
6.07 % at ss_cold (nominal 33.956 uA, ratio sigma 2.45 %) and 1.99 % at ff_hot (nominal 32.470 uA,
ratio sigma 2.19 %). At ss_cold seed 9 sits at 0.8326 of nominal and seed 3 at 0.9328. Seed 9's
switched reference carries 3.608 uA against 4.248 uA nominal, while its ratio to it (7.835 against
7.994) stays within the spread, so on that draw the amplifier holds x about 48 mV higher than
nominal, far beyond its 2.1 mV offset sigma. That draw has not been run further. At ss_cold only N = 12 locks, and seed 9 puts its worst bandwidth at 5.641 MHz (nominal
7.242 MHz), which no row judges.
