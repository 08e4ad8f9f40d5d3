# One-sided duty trim

An NMOS-only starved trim saturated at about 47 to 49 % duty, because the switch device limits the edge at high control voltage, so the duty could not be pulled down far enough.

Fix: one NMOS-starved stage on the falling edge and one PMOS-starved stage on the rising edge, two stages apart, each with a floor resistor.
