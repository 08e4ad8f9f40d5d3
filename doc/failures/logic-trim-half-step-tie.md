# Gain trim: a half-step tie in the law_low case

After the start step grew from 64 to 256 reference cycles, the logic bench's case `gain_law_low`
(tuning law 0.7) ends at gain 6, 4.54 % off its target, where gain 5 is 0.48 % off (logic bench hand
run on commit a5ef5bd). The trim read low 988 and high 1094, a span of 106 against 107.7 in the model's
table. The measured error, 3 counts, equals half the measured step per code (12 counts over two codes),
so the strict half-step test does not step. With the 64-cycle start the counts were 986 and 1094 and it
stepped to gain 5.

## Cause

Each count window quantises its count by one, and the half-step decision has no margin at this case.

## Fix

Not applied. Judge the half step from the bank's law rather than from two quantised spans. The case
stays failing and is listed.
