# Block decks that tell the corner by its supply

The pd and mssf deck and the divider deck pick a corner's figures from the supply alone, since tt, ss and ff each have their own. ss_cold shares 0.665 V with ss, and ff_hot shares 0.735 V with ff, so at the new corners both decks took the values of the old ones.

The pd and mssf deck judges transfer and precharge settling after the narrowest pht and php that the phase generator gives at the corner, less a few picoseconds. ss_cold took the 117 ps of ss and ff_hot the 150 ps of ff, while the nocgen deck gives pht at N = 20 (5 GHz) as 129.0 ps at ss_cold and 147.3 ps at ff_hot (`tools/run_deck.sh benches/blocks/nocgen.sp` at both corners on commit 6319e06, `build/decks/nocgen-ss_cold`, `build/decks/nocgen-ff_hot`). At ff_hot the deck therefore read the transfer 3 ps after the real pht had ended, and at ss_cold 12 ps before.

The divider deck counts at 5 % over the ring's fastest band at vhi, and took ff's 9.8 GHz at ff_hot. The ring bench at ff_hot gives band 15 at vhi at 9.894 GHz (`signoff sim signoff/pll.toml ring --corner ff_hot`, `build/signoff/ring-ff_hot`), so the deck did not cover the top of the range there. It still counted every case at 9.8 GHz (`build/decks/divider-ff_hot`).

## Fix

Both decks read the header's temperature (`$temp` in the control section) where the supply leaves two corners. The pd and mssf deck settles for 125 ps at ss_cold and 143 ps at ff_hot, and the divider deck counts up to 10.4 GHz at ff_hot, where it still meets every case (`build/decks/divider-ff_hot-ftop`). The values at tt, ss, ff and the three crossings are unchanged.

With the new window the worst transfer residual is 9.626 mV at ss_cold (13.53 mV with the old one) and 0.1523 mV at ff_hot (0.1302 mV), against 1 mV (`build/decks/pd_mssf-ss_cold-temp`, `build/decks/pd_mssf-ff_hot-temp`, against `build/decks/pd_mssf-ss_cold` and `build/decks/pd_mssf-ff_hot`). The miss at ss_cold is the one of the note on the transfer gate at ss.
