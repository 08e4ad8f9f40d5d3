# Ipd at vs = 0.14 V at ss and ff_hot

The pd deck wants Ipd at vs = 0.14 V within 5 % of its value at the pivot. At ss the detector gave -8.38 %, with the sink stack's drain at 127 mV.

## Attempt

The steering switches Nrun and Nevaluate went from 48 to 96 fins each, and Ndump and Nstop from 24 to 48, which raised the stack's drain at 0.14 V from 127.5 to 133.6 mV at ss. With the precharge leakage removed (see the note "Precharge leakage into vs at 125 C") the drop is -6.91 % at ss and -5.95 % at the ss-fast-rc crossing, which still miss, and -4.96 % at the ff-low-hot crossing, which now passes (`build/fin/pd-ss`, `build/cross/pd-ss-fast-rc`, `build/cross/pd-ff-low-hot`).

## Still open

The stack alone cannot reach -5 % at ss. A DC sweep of one sink stack against the bench's reference (`build/exp/pd/iv-ss`) gives 0.944 of its current at 0.375 V when its drain is at 0.134 V, and 0.958 at 0.145 V. Its gate sits near weak inversion at 125 C, so it needs about 0.2 V to saturate. The drain can never be above vs, so a cascode cannot help, and the ratio check wants the drain near vdd/2 at the pivot. The remaining lever is a lower current density in the mirror, that is more fins in both the bias sink stack and the detector's stack, which belongs to the bias redraw.

## At the new corners

The same check misses at ff_hot, with fast devices at 125 C: Ipd at vs = 0.14 V is 5.312 % below its value at the pivot, with the stack's drain at 136.4 mV, while the ratio (-0.866 %) and flatness checks pass. At ss_cold it passes at -1.641 % with the drain at 134.7 mV, so cold the stack saturates at a lower drain voltage. Both come from `tools/run_deck.sh benches/blocks/pd.sp` at ff_hot and ss_cold on commit 6319e06 (`build/decks/pd-ff_hot`, `build/decks/pd-ss_cold`). The cause is the one above, a hot gate near weak inversion, and so is the remedy, which belongs to the bias redraw.

## Lower density and wider steering switches

Three more side runs of the pd deck at ss tried the remedies named above, with the detector's stack and the deck's copy of the bias sink stack scaled together so that the ratio stays 8 (`build/exp/pd`, on the detector of commit e8243af). None reaches -5 %.

| Change | Ipd at vs = 0.14 V | Stack drain at 0.14 V | Flatness at vhi |
|---|---|---|---|
| none (`build/v2/pd-ss`) | -6.905 % | 133.6 mV | +1.14 % |
| Nrun and Nevaluate at 192 fins | -6.330 % | 136.8 mV | +1.12 % |
| half the density: 16 x 2048 and 16 x 256 fins | -5.479 % | 133.5 mV | +1.67 % |
| a quarter of the density: 16 x 4096 and 16 x 512 fins | -5.585 % | 133.5 mV | +2.48 %, misses 2 % |
| half the density and 192-fin steering switches | -5.062 % | 136.7 mV | +1.72 % |

Halving the density gains 1.4 points, but halving it again gains nothing and breaks the flatness check. Deep in weak inversion the drop is most likely set by the stack's drain-induced barrier lowering between 0.134 and 0.375 V rather than by its saturation. The best of the three, half the density with the wider switches, still misses by 0.06 points and doubles the stack's area and the bias sink's. At ff_hot the same deck gives -5.312 % on the unchanged detector (`build/v2/pd-ff_hot`). A longer sink device, with less barrier lowering, is the step left, and like the density it must be made in the bias and the detector together.
