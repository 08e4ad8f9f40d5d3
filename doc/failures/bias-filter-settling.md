# Ipd filter settled too slowly

Ipd took over 1 us to settle after enable, because the 10 k filter resistor left only the 3.7 uA mirror current to charge the 10 pF filter capacitor.

Fix: the filter resistor is 500 ohm, so the reference diode's 1/gm sets the pole (about 2.4 MHz at tt). Settling to 1 % takes about 500 ns, so a loop run starts from the settled voltages.
