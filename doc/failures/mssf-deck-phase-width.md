# Filter deck window at ss_cold and ff_hot

The pd and mssf deck judges transfer and precharge settling after the narrowest pht and php that the phase generator gives at the corner, less a few picoseconds. It chose that window from the supply alone, so ss_cold took the 117 ps of ss and ff_hot the 150 ps of ff. The nocgen deck gives pht at N = 20 (5 GHz) as 129.0 ps at ss_cold and 147.3 ps at ff_hot (`tools/run_deck.sh benches/blocks/nocgen.sp` at both corners on commit 6319e06, `build/decks/nocgen-ss_cold`, `build/decks/nocgen-ff_hot`). At ff_hot the deck therefore read the transfer 3 ps after the real pht had ended, and at ss_cold 12 ps before.

## Fix

A behavioural source outside the blocks carries the temperature into the control section, and the window is 125 ps at ss_cold and 143 ps at ff_hot. The values at tt, ss, ff and the three crossings are unchanged. With it the worst transfer residual is 9.626 mV at ss_cold (13.53 mV with the old window) and 0.1523 mV at ff_hot (0.1302 mV with the old one), against 1 mV (`build/decks/pd_mssf-ss_cold-window`, `build/decks/pd_mssf-ff_hot-window`, against `build/decks/pd_mssf-ss_cold` and `build/decks/pd_mssf-ff_hot`). The miss at ss_cold is the one of the note on the transfer gate at ss.
