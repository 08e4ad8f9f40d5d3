# Floating switch-stack nodes

The series switches of the band segments left floating nodes, and the operating point failed.

Fix: 1 M from each stack node to vbot. Note that these nodes then settle with a time constant of about 65 ns, so a run must start from their settled voltages.
