# Noise decks with the ring's reference: no operating point at ss_cold and ff

The model bench's noise decks place the ring with its reference on, ref held low and its switched
capacitor as a resistor of 1/(Csc fref) from x to ground. At ss_cold and ff the ring's transient deck
stops on "Transient op failed, timestep too small" and "The operating point could not be simulated
successfully" (`ring_reference.log` in the model bench's hand run on commit b7dc187 and the sign-off
run of commit 85d7d27), so those corners have no jitter figure and the bench exits non-zero.

## Cause

The reference's amplifier loop and its mid divider have no operating point that ngspice finds from zero
at those corners. A nodeset from the settling run did not help in the ring's own runs.

## Fix

Not applied. Start the noise decks' reference from the levels of its settling run with the same held
switches the loop bench uses, or give the decks an ideal branch current for the transient and keep the
reference only in the `.noise` run of the ring's current.
