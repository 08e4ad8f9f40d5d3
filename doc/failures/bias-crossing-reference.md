# Reference current off by up to 6.6 % at the crossings

The bias deck misses its reference check (within 1 %) at all four crossings of the corners, while it meets it at tt, ss and ff. Every other check of the deck passes at ss-cold, ff-low-hot and ff-slow-rc.

| Crossing | Reference error | x against vdd/2 | Run |
|---|---|---|---|
| ss-cold | -2.889 % | +7.6 mV | `build/crossings-br/bias-ss-cold` |
| ff-low-hot | +6.032 % | -16.0 mV | `build/crossings-br/bias-ff-low-hot` |
| ss-fast-rc | +6.556 % | -20.8 mV | `build/crossings-br/bias-ss-fast-rc` |
| ff-slow-rc | -2.089 % | +7.6 mV | `build/crossings-br/bias-ff-slow-rc` |

The sink stack carries Csc·fref·(vdd - x), so an offset of x from vdd/2 moves the reference by the same fraction of vdd/2 (3.3 mV is 1 %). The mirror ratio stays within 0.09 % at every crossing, so the error reaches Ipd, and through it Kpd and the loop gain, which the trim does not see.

## Cause

The amplifier that holds x at vdd/2 takes its tail from the beta multiplier, whose current follows temperature over resistance. The reference current does not, because it is set by Csc, fref and vdd. With vg at ampa, Nsource passes about 1.1 times the tail. Any other ratio has to be held by an offset between vg and ampa, and the loop's DC gain from x to vg - ampa is only about 3, so that offset comes back as an offset of x.

At the sign-off corners the two terms of the tail partly cancel, because ss is hot with slow passives and ff is cold with fast passives. At the crossings they add. Side runs of the deck with extra prints (`build/crossings-br/side/deck-ss-cold`, `deck-ff-slow-rc`) and operating points with Csc replaced by its mean resistor and ref held low (`build/crossings-br/side/bias-*`, which agree with the deck on x within 0.5 mV at ff-low-hot and ss-fast-rc) give:

| Condition | Tail | Nsource | Nsource / tail | vg - ampa | x against vdd/2 |
|---|---|---|---|---|---|
| tt | 3.88 uA | 4.30 uA | 1.11 | +0.9 mV | -0.3 mV |
| ss | 4.44 uA | 4.49 uA | 1.01 | +8.8 mV | -3.2 mV |
| ss-cold | 2.37 uA | 4.44 uA | 1.87 | -23.8 mV | +7.5 mV |
| ff-slow-rc | 2.45 uA | 4.94 uA | 2.02 | -23.1 mV | +7.1 mV |
| ff-low-hot | 6.78 uA | 3.86 uA | 0.57 | +47.3 mV | -16.2 mV |
| ss-fast-rc | 6.97 uA | 3.89 uA | 0.56 | +59.1 mV | -20.3 mV |

The tail spans a factor of 2.9 over these conditions, while the current that Nsource must pass moves by 28 %. This is the balance error that the note on the third Ipd matching attempt describes, which the corners alone did not expose. The operating point with en high does not converge at -40 C in the side deck, so the cold rows come from the deck's own transient.

In the same operating points with the tail replaced by an ideal source of Csc·fref·vdd/2 divided by 1.11 (`build/crossings-br/side/ideal-*`), x sits -0.5, -1.3, -1.4 and -1.6 mV from vdd/2 at tt, ss, ff-low-hot and ss-fast-rc, against -16.2 and -20.3 mV at the two crossings with the beta multiplier's tail. The ideal source only locates the cause and is no part of the fix.

## Proposed fix

Not applied, so the miss stands. Keep Nsource / tail within about 1.0 to 1.4 at every corner and crossing, which holds x within about 3 mV. One way is to derive most of the tail from the reference itself (a scaled copy of the diode stack's current on vgate), and to keep a small part from the beta multiplier so that the cell still starts. The other is a DC gain near 30 from x to vg, which the earlier attempts with a lag capacitor could not settle within the fast start. Either change must be run in the bias deck at tt, ss, ff and the four crossings, and in the model bench's mismatch step.
