# Transfer dummies without a DC path

The dummies on vc were drawn with drain tied to source. BSIM-CMG leaves the internal node of such a device without a DC path, and at ff the loop bench stopped in its switching pre-run with a singular matrix at `xmssf.Ndummy_p` and then a time step too small.

A first fix closed the two dummies in a loop through a shared node. That node floats while both dummies are off in pht, so it kept half of their channel charge through the transfer and released it onto vc afterwards. The switch step on vc at tt went from +0.09 to -0.05 mV to -0.14 to -0.49 mV.

Fix: each dummy keeps its drain on vc, and its source reaches vc through a 100 ohm strap, so the dummies act as tied but every device has its drain and source on different nets. The step on vc at tt is back to +0.12 to -0.05 mV, and the filter has an operating point on its own at ff.
