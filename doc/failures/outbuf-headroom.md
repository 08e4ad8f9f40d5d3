# Corrector headroom at ss

With 128 fins the mirror ran at about 15 mV of gate drive, in triode with an amplifier gain near 6, and at full slew the degenerated diode pushed the input pair into triode. Settling at ss exceeded 110 ns.

Fix: a 40 nm mirror and replica, about 5.5 uA of tail current with 70 mV across the degeneration, and a 1.2 pF integrator capacitor.
