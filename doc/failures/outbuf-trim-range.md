# Lopsided trim range

The trim covered only +10 % and -40 %, because the second trim stage drove three times the load of the first.

Fix: the inverter after the first trim stage is sized like the restore inverter (6/8 fins), so both trim stages see equal load.
