# Ring current filter on the redrawn bias, bias run at ff

The third jitter attempt's ring current filter was put back on the redrawn beta multiplier (80-fin cell with the start-up from a copy of the branch current): `Nivcop` and `Nivcod` copy the vn branch onto vnring, and `Rivco` (400 k) with `Civco` (10 pF) filters it onto the gate of `Nivco`, bypassed by `Nbypass_ivco` while fast is high.

## Figures

The bias deck met every check at each corner.

| Corner | `ivco_ua` | `startup_ns` | `settle_ns` | `ipd_drift_pct` | `power_uw` | Run |
|---|---|---|---|---|---|---|
| tt | 49.898 | 57.5 | 446.8 | 0.0021 | 181.7 | `build/s2-bias-tt` |
| ss | 55.683 | 67.2 | 637.0 | -0.0932 | 192.0 | `build/s2-bias-ss` |
| ff | 50.182 | 46.5 | 331.1 | 0.0032 | 192.4 | `build/s2-bias-ff` |

The model bench at ss (headers and cells as `signoff sim` writes them, `build/s2-model-ss`) gave a jitter estimate of 3.800 ps against 4 ps, of which 3.019 ps came from the ring with its nodes' correlation kept and 2.072 ps from the bias. Its worst bandwidth over the 10 seeds was 9.006 MHz at N = 16, 10.670 at 12 and 9.285 at 20, with sigma(Ipd)/Ipd at 2.54 %. The ring bench at ss gave f_low 1.7449 GHz, f_high 5.1231 GHz, overlap 18.8394 % and f_search_max 4.8797 GHz (`build/s2-ring-ss`).

## Figures

The bias deck met every check at each corner.

| Corner | `ivco_ua` | `startup_ns` | `settle_ns` | `ipd_drift_pct` | `power_uw` | Run |
|---|---|---|---|---|---|---|
| tt | 49.898 | 57.5 | 446.8 | 0.0021 | 181.7 | `build/s2-bias-tt` |
| ss | 55.683 | 67.2 | 637.0 | -0.0932 | 192.0 | `build/s2-bias-ss` |
| ff | 50.182 | 46.5 | 331.1 | 0.0032 | 192.4 | `build/s2-bias-ff` |

The model bench at ss gave a jitter estimate of 3.800 ps against 4 ps, of which 3.019 ps came from the ring with its nodes' correlation kept and 2.072 ps from the bias (`build/s2-model-ss`). The ring bench at ss gave f_low 1.7449 GHz, f_high 5.1231 GHz, overlap 18.8394 % and f_search_max 4.8797 GHz (`build/s2-ring-ss`). The filter's devices shift the sign-off's draw onto other offsets, and on that draw no seed fell at any corner.

| Corner | Ipd/nominal, seeds 1 to 10 | sigma(Ipd)/Ipd | Run |
|---|---|---|---|
| tt | 1.0107, 1.0164, 1.0238, 0.9927, 0.9909, 0.9736, 0.9999, 0.9982, 0.9296, 1.0193 | 2.77 % | `build/s2main-tt` |
| ss | 1.0231, 1.0280, 1.0206, 1.0007, 0.9914, 0.9792, 1.0208, 0.9924, 0.9455, 1.0107 | 2.54 % | `build/s2-model-ss` |
| ff | 1.0012, 1.0124, 1.0299, 0.9841, 0.9903, 0.9671, 0.9889, 1.0056, 0.8955, 1.0273 | 3.85 % | `build/s2main-ff` |

## Bias run at ff

On the bench as this branch started (commit 3f97c06), the model bench's bias run at ff stopped in each of its four step limits, the last with gear at 10 ps on "trouble with node ref_mid" at 2.040 ns, just after the detector's precharge edge, as in the CI run of the third attempt (`build/s2-ff`).

Cause, as far as it is known: the run is numerically fragile at ff, and whether it passes depends on the bias in ways that carry no current before en rises at 10 ns. The stop falls on the detector's edges, not in the bias. The filter's parts are not the cause by themselves. Taking out `Civco`, `Noffivco`, `Nbypass_ivco`, `Nivcop` or `Noffring` alone, or setting `Civco` to 1 pF or `Rivco` to 1 k, still stopped the run at 2.040 ns, and so did a small change to the filter (`Rivco` 390 k, `Civco` 9.9 pF, `Nbypass_ivco` 15 fins or 0.16 fF on vnf). Moving the gate of `Nivco` back to vn let it run, and so did any one of these changes to the off beta multiplier: `Nbeta1` (with `Nivcod`), `Nbeta2`, or the PMOS pair (with `Nivcop`) at their old fins, or `Rbeta` at its old 14.7 k. The redrawn cell without the filter passes, but with 0.16 fF on vn, `Rsense` at 76 k or `Nivco` at 51 fins it stopped too, once at 0.243 ns on ref with nothing switching. In that run the detector's capture latches and `hit` had started from a balanced operating point near 0.35 V and flipped at 0.24 ns, where in the others they start at the rails. The landed bias passed with each of the same kinds of change (0.16 fF on vn or on kick, `Nivco` at 51 fins). The runs are in `build/dbg2`.

No fix was found in the circuit. The fifth setting of the bias run, gear with steps of at most 5 ps, added on the main line for the bias run at ff with doubled wire loads (commit fe0aaef), runs it through in 116.8 s with the tolerances unchanged (`build/s2main-ff`).

## Model bench at ff

With that setting the whole model bench at ff ran, but its ring was about 7 % slow in every band (band 0 at vpivot 2.8872 GHz against 3.1008 GHz without the filter), so the logic locked at N = 16 with a bandwidth of 14.14 MHz against 8 to 12 MHz and did not lock at N = 12 or 20 ("ring too slow at vhi", `build/s2main-model-ff`). At tt the same bench gave 9.129, 8.085 and 8.947 MHz at N = 16, 12 and 20 (`build/s2main-model-tt`).

Cause: the ring measurements take the bias's nodes from its operating point with en high, which does not exist at ff, and there from the end of a 20 ns start-up from zero. The filter takes 46.5 ns to bring ivco to 90 % at ff, because the copy's 80 uA must charge `Civco` to vn, so at 20 ns the ring's current is still low.

Fix, not applied: the filter must settle within that 20 ns start at ff, which needs more current in the copy or a smaller `Civco` (5 pF was estimated at 3.92 ps), or the bench must take the ring's bias from its own settled bias run. The filter stays out of the design. The redrawn cell without it gives 3.942 ps at ss (see the note on the bias collapse).
