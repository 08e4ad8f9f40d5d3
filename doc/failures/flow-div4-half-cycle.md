# Flow: half-cycle path into the falling-edge counter

## Failure

With the start-step clear and the lock time-out added, the routed logic missed setup by 24.1 ps at
the slow library (`bash flow/run.sh`, 5 % derate). The worst path ran from the div4 domain's
synchronised request, clocked on the rising edge, through the increment of the falling-edge
counter, clocked on the falling edge, so it had half of the 580 ps div4 period. The same path had
held 14.1 ps of slack before, so placement alone moved it across zero.

## Fix

The request is retimed to the falling edge by one flop, and the falling-edge counter takes its
enable from that flop, which gives its increment a whole div4 period. Its window keeps its length
and starts and ends one falling edge later, still before the handshake falls. The routed logic then
met setup with 25.4 ps at the slow library and hold with 34.3 ps at the fast one, and the logic
bench passed its 47 cases with no failures.
