# Loop bench on the ring's own reference: not judged locked

With the ring's current taken from its own switched-capacitor reference, the loop bench counts exactly
16 ring cycles in each of the last 10 reference periods at tt and ss, but its lock check fails: at tt
the reference delay after div is 1393.4 ps before the 100 ps step and 1342.4 ps at the end, with
-2.26 ps of phase drift in the 20 ns before the step (hand run `build/loop-ring-tt` on commit a5ef5bd,
and the sign-off run of commit 85d7d27 at tt and ss).

## Cause

Not yet confirmed. The bench holds the reference's nodes at the levels of a separate settling run on
its own bias copy for the first 8 ns, and a 0.2 % drift of the ring's current moves the static phase by
about 30 ps, so the 260 ns run cannot tell a start transient from a loop fault.

## Fix

Not applied. Settle the reference inside the bias pre-run under the loop's own bias and reference, or
run longer before the step, then judge lock again.
