# Ipd matching, third attempt: no lag capacitor, higher gain

This attempt removed the slow mode of the first two by taking the lag capacitor out, and raised Rgain to keep as much of the DC gain as the loop allows.

## What was changed

Starting from the second attempt:

- The lag capacitor is gone and Rgain is 150 k, for a gain near 5.3 at tt.
- The tail diode and its copy are stacks of four 32-fin 80n devices, and Rtail is 100 k.
- The supply-side NMOS switch of the clamp has 96 fins instead of 48, to bring the clamp level back towards vmid.

## Result

Side runs as in the first attempt (Csc as its mean resistor, seeds 1 to 20):

| Corner | sigma(Ipd)/Ipd | Ratio sigma | Reference sigma | Offset of x, sigma | Worst seed | Run folder |
|---|---|---|---|---|---|---|
| tt | 1.57% | 1.37% | 0.65% | 2.29 mV | seed 3, 1.0409 of the mean | `build/bias-match/q-a3-tt` |
| ss | 1.40% | 1.06% | 0.91% | 3.05 mV | seed 3, 1.0335 of the mean | `build/bias-match/q-a3-ss` |

The bias deck failed at every corner.

| Check | tt | ss | ff |
|---|---|---|---|
| Reference error | +0.417% | -0.947% | +1.452% (missed) |
| Mirror ratio error | -0.434% | +1.176% (missed) | -0.547% |
| Settling to 1% | 578.0 ns | 929.3 ns (missed) | 761.3 ns (missed) |
| Drift, 1.0 to 1.1 us | +0.106% (missed) | -0.473% (missed) | +0.202% (missed) |

The runs are in `build/bias-match/a3-bias-tt`, `a3-bias-ss` and `a3-bias-ff`.

## Cause

Without the lag capacitor the DC gain is again that of Rgain, about 5 at tt and 3 at ss, and x settles where Nsource gets its current. A tail set by a resistor follows vdd/R, while the reference follows Csc·fref·vdd, so between tt and ss the tail falls by 18% against the reference and the balance point vg - ampa moves by about 17 mV (+12.6 mV at tt, -4.5 mV at ss). The offset of x was -2.35 mV at tt, +1.51 mV at ss and -3.2 mV at ff (x at 364.29 mV in the deck), which with the switched capacitor's own error of +0.58% at ff puts the reference outside 1%. The beta-multiplier tail of the original cell does little better over the corners. Once the clamp leakage is removed, x sits 1.1 mV below vdd/2 at tt and 4.6 mV below at ss in the bias deck (`build/bias-fix/bias-tt`, `build/bias-match/h2-bias-ss`), and its 5-fin devices are what made the spread over seeds.

A tail that is both well matched and follows Csc·fref over the corners needs either a second switched capacitor, which the model bench's mismatch step cannot run with ref held low, or a DC gain well above 5 with a loop that settles within the fast start. Neither was done.
