# Ladder taps low

The preset taps were 0.7 % low, because the 8-fin ladder enable switch was about 1 k.

Fix: a 16-fin switch, and 0.5 k taken out of the top ladder resistor. The presets are 0.3, 0.6 and 0.9 of vdd within 0.1 % at every corner.
