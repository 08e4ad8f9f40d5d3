# Model bench timing run ends inside a cycle at ss_cold

The first `signoff sim` of the model bench at ss_cold (commit 5f48bf3) stopped after its ring table
with "no ring edge after the event, so its cycle is not closed". The phase run at N = 16 lasts
16 ns, and its last divider cycle (div at 12.205 ns) ends its transfer at 15.9 ns, after the run's
last ring edge at 15.875 ns, so the transfer's ring cycle could not be counted. At ss_cold the phase
generator is slow enough to take the transfer past the end. At the other corners it ends earlier, and
the cycle was counted.

Fix: the bench drops a divider cycle whose transfer ends after the run's last ring edge, as it
already dropped a cycle whose precharge came after the next reference period. The runs at tt, ss and
ff keep every cycle they kept before, and at ss_cold the phase run keeps the cycle at 8.205 ns.
