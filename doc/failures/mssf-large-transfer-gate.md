# Large transfer gate against the hold budget

A transfer gate large enough to settle an acquisition step at ss could not meet the hold budget of 0.3 mV a cycle at the corners. The runs are in `build/it1` to `build/it6` and `build/exp/mssf`.

## Attempts

| Gate (NMOS + PMOS fins) | Decode | Transfer residual at ss | Hold at ss | Hold at ff or ff-low-hot |
|---|---|---|---|---|
| 56 lvt + 64 rvt | gp from gn | 5.14 mV | 0.55 mV | 1.29 mV (ff-low-hot) |
| 96 lvt + 112 sram | gp from gn | 1.10 mV | 0.45 mV | 1.11 mV (ff-low-hot) |
| 96 lvt + 112 sram | gp from pht | 0.42 mV | 1.51 mV | 1.80 mV (ff) |
| 80 lvt + 104 sram | gp from pht, inputs on inner nodes | 0.82 to 1.07 mV | 0.82 to 1.57 mV | 1.25 to 3.01 mV (ff) |

With the rvt PMOS the droop at ff-low-hot stayed near 0.5 mV a cycle, because an rvt fin still leaks 1.4 nA there. The sram PMOS brought the droop under 0.15 mV, and decoding gp from pht in one gate took the residual at ss under 1 mV.

## Cause

Every fin added to the gate adds switch charge that the dummies must cancel to within about 0.1 mV on 100 fF. One dummy fin moved the step on vc by 0.12 to 0.29 mV, and the best trim differed between ss and ff by 0.45 mV at vc = 0.92 vdd. The large gate also couples vs into vc. The precharge edge lifted vc by up to 0.45 mV for about 100 ps through the kicks it left on gn and gp, and the deck reads vc 100 ps after pht falls, on that bump. The Miller kicks of the pht and phtb edges on gn and gp reached vc through the dummies' channels 2 ps before pht, where the deck reads the end of the hold. Both show as droop in the deck.

## Resolution

The gate is 40 lvt + 56 sram fins, decoded as before, with dummies of 24 lvt and 35 sram fins. It holds within 0.28 mV a cycle at tt, ss and ff (`build/final`), but it leaves 17 mV of a 0.42 V step at ss, so the transfer settling check stays open there, as it does at the ss-cold and ss-fast-rc crossings. Settling an acquisition step at ss needs roughly twice the conductance, which needs a gate whose switch charge and coupling do not grow with it (for example a bootstrapped NMOS gate).
