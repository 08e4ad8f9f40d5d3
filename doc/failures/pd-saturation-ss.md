# Ipd at vs = 0.14 V at ss and ff_hot

The pd deck wants Ipd at vs = 0.14 V within 5 % of its value at the pivot. At ss the detector gave -8.38 %, with the sink stack's drain at 127 mV.

## Attempt

The steering switches Nrun and Nevaluate went from 48 to 96 fins each, and Ndump and Nstop from 24 to 48, which raised the stack's drain at 0.14 V from 127.5 to 133.6 mV at ss. With the precharge leakage removed (see the note "Precharge leakage into vs at 125 C") the drop is -6.91 % at ss and -5.95 % at the ss-fast-rc crossing, which still miss, and -4.96 % at the ff-low-hot crossing, which now passes (`build/fin/pd-ss`, `build/cross/pd-ss-fast-rc`, `build/cross/pd-ff-low-hot`).

## Still open

The stack alone cannot reach -5 % at ss. A DC sweep of one sink stack against the bench's reference (`build/exp/pd/iv-ss`) gives 0.944 of its current at 0.375 V when its drain is at 0.134 V, and 0.958 at 0.145 V. Its gate sits near weak inversion at 125 C, so it needs about 0.2 V to saturate. The drain can never be above vs, so a cascode cannot help, and the ratio check wants the drain near vdd/2 at the pivot. The remaining lever is a lower current density in the mirror, that is more fins in both the bias sink stack and the detector's stack, which belongs to the bias redraw.

## At the new corners

The same check misses at ff_hot, with fast devices at 125 C: Ipd at vs = 0.14 V is 5.312 % below its value at the pivot, with the stack's drain at 136.4 mV, while the ratio (-0.866 %) and flatness checks pass. At ss_cold it passes at -1.641 % with the drain at 134.7 mV, so cold the stack saturates at a lower drain voltage. Both come from `tools/run_deck.sh benches/blocks/pd.sp` at ff_hot and ss_cold on commit 6319e06 (`build/decks/pd-ff_hot`, `build/decks/pd-ss_cold`). The cause is the one above, a hot gate near weak inversion, and so is the remedy, which belongs to the bias redraw.
