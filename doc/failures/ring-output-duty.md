# Ring output duty 41 to 44 %

The output inverters tripped below the middle of the vbot-to-vdd swing of the ring nodes.

Fix: weak cross-coupled keepers on each output pair. Duty is 48.8 to 49.4 % over the corners.
