# Bias pre-run without an enable edge

The loop bench settles the bias alone before the closed loop, because the operating point sees a static reference and has no Ipd. With en tied high from the start, the bias's fast start never ran, since its timer reads the enable edge. After 1.5 us on the reference the Ipd gate stack still moved 3.3 mV a reference period (xbias.ndiode_6, hand run at tt), and ipd read 0.3007 V instead of its settled 0.3111 V.

Fix: the pre-run raises en 5 ns after the start, as the logic does, so the fast start bypasses the Ipd filter. At tt ipd then reads 0.31118 V after 1 us, moving 0.03 uV a reference period, so 1 us of pre-run is enough.
