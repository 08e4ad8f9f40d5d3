# Phase gaps spread with the capacitor corner

The gaps spread 2.5 times from ff to ss, leaving php only 52 ps wide at ss and 5 GHz. The delay line used ideal 2 fF capacitors, whose delay spread with cscale on top of the devices, and the phase output stages were slow.

Fix: gate capacitors on one node followed by a sharp inverter, and stronger php, pht and phe output stages. php at ss and 5 GHz is 127 ps, and the smallest gap is 32 ps (ff).
