# Large Ipd filter charged through the diode stack

This attempt put the full-gain reference amplifier back and filtered vmid for it, to make room for a 60 pF Ipd filter. Cres was 40 pF, Rgain 1.2 M and the input pair 80n long, Ncharge an sram-threshold device and Ndump an slvt device. The amplifier's vmid input came through its own RC filter, bypassed while `fast` was high. Cfilter was 60 pF behind the 80 k Rfilter, with the 16-fin bypass onto vgate, and `fast` was held to 0.59 us at tt (Clate 900 fF). The diode stack and Nsource were those of the landed cell.

## Result

The reference held, but ipd never reached vgate.

| Run | Reference error | Ratio error | ipd against vgate at 1.1 to 1.2 us | Settling to 1 % | Folder |
|---|---|---|---|---|---|
| vmid filter 50 k, 40 pF, tt | +4.460 % | +371.5 % | 416.6 against 312.8 mV | 1190 ns (missed) | `build/b5/d-v5n-tt` |
| vmid filter 50 k, 40 pF, ff_hot | -23.42 % | +738.2 % | 401.3 against 248.5 mV | 1190 ns (missed) | `build/b5/d-v5n-ff_hot` |
| vmid filter 1 M, 2 pF, tt | -0.299 % | -96.79 % | 193.9 against 309.9 mV | 1190 ns (missed) | `build/b5/w-v5m-tt` |

With the 40 pF vmid filter the presets missed as well (vlo / vdd 0.2302 at tt), because the ladder's 35 k at vmid charges 40 pF with a time constant of 1.4 us, and the loop ran on a vmid that was still rising.

## Cause

Nsource and the 16-high diode stack carry only Ipd/8, about 4.4 uA. While the bypass is on, the 60 pF hangs on vgate, so vgate can rise only as fast as Nsource can charge it. With vg driven to its rail, the waveform at tt shows vgate climbing about 0.5 V/us (about 30 uA), and 18.6 pC to 0.31 V takes about 0.6 us, all of the fast start. In small signal the same capacitor puts a pole near 250 kHz on vgate below the loop's crossing, and the loop-gain runs (Csc as its mean resistor, bypass held on) gave a phase margin of 18 to 21 degrees at tt and 17 degrees at ff_hot.

## Fix

The diode on vgate is one 128-fin 160n device, so it carries about 16 times the sink current. Nsource is one 108-fin 80n device that passes it at the amplifier's balance point with a quarter of the old stack's gate, so the pole at vg rises as well. The loop still sets vgate by the sink stack alone, so the diode's level need not match the sink. The bypass is a 128-fin slvt switch in series with 1 k, whose zero restores the phase margin while the filter is on vgate (67 to 75 degrees at tt and ff_hot in the loop-gain runs). A strong switch without the resistor rang (`build/b5/w-m16b-tt`, ratio +10.61 %). The vmid filter is 1 M and 2 pF, which the ladder charges through the bypass in about 70 ns.

## Steps after the fix

The amplifier's pair is 160n long and Rgain 2.4 M, for a DC gain of about 25 to 35 from x. Each step below was run in the bias deck with its waveforms (`build/b5/w-*`). Only the last one is in the cell.

