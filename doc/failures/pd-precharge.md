# Precharge too weak at ss

The 64-fin precharge PMOS left 9.2 mV on C1 at ss, and the shortfall carried into the next cycle as a 3.8 to 4.6 mV error.

Fix: 128 fins, driven by a 10/16-fin inverter from php. The residual is 0.21 mV at ss.
