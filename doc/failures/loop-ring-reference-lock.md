# Loop bench on the ring's own reference: not judged locked

With the ring's current taken from its own switched-capacitor reference, the loop bench counted exactly
16 ring cycles in each of the last 10 reference periods at tt and ss, but its lock check failed: at tt
the reference delay after div was 1394.08 ps before the 100 ps step and 1343.36 ps at the end, 9.03 ps
peak to peak over the judged cycles, with -2.20 ps of phase drift in the 20 ns before the step (sign-off
run of commit 85d7d27 at tt and ss).

## Cause

The ring's reference started off its own periodic orbit, and its current then rang through the whole
loop run. Its reservoir x ramps by about 29 mV over each reference period and drops when Csc fills. The
bench held x for the first 8 ns at the level that the reference's separate settling run ended with,
3.5 ns after a reference rise (0.3617 V), and released it 1.87 ns after a rise, where the orbit sits at
0.3476 V. x therefore started 14 mV high and vgate 43 uV off. The amplifier turned the error into a
step on vgate, and the reference's loop rang with a period near 200 ns: the reference delay after div
rose from 1287 ps at 10 ns to 1396 ps at 86 ns, fell to 1334 ps at 194 ns and was rising again at the
end. A change of 0.1 % in the ring's current moves the static phase of this Type-I loop by about 50 ps
(10 mV of vc on the detector's ramp of about 0.18 mV a picosecond).

With the reference settled in the pre-run and x left free, a second fault showed. With uic, Cfilter
(vgate to vdd) took its initial charge against 0 V on vdd, so vgate started a whole vdd high and the
reference was off for about 2 ns. x then started about 10 mV low, and the branch current rose by 1.1 %
over the next 50 ns and rang back (hand run in `build/loop-dev-tt` on commit 508ab74: 1008 ppm of
branch drift over the judged cycles, 14.59 ps peak to peak, not locked).

## Fix

The bias pre-run carries the ring's reference with the ring's ivco diode, tail bias and reference
branch, on the loop's own reference buffer, for 1.5 us. It needs steps of 5 ps, because 10 ps steps
stopped at refm on the first falling reference edge. The loop starts the reference from the pre-run at
the time whose next reference rise lies as far ahead as the loop's first one, holds its quiet nodes
(vgate, dn, bn, ivco, mid and the static logic) at their values at that time for the first two
periods, and starts x and the switching nodes free. The supplies also get an `.ic` at vdd. In a 50 ns
check of that start the branch current stayed between 178.617 and 178.660 uA, against 178.599 uA at
the end of the pre-run. The bench now prints the branch current and its drift over the judged cycles.

With this start, the loop bench locks at ss (0.51 ps peak to peak over the judged cycles, -76.80 dBc,
3.012 mW, step error 2.692 %) and, at tt, holds the phase within 1.1 ps over the 10 periods before the
step (hand runs in `build/loop/ss-n16` and `build/loop/tt-n16` on commit 568986e).

## Still open at tt

The bench's 100 ps step on the reference also reaches the ring's reference, which is clocked by ref.
The stepped period is 100 ps longer, so Pref puts about 0.9 mV more on x, and the amplifier answers
with a slow swing of vgate. At tt the branch current dips by 0.15 % (178.517 to 178.255 uA) about 50 ns
after the step and is still recovering at the end of the run (+425 ppm over the judged cycles). The
static phase follows it: the reference delay after div falls to 1333.4 ps at 178 ns and creeps back to
1351.9 ps, 8.43 ps peak to peak over the judged cycles, so the loop is not judged locked (1357.38 ps
before the step, 1347.91 ps at the end). At ss the same kick moves the branch by only 47.5 ppm. The
model has no such path, so the step error at tt rose from 2.176 % on the earlier ring to 15.21 %. The
fix belongs to the ring's reference: a reservoir that takes less from one long period, or a reference
loop that settles well inside the 160 ns after the step. A third attempt put a 30 k settling phase
ahead of a 1 M gate filter, and the loop bench then locked at tt with 0.03 ps peak to peak over the
judged cycles (see "Ring reference with a 30 k settling phase before the slow filter").
