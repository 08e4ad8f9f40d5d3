# Divider: the unused ratio code stalls at 9.8 GHz at ff

## Seen

The divider deck was raised to cover the ring's whole reach with 5 % to spare (7.5 GHz at tt,
6.0 GHz at ss, 9.8 GHz at ff). At ff the three ratios in use (nsel 00, 01 and 10) count 12, 16
and 20 at 9.8 GHz, but nsel 11, which no calibration selects, counted 5 and then nothing
(`tools/run_deck.sh benches/blocks/divider.sp ff`, case 7). At tt and ss every case passes.

## Cause

Not found yet. The waveform of the failing case has not been read, so which flop misses its st1
edge (2.45 GHz at the counter) is not known.

## Fix

None yet. The logic refuses a write of 3 to its NSEL register, so the code is never driven, and
the band search meets far less than 9.8 GHz (5.5 GHz at ff by the first cut's sweep). The case
stays in the deck, which therefore fails at ff, and the miss is listed in `signoff/pending`.
