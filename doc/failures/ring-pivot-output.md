# Pivot-side output bent the tuning curve

Taking the gain bank's output from the pivot side needed an extra mirror, and the pivot device's gm moved with its own current, which bent the curve.

Fix: the units sum straight into the sink's reference diode, which has the right sign for a bottom-fed ring.
