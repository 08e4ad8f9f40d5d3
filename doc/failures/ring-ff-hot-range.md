# Ring range at ff_hot at the trim's lowest code

The ring bench measures band 0 at vlo and band 15 at vhi at both gain codes the trim can end on at a
corner. It reported the further of the two, the lower f_low and the higher f_high. The ring must cover
3 to 5 GHz at every code the trim can end on, so each range row must take the worse code instead. At
vlo a higher code slows the ring, so band 0 at ff_hot ran 2.9777 GHz at gain 4 but 3.0052 GHz at gain 2,
and range_low missed at ff_hot although the bench printed a pass (CI run of commit 85d7d27). The model
bench at ff_hot agreed: the logic failed its calibration at N = 12 because the ring was too fast at vlo
at band 0 and gain 3 (766 counts against 768 with a margin of 4, the model's ring at 2.9915 GHz).

## Cause

The spread of the ring's frequency between ff_hot and ss_cold leaves about 2 % of margin at each end of
the range. Band 0 at ff_hot sat 0.2 % above 3 GHz at the trim's lowest code, while band 15 at ss_cold
had 8 % to spare at vhi.

## Fix

The bench now takes f_low as the faster of band 0's two points at vlo and f_high as the slower of band
15's two points at vhi. The overlap row stays at the lowest code, because the gain bank is linear in its
code, so the band spans grow with code while the steps between bands do not.

Every segment went up by 3.1 %, and the fixed load from 83.7 to 87.7 fF, about 3.1 % of the node's
whole load at band 15 with its devices. Every band then runs 3 % slower at the same current. Lowering
the ring's current would have moved the range as well, but the ring's current noise is the largest
jitter source and its share grows as the current falls, while a larger load keeps the current at lock.
The trim aims at an absolute Kvco, so the slower ring moves its codes up by about 0.4 at ff_hot and
ss_cold, which adds to the reach of band 15 at ss_cold. 2 fF went back from segment 7 to segment 8, since
the step from band 6 to 7 set the least overlap at ss (15.03 %).

| Corner | Commit | f_low_ghz | f_high_ghz | overlap_pct | Trim codes | Run |
|---|---|---|---|---|---|---|
| ff_hot | 85d7d27 | **3.0052** | 8.0328 | 24.7475 | 2 to 4 | CI run, worse code read from its log |
| ss_cold | 85d7d27 | 1.8276 | 5.4066 | 25.6968 | 10 to 14 | CI run, worse code read from its log |
| ss | 85d7d27 | 2.0629 | 5.8770 | 15.0317 | 9 to 12 | CI run, worse code read from its log |
| ff_hot | 6eb6824 | 2.9007 | 7.8214 | 33.1064 | 3 to 5 | `build/ring-ff_hot-a` |
| ss_cold | 6eb6824 | 1.7679 | 5.2468 | 29.9895 | 11 to 14 | `build/ring-ss_cold-a` |
| ss | 6eb6824 | 1.9975 | 5.6824 | 18.0313 | 9 to 12 | `build/ring-ss` |
| tt | 6eb6824 | 2.2017 | 6.2371 | 27.3409 | 4 to 6 | `build/ring-tt` |
| ff | 6eb6824 | 2.4074 | 6.6469 | 29.5329 | 0 to 1 | `build/ring-ff` |

With the fix the model bench at ff_hot calibrates and locks at N = 12, at band 0 and gain 3 in 4.436 us
(`build/model-ff_hot`, commit 6eb6824). Every ring run rested in the differential mode in all 8
start-up seeds.
