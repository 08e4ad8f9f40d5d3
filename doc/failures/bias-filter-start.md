# Large Ipd filter with a high-gain reference amplifier

This attempt raised the Ipd gate filter and the gain of the amplifier that holds x at vdd/2 together. The filter was meant to cut the filter's own kT/C and the branch noise, and to keep the amplifier's noise (its input noise times omega Cres) off ipd above the filter pole.

## What was changed

- Cres is 40 pF and Rgain 1.2 M, for a DC gain of 15 to 30 from x. The input pair is 80n long.
- The diode on vgate is a stack of four devices instead of sixteen, so Nsource (one 56-fin 160n device) runs four times the sink current.
- While fast is high, a copy of Nsource and of the diode at three times their size is switched onto vgate, so vgate keeps its pole above the loop's crossing with Cfilter on it.
- Cfilter is 60 pF and Nbypass 16 fins. The clamp resistors are 1.25 k and the header 64 fins.

## Result

The reference met its check at tt and ss (-0.057 % and +0.127 %, x within 1.1 mV of vdd/2), but ipd held the wrong level.

| Corner | Ratio error | Drift, 1.0 to 1.1 us | Settling to 1 % | Run |
|---|---|---|---|---|
| tt | -5.678 % (missed) | +0.121 % (missed) | 474.3 ns | `build/a0/bias-tt` |
| ss | +4.211 % (missed) | -0.067 % | 635.4 ns | `build/a0/bias-ss` |

## Cause

With 1.2 M the pole at vg (Nsource and its boost copy, 224 fins at 160n) sits near 1 MHz, below the loop's crossing of about 5 MHz, so vgate rings with a period near 100 ns for the whole fast start (±10 mV at 0.4 to 0.6 us at tt). The bypass opens on a moving vgate, and the 5 us filter keeps the level that it held (ipd 306.7 mV against a final vgate of 310.0 mV at tt).

## Second step

Rgain 600 k (a gain near 10) and Cfilter 20 pF, with the rest as above, give a pole near 88 kHz and settle the ring before fast falls.

| Corner | Reference error | x against vdd/2 | Ratio error | Settling to 1 % / 0.1 % | Checks | Run |
|---|---|---|---|---|---|---|
| tt | -0.019 % | -0.22 mV | +0.557 % | 445.0 / 850.0 ns | all met | `build/v2` |
| ss | +0.220 % | -1.38 mV | -0.610 % | 568.2 / 768.1 ns | all met | `build/v2c/bias-ss` |
| ss_cold | -1.028 % (missed) | +1.30 mV | +1.192 % (missed) | 553.2 / 953.3 ns | ratio and reference missed | `build/v2c/bias-ss_cold` |
| ff | +0.600 % | -0.06 mV | +2.626 % (missed) | 698.1 / 1088.1 ns | ratio and drift missed | `build/v2c/bias-ff` |
| ff_hot | +2.279 % (missed) | -3.46 mV | -2.250 % (missed) | 665.6 / 1083.8 ns | ratio, reference and drift missed | `build/v2c/bias-ff_hot` |

At ss_cold x is within 3 mV, so most of the reference error comes from the switched capacitor itself. The earlier hand runs that met the check there also had smaller charge switches. The ratio misses are ipd still off vgate when the bypass opens (0.49 mV at ss_cold), and at ff and ff_hot vgate still rings when fast falls. At ff_hot a gain near 10 is too low to hold x within 3 mV. The model bench was not run on this step, so its effect on the jitter at ss is not known.

## Proposed fix

Keep Cfilter at 20 pF, take the gain back up with the pole at vg moved above the crossing (a smaller Nsource boost copy, or a buffer on vg), take the smaller charge switches again for ss_cold, and hold fast until vgate is within 0.1 mV at ss_cold. Then run the model bench at ss before the change is taken.
