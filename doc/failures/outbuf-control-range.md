# Corrector output range missed the trim centre

A single-stage amplifier swung only from about 0.33 to 0.48 V, which did not contain the 0.33 to 0.46 V needed at ss.

Fix: a second gain stage with a near rail-to-rail output.
