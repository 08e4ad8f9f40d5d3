# Filter on the ring's own input

The pd and mssf deck first loaded vc with one 128-fin follower and 200 kohm, as the ring's followers at gain 8. The ring has 512 follower fins on vc directly (Nfixvc) and 64 fins a weight more behind the 1-fin muxes of its gain units, so the load on vc changes with the gain code and the deck judged the filter on a lighter node than the loop has. The deck now places the ring's input as the ring has it (a copy of the fixed follower and the ring's own `ring_gain` cells, with copies of its dn and bn diodes on ideal currents), runs its transient at gain codes 0 and 15, and judges each check on the worse of the two.

## Share and pole

With the ring's input the share is 0.631 to 0.643 at code 0 and 0.601 to 0.618 at code 15 over the five corners (table under "Fix"), a pole of 41.0 to 36.6 MHz against the 43.7 MHz of the planned share of 2/3. C2 keeps its 96 fF. Restoring the share of 2/3 would take about 11 to 33 fF off C2 (with C1 at 200 fF), and the leakage droop would rise in about the same ratio. The loop model has not been rerun with these shares on this branch.

## Hold at ff_hot

With the preset PMOS as it was (lvt, 2 fins at 40 nm), the hold at ff_hot is 0.3006 mV a cycle at code 0 against 0.3 mV, a droop of 0.2896 mV at vc = 0.679 V (`build/exp/lvt-preset/pd_mssf-ff_hot`, the netlist of commit 9f7413c with the preset device of e8243af). An operating point at ff_hot with vc held at 0.6785 V, vs at vdd, pht and cal low and the preset at vlo (`build/exp/leak`) gives the currents on vc at code 0.

| Device | Current |
|---|---|
| each of the ring's four 1-fin mux PMOS | 1.371 nA out of vc, towards vpivot |
| preset PMOS, lvt, 2 fins at 40 nm | 1.360 nA out of vc, towards vlo |
| preset PMOS, sram, 3 fins at 40 nm | 0.131 nA out of vc |
| preset PMOS, sram, 4 fins at 40 nm | 0.174 nA out of vc |
| transfer PMOS, while vs sits at vdd | 15.53 nA into vc |

C2 at 104 fF was tried first (commit a2e2053) and made the hold worse, 0.3706 mV a cycle at ff_hot with the lvt preset device (`build/exp/c2-104/pd_mssf-ff_hot`). The switch step at vc = 0.68 V went from -0.011 to -0.103 mV, most likely because a larger C2 takes a larger part of the transfer gate's channel charge while the dummies still remove the same charge.

## Transfer settling at tt

At tt the deck misses its transfer settling at code 15, with 2.7698 mV left of a 0.518 V step against 1 mV, and 0.6197 mV left at code 0 (`build/v5/pd_mssf-tt`). The weight-8 unit hangs 512 follower fins on one mux fin, so its gate lags vc through the whole transfer and keeps drawing current from vc, and vc trails vs. With the muxes sized at one fin a weight (`nfin={weight}` on Nmuxn and Nmuxp in `ring_gain`, lvt devices, on commit 9f7413c) the residual at tt falls from 2.7694 to 0.7294 mV at code 15 (`build/v4/pd_mssf-tt`) and the hold is 0.2400 mV a cycle at worst (`build/exp/mux/pd_mssf-tt`). At ss the same change leaves 24.70 mV against 24.37 mV without it (`build/exp/mux/pd_mssf-ss`, `build/v4/pd_mssf-ss`), since the transfer gate itself limits there (see "Transfer gate too slow for the real pht, and leaky at ss"). It also raises the hold at ss to 0.5705 mV a cycle at code 0, a droop of 0.438 mV at vc = 0.607 V, because 15 lvt mux PMOS fins now sit on vc in place of 4 (each fin leaks 1.371 nA at code 0 at ff_hot, table above). Those devices therefore need the sram threshold as well.

## Fix

The preset PMOS is an sram-threshold device of 4 fins at 40 nm. The first sizing, 3 fins (commit 9f7413c, `build/v4`), brought the hold at ff_hot to 0.2614 mV a cycle, but it settled the presets more slowly than the 2 lvt fins at ss_cold (27.82 against 26.73 ns from 00 to 01 at code 15, and a worst preset error of 0.2667 against 0.1621 mV at the end of the 32 ns windows, `build/exp/lvt-preset/pd_mssf-ss_cold`), and at ff the deck found no operating point at code 0. That run stopped before its transient, so the deck printed `check_presets = 0` and `check_transfer_timing = 0` from empty vectors (`build/v4/pd_mssf-ff`). With the lvt device, or with 4 sram fins, the same operating point solves (`build/exp/opff`, `build/exp/preset4/op-ff-code0`). Four fins settle the step from 00 to 01 at ss_cold and code 15 in 26.73 ns, as the lvt device does, and leave a worst preset error of 0.2181 mV, against 0.1621 mV with the lvt device and a limit of 1 mV.

The runs at the five corners on commit 6905bb3 give the figures below (`build/v5/pd_mssf-CORNER`). The hold is the worst droop plus switch step of the two codes (limit 0.3 mV a cycle), and the residual is the worst transfer residual (limit 1 mV).

| Corner | Share at code 0 | Share at code 15 | Worst hold | Worst transfer residual | Checks missed |
|---|---|---|---|---|---|
| tt | 0.6377 | 0.6114 | 0.2393 mV | 2.7698 mV, code 15 | transfer settling |
| ss | 0.6401 | 0.6151 | 0.2827 mV | 24.373 mV, code 15 | transfer settling |
| ff | 0.6352 | 0.6053 | 0.2067 mV | 0.2667 mV, code 15 | none |
| ss_cold | 0.6430 | 0.6180 | 0.2257 mV | 17.263 mV, code 15 | transfer settling |
| ff_hot | 0.6311 | 0.6011 | 0.2622 mV | 0.6667 mV, code 15 | none |

The worst preset error is 0.2181 mV, at ss_cold, against 1 mV. At ss the hold is set at vc = 0.23 V with vhi on the open preset switch, where the lvt device had leaked towards vc and offset part of the droop: 0.2827 mV at code 15 here against 0.2656 mV with the lvt device, while the worst over both codes moves only from 0.2825 to 0.2827 mV (`build/exp/lvt-preset/pd_mssf-ss`).

Muxes of one fin a weight with sram-threshold PMOS devices are proposed for the ring, whose file belongs to the ring's owner.
