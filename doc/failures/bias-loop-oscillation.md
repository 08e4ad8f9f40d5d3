# Reference loop oscillated

In the first cut of the sink-stack reference, the loop through the reservoir oscillated at about 3.6 MHz at tt. vgate swung between 0.26 and 0.36 V and x between 0.33 and 0.36 V, and neither settled in 1.2 us (side run at tt). The 2 pF reservoir, against the 12.5 uS of Csc, put its pole within a decade of the poles at vg and vgate, while the amplifier gain was about 15.

Fix: Cres is 20 pF, so it is the dominant pole. Rgain is 100 k (gain near 5) and Cgain is gone. The loop settles without ringing after the fast start.
