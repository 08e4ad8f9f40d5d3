# Ring kicks read before the phase had settled

The first impulse-sensitivity run (ss, band 10, gain 10, vc 0.546 V, 20 kicks of 2 fC into rp1, four ring cycles apart) took each kick's phase shift from the mean offset of the last two edges before the next kick. The offsets were still moving there. After one kick they ran -658, -589, -556 and -540 fs over four edges, and the offset over the last three edges before a kick changed by up to 9.2 % of the largest shift.

Cause: after a kick the ring's swing and its tail node vbot recover by a ratio of about 0.5 a cycle, so the phase keeps drifting for several cycles. Waiting eight cycles a kick would double the cost of both transients.

Fix: the reduction fits the recovery ratio over every kick, from the second edge after each kick on, and extends each offset to its final value. The fitted ratio was 0.505 at ss. A synthetic run with a known ratio in the tests checks the extension.
