# Gain trim: a half-step tie in the law_low case

After the start step grew from 64 to 256 reference cycles, the logic bench's case `gain_law_low`
(tuning law 0.7) ends at gain 6, 4.54 % off its target, where gain 5 is 0.48 % off (logic bench hand
run on commit a5ef5bd). The trim read low 988 and high 1094, a span of 106 against 107.7 in the model's
table. The measured error, 3 counts, equals half the measured step per code (12 counts over two codes),
so the strict half-step test does not step. With the 64-cycle start the counts were 986 and 1094 and it
stepped to gain 5.

## Cause

Every count the logic read was even. The falling-edge counter took its window from the rising-edge
synchroniser, retimed by one falling edge, so it always counted as many falling edges as the rising
counter counted rising ones. The sum therefore resolved two edges, not one, and a span could be 2
counts off. The half-step decision, which compares the span's error with half of a step of 5 to
8 counts, has no margin against that. In a side run of the trim's arithmetic over random count phases,
with the tuning gain and the bank's law each 0.7 to 1.3 times their design values and targets of 90 to
115 counts, the trim ended more than 2 counts further from its target than the next code in 4.0 % of
the trims whose computed code lay within one of the best, and in 0.9 % once each count resolves one
edge.

## Fix

The div4 counter now synchronises the request on the falling edge as well, with its own two flops, so
the falling edges are counted over the same reference window as the rising ones and the sum resolves
one edge. The falling counter's enable still has a whole div4 period, and the handshake waits for both
halves. The windows and the lock time are unchanged, and so are the targets' units. `gain_law_low` now
reads 987 and 1094 at gain 6, a span of 107 against 107.7, steps to gain 5 and ends 0.48 % off.

The case `count_resolution` holds band 8 and gain 8 at eight ring scales and checks that each count
lies within one edge of the ring's own. The earlier counter fails 4 of its 24 checks. The logic bench
passes its 52 cases with no failed check, and with the planted fault `lock_ignores_hit` it fails 4
checks (logic bench hand runs on commit 93c9874).
