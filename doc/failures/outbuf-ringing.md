# Ringing read as an offset

The degenerated 128-fin mirror had a pole near 9 ns and the single 3 ns sense filter added more lag, so the corrector loop was underdamped, and an unsettled loop looked like a 5 mV offset.

Fix: a smaller mirror, two short filter sections, and no capacitor on the control node.
