# Bias pre-run with the detector on bench phases

A bias pre-run with the detector and filter switching on bench phases, so that the detector's load on the filtered Ipd gate would settle before the loop, stopped at tt with a time step too small at refm, the node between the two reference buffer inverters, 50 ps after the first reference edge (2.54 ns).

Workaround: the detector in the pre-run is idle, with its phases and its own reference input low and vs held 50 mV below vdd. Its sink stack then runs into the dump switch and loads ipd as in the loop, and the reference buffer drives the bias alone. The cause at refm with the switching detector is not found.
