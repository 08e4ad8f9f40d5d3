# Loop bench at ss_cold: no operating point for the bias pre-run

The loop bench's bias pre-run stopped at ss_cold before its first time step, in both clean-clone CI
runs of this design (commits 06dcd83 and 89a8475): gmin and source stepping failed, then the transient
operating point failed with "trouble with node refm", the node between the two bench inverters that
buffer the reference. With no pre-run there is no start for the loop, so the loop bench has no figure
at ss_cold. The ring reference's step deck, which has the same reference buffer, stops in the same way
at ss_cold.

## Cause

The pre-run is the one loop deck that still starts from a full operating point of the bias, the
detector, the ring's reference and the buffer together. At -40 C such points have failed before (the
note "No operating point at -40 C", and the enabled bias at ff listed as bias_ff_start), where nodes
held only by leakage fall below gmin. Which node leaves this one without a solution at ss_cold has not
been isolated, and refm is only where the last attempt diverged.

## Fix

Not yet made. The pre-run can start as the loop run does, with uic from held levels (the bias deck's
own end state and the ring reference's settling run), so that no operating point of the whole deck is
needed.
