# Reference mirror drain mismatch

The PMOS mirror that copies the reference current was 4 % off, because its drain sat at 0.18 V while the source device's drain sat at 0.35 V.

Fix: a 16-fin PMOS cascode (Nshift), gated from the amplifier tail, brings the mirror drain within 25 mV of the reservoir node.