| Step | Miss | Cause | Folder |
|---|---|---|---|
| Cres 60 pF, clamp of 2.5 k | ratio -93.48 % at tt | the clamp left x 32 mV below vmid at the end of pre, vg went to its rail and x crept up on Csc alone until after fast fell | `w-h6-tt`, `w-h6-ss_cold` |
| Cres 40 pF, clamp of 1.25 k, bypass of 128 NMOS fins with 1 k, 4-fin vmid bypass | ratio -2.30 % at tt and -2.35 % at ss_cold, settling 844.2 ns at ss_cold | vmidf followed vmid through the weak 4-fin switch for 0.5 us, so the loop settled late and ipd still trailed vgate by 1.3 mV when fast fell | `w-k1-tt`, `w-k1-ss_cold` |
| bypass of 256 NMOS fins with 500 ohm, amplifier on x also in pre | ratio -1.38 % at tt, settling 800.1 ns at ss_cold | the 256 fins put 0.45 mV of channel charge on ipd as they opened, and vmidf was still slow | `w-k2-tt`, `w-k2-ss_cold` |
| transmission gate of 128 and 128 slvt fins, 16-fin slvt vmid bypass, fast at 1 pF | settling 759.5 ns at ss, ratio +2.07 % at ff_hot | at ff_hot fast fell at 0.475 us while vgate still rang after pre | `w-f1-ss`, `w-f1-ff_hot` |
| fast at 1.25 pF | reference +1.249 % and ratio -1.570 % at ss | fast fell at 1.12 us at ss, inside the deck's window at 1.1 to 1.2 us | `w-f2-ss` |

The cell keeps fast at 1.15 pF (0.55 us at ff_hot, 1.02 us at ss), and the deck now takes its settled figures from 1.3 us on. At ss Ipd still leaves the 1 % band last at 751.9 ns, 1.9 ns over the deck's 750 ns, because the loop rings for about 0.4 us after pre. During pre x sits 1 to 3 mV above vmid on the clamp's own level (+3.2 mV at ss), and the full-gain amplifier turns that into a vgate about 25 mV above its final level, which the loop removes once the clamp opens. A clamp level within a fraction of a millivolt of vmid, or a lower gain during pre, is the next step. A 200 k shunt across Rgain during pre did not shorten it (`w-f2-ss`, 783.3 ns).

## Figures of the cell as committed

Bias deck at each corner (`build/b5/fin-CORNER`). x is against vdd/2, settling is from the en edge against the mean at 1.4 to 1.5 us and against Ipd extrapolated along the filter's time constant, and the ring current settles to 0.1 %.

| Corner | Reference error | x against vdd/2 | Ratio error | Drift | Settling to 1 % / 0.1 % | To 1 % of the final | Ring current to 0.1 % | fast | Checks |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.288 % | +0.08 mV | +0.197 % | -0.0044 % | 484.8 / 566.1 ns | 481.3 ns | 1.0 ns | 757.2 ns | all 7 met |
| ss | -0.554 % | -0.52 mV | +0.219 % | -0.0063 % | 751.9 / 933.4 ns | 732.8 ns | 0.52 ns | 1024.1 ns | settling missed |
| ff | +0.399 % | +0.21 mV | +0.203 % | -0.0044 % | 370.7 / 462.4 ns | 372.6 ns | 1.0 ns | 536.0 ns | all 7 met |
| ss_cold | -0.982 % | +0.69 mV | +0.185 % | -0.0031 % | 528.7 / 628.8 ns | 530.9 ns | 0.61 ns | 1007.9 ns | all 7 met |
| ff_hot | +0.835 % | -1.56 mV | +0.483 % | -0.0154 % | 522.4 / 859.0 ns | 537.0 ns | 1.0 ns | 546.2 ns | all 7 met |

The filter pole is 31.8 kHz at tt, 24.4 kHz at ss and 44.1 kHz at ff_hot. The bias draws 176.5 uW at tt, 181.7 uW at ss and 272.5 uW at ff_hot, about 50 uW more than before at tt, mostly in the diode.

A `.noise` run of the bias at ss with Csc as 1/(Csc fref), ref low and the detector's stack at vs = 0.3861 V, less the same stack on a noiseless gate, gives 30.9 pA/rtHz of bias noise on Ipd at 10 kHz, 9.92 at 100 kHz and 1.72 at 1 MHz. Integrated from 10 kHz to 6.4 MHz that is 191.6 ppm of Ipd (36.53 uA), which over the 1.680 ns lock offset is 0.322 ps. The same run on the previous cell gives 2.035 ps (`build/b5/noise-base-ss`, `build/b5/noise-fin-ss`).
