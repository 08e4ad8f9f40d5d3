# Reference and drift at ss

The original cell missed two checks of the bias deck at ss. The sink stack carried 4.949 uA against the expected 4.572 uA (+8.25%), and Ipd drifted by -0.173% from 1.0 to 1.1 us (the same cell as in `build/bias-fix/bias-ss`).

## Causes

At 125 C an off 20n switch with its gate at its source leaks about 4.7 nA a fin (pmos_lvt) and 1.8 nA a fin (nmos_lvt) at 0.33 V. The 96-fin and 48-fin clamp switches on x therefore put about 0.36 uA into the reservoir, which the sink stack carried on top of the switched capacitor's current. In a side run at ss with Csc as its mean resistor, the ratio of Ipd to the switched current fell from 8.555 to 7.919 when both clamp switches were removed. The switched capacitor alone, with x forced to vdd/2, delivers 54.93 fF a cycle at ss against 55 fF expected (`build/bias-match/sc/ss`).

The ipd node leaks too, through Noffipd and the gates of the detector's stack. Across the 180 k of Rfilter at ss this left ipd 0.68 mV below vgate in the same side run, and that drop appears only when the bypass opens at 641 ns, so ipd was still moving at 1.0 us.

With the clamp leakage removed, the amplifier's own balance error showed. x sat 4.64 mV below vdd/2 at ss and the reference was +1.17% (`build/bias-match/h2-bias-ss`), because with 58 fins Nsource needed vg 16 mV above ampa at ss, and the gain of about 3 at 125 C leaves that as an offset of x.

## Fix

- Each clamp resistor has a switch at both ends, and the inner ends are parked at the far rail once pre falls (Npark_top, Npark_bottom). The off switches on x then see their gate beyond their source by vdd - x and leak almost nothing. The switches on x have their sources near vdd/2, so they open before the park devices close. A first version parked the ends when fast fell, which left them floating from 0.25 to 0.65 us at ss, and the leakage that stopped at the park then disturbed the loop after the bypass had opened (settling 924 ns at ss).
- Noffipd is 160n long, which cuts its leakage at ss from 1.8 nA to 0.23 nA.
- Rfilter is 80 k (pole 0.64 MHz at ss), so the leakage drop across it is smaller and ipd reaches it sooner after the bypass opens. A 75 k and 2 pF filter was tried first and made settling at ss 904 ns, because Cfilter loads vgate while the bypass is closed.
- Nsource is 54 fins instead of 58, which moves x at ss from 4.64 mV to 2.87 mV below vdd/2. With 50 fins x came to 0.9 mV below vdd/2 at ss, but the loop settled later and the drift at ss was -0.140% with a 100 k Rfilter (`build/bias-match/h4-bias-ss`).

## Result

| Check | tt | ss | ff |
|---|---|---|---|
| Reference error | -0.076% | +0.642% | +0.661% |
| Mirror ratio error | -0.009% | -0.033% | +0.062% |
| Settling to 1% | 448.1 ns | 640.1 ns | 331.3 ns |
| Drift, 1.0 to 1.1 us | +0.003% | -0.098% | +0.004% |

The filter pole is 0.66, 0.64 and 0.69 MHz at tt, ss and ff, and the presets pass at every corner. The runs are in `build/bias-match/h5-bias-tt`, `h5-bias-ss` and `h5-bias-ff`. The drift at ss has little margin. It comes from ipd settling towards its leakage drop after the bypass opens at 641 ns, so a larger leakage on the detector's gate would show there first. The supply current with en low at ss rose from 1015 nA to 1364 nA, because the supply-side clamp switches are off with the full supply across them.
