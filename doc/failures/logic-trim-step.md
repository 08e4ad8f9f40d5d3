# Gain trim stepped away from the target

With the gain bank's slope per code 30 % above its design law, the logic bench's `gain_law_high` case at tt and N = 16 ended at code 7 with a span of 108.4 counts against a target of 103 (+5.25 %), while code 6, which the trim had computed and measured, gave 98.8 counts (-4.06 %).

The verify step judged half a code step from the bank's design law (a step is 1/(8 + code) of the span), so it stepped whenever the error exceeded 3.5 counts, although the real step was near 9.6 counts.

Fix: where the computed code differs from 8, half a step is judged from the two spans the trim has measured (at code 8 and at the computed code), and the design law is used only when the code is 8. The same case now keeps code 6.
