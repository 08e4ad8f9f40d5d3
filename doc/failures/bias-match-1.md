# Ipd matching, first attempt: resistor-fed tail and a lag capacitor

The amplifier that holds x at vmid took its tail from the 5-fin beta multiplier through a 4-fin device, so one seed in three moved the tail by tens of percent, and with a gain near 5 the amplifier turned that into an offset of x of several millivolts. In a side run of the original cell at tt (Csc as its mean resistor) the tail of one seed fell from 3.87 uA to 0.40 uA and x moved 273 mV.

## What was changed

- The tail is fed from the header through a 100 k resistor into a diode of two 16-fin 80n devices, and copied by an equal stack, so it no longer depends on the beta multiplier.
- The input pair is 400 fins at 80n instead of 20n.
- A 4 pF capacitor is placed in series with Rgain, so the amplifier keeps its gain of about 5 above 0.4 MHz and has its full open-loop gain at DC.

## Result

The side runs replace Csc by its mean resistor 1/(Csc fref), hold ref low, and read Ipd on the detector's output stack after a 3 ns transient from the operating point, with `with_mismatch` on the bias and pd cells (30 mV/sqrt(nfin), seeds 1 to 20), which is the method of the model bench's mismatch step.

| Corner | sigma(Ipd)/Ipd | Ratio sigma | Reference sigma | Offset of x, sigma | Worst seed | Run folder |
|---|---|---|---|---|---|---|
| tt | 1.50% | 1.12% | 0.94% | 3.26 mV | seed 10, 1.0266 of the mean | `build/bias-match/q-a1-tt` |
| ss | 1.71% | 1.17% | 0.97% | 3.18 mV | seed 3, 0.9614 of the mean | `build/bias-match/q-a1-ss` |

The nominal offset of x was -0.13 mV at tt and +0.30 mV at ss, so the DC gain removed the balance error of the pair against Nsource at both corners.

The bias deck failed. At tt (`build/bias-match/a1-bias-tt`) Ipd settled to 1% only after 859.9 ns, drifted by +0.338% from 1.0 to 1.1 us, and the mirror ratio was -1.243% off, because ipd still trailed vgate through the filter. At ss (`build/bias-match/a1-bias-ss`) the reference was +7.369% high, settling took 856.7 ns and the drift was -0.327%. The reference error at ss is the clamp leakage described in the note on the reference and drift at ss, and it is also present in the original cell.

## Cause

The lag capacitor leaves a slow closed-loop mode near its zero. Whatever balance error the gain-5 loop leaves at the end of the fast start is removed only over several hundred nanoseconds, and vgate is still moving after the filter bypass opens.
