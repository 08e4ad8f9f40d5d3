# Gate-only dummy on inn

The dummy load on inn was an NMOS and a PMOS with drain, source and bulk on one rail. The internal
nodes of the BSIM-CMG model then had no DC path. With the other dummies drawn the same way (the
filter's transfer dummies and the phase generator's loads), it left the whole loop without an
operating point, which ended in NaN, and at ff in a singular matrix at the filter's dummy.

Fix: the dummy is now a copy of the input inverter (2 and 3 fins) driving its own unused node `a0d`.
Every device has a DC path, and inn still sees the same gate and Miller load as inp, so the ring's
p2 and n2 stay equally loaded. The buffer's own decks find their operating point with it, and the
whole loop has not been rerun.
