# Adjacent bands overlapped by 13 % at ss

The ring bench at ss measured a least overlap of 13.2 % between bands 6 and 7, at gain 6, the lowest code that the trim can end on at ss (its exact codes ran from 6.08 to 7.65). The steps between bands were 6.8 to 7.7 % at ss, while a band trimmed to Kvco/f = 0.2275 /V spans only about 8.5 % of its frequency between vlo and vhi there, because vhi - vlo is 0.6 vdd, 0.40 V at 0.665 V. The steps at ss were about 4 % larger than at tt (7.0 to 7.4 %), and at ff about 4 % smaller.

At gain code 0, which the trim does not use at any corner, adjacent bands do not overlap at all (-18.6 % at tt and -48.6 % at ss), because the fixed half of the gain bank alone gives Kvco/f near 0.14 /V. The bench therefore judges the overlap at the lowest code that the trim can end on at the corner.

The segments were sized for 7.4 % steps. The range rows leave little room to shrink them, because band 0 must reach 3 GHz at vlo at ff (2.96 GHz with the first cut) and band 15 must reach 5 GHz at vhi at ss.

Fix: each segment was scaled by the ratio of its wanted period step to its measured one at ss, for 6.7 % steps at ss, and the fixed load went from 73.4 to 83.7 fF, so that band 0 stays low enough at ff and band 15 still reaches 5 GHz at ss.

| Corner | f_low_ghz | f_high_ghz | overlap_pct | Trim codes | Run |
|---|---|---|---|---|---|
| ss, first cut | 1.7734 | 5.6211 | 13.15 | 6 to 8 | ring bench |
| ss, after the fix | 1.7446 | 5.1194 | 18.12 | 6 to 9 | ring bench |
| tt, after the fix | 2.1744 | 6.2919 | 22.60 | 4 to 6 | ring bench |
| ff, after the fix | 2.9383 | 8.2795 | 24.87 | 3 to 5 | ring bench, presets from the bias's start-up because it has no operating point at ff |

The steps are now 6.6 to 6.8 % at ss. Note that the range rows keep only about 2 % of margin at each end (band 0 at ff and band 15 at ss).
