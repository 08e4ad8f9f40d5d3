# Ring current filter on the redrawn bias, bias run at ff

The third jitter attempt's ring current filter was put back on the redrawn beta multiplier (80-fin cell with the start-up from a copy of the branch current): `Nivcop` and `Nivcod` copy the vn branch onto vnring, and `Rivco` (400 k) with `Civco` (10 pF) filters it onto the gate of `Nivco`, bypassed by `Nbypass_ivco` while fast is high.

## Failure

The model bench's bias run at ff stopped in each of its four step limits, the last with gear at 10 ps on "trouble with node ref_mid" at 2.040 ns, just after the detector's precharge edge, as in the CI run of the third attempt (`build/s2-ff`).

Cause, as far as it is known: the run is numerically fragile at ff, and whether it passes depends on the bias in ways that carry no current before en rises at 10 ns. The stop falls on the detector's edges, not in the bias. The filter's parts are not the cause by themselves. Taking out `Civco`, `Noffivco`, `Nbypass_ivco`, `Nivcop` or `Noffring` alone, or setting `Civco` to 1 pF or `Rivco` to 1 k, still stopped the run at 2.040 ns, and so did a small change to the filter (`Rivco` 390 k, `Civco` 9.9 pF, `Nbypass_ivco` 15 fins or 0.16 fF on vnf). Moving the gate of `Nivco` back to vn let it run, and so did any one of these changes to the off beta multiplier: `Nbeta1` (with `Nivcod`), `Nbeta2`, or the PMOS pair (with `Nivcop`) at their old fins, or `Rbeta` at its old 14.7 k. The redrawn cell without the filter passes, but with 0.16 fF on vn, `Rsense` at 76 k or `Nivco` at 51 fins it stopped too, once at 0.243 ns on ref with nothing switching. In that run the detector's capture latches and `hit` had started from a balanced operating point near 0.35 V and flipped at 0.24 ns, where in the others they start at the rails. The landed bias passed with each of the same kinds of change (0.16 fF on vn or on kick, `Nivco` at 51 fins). The runs are in `build/dbg2`.

No fix was found in the circuit.

## Fix

The fifth setting of the bias run, gear with steps of at most 5 ps (added for the bias run at ff with doubled wire loads), runs it through in 116.8 s, and the mismatch step at ff then ran every seed (`build/s2main-ff`, on the bench of commit fe0aaef). The tolerances are unchanged. The filter is back in the design with it, and its figures are in the note on ring phase noise with a filtered ring current. The run is still fragile at ff, since the step that passes the detector's edges follows changes that carry no current there.
