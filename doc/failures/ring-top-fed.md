# Top-fed ring ran out of headroom

The first ring was fed from the top by a PMOS mirror. Its swing equalled the top rail voltage, and the mirror ran out of headroom at ss, so the tuning gain collapsed there.

Fix: the ring is fed from the bottom through a wide NMOS sink, and six inverters on vdd restore full swing at the phases.
