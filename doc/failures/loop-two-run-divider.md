# Two-run form without a matching divider

The settling run of the two-run form could not lock at tt after the phase generator's decode changed (hand run in `build/loop/tt`). It counted 17, 17, 16 ring cycles a reference period, and vc rose from 0.5607 to 0.6055 V before the first divider edge at 65.95 ns. With the behavioural divider the phase generator made a second evaluate and transfer in every reference period, because the behavioural divider no longer gives the state outputs that the new decode reads. The check run on transistors then stopped in its operating point.

Fix: the two-run form is dropped. The whole loop on transistors runs at every corner and prints its cost, since it takes about 27 minutes of one core at tt, near the 30-minute limit under which the two-run form is allowed at all.
