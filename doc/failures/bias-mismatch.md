# Ipd mismatch

The first cut's Ipd mirrors were in weak inversion, with sigma near 14% for the 64:512 pair and near 38% for the bias's 5:5 PMOS copy. The sink-stack reference removes the PMOS copy and the diode from the current's path, and the stacks (16 devices of 128 fins in the bias, 1024 fins in the detector, 160n) reach gm/Id near 20 at tt, so the stacks alone should give about 1.4% and the 400-fin amplifier pair about 0.6%.

The fixed-seed run (with_mismatch on the bias and pd cells, sigma 30 mV/sqrt(nfin), tt, 0.6 us from enable) does not bear this out, so this failure is open. The nominal run gives Ipd = 34.99 uA with the amplifier 1.2 mV off vmid. Seed 1 gives 21.96 uA (-37%) with x 36 mV above vmid. There the amplifier's tail, fed from the 5-fin beta multiplier through a 4-fin device, ran far below its nominal current, ampa rose from 0.394 to 0.446 V, and the amplifier's gain of about 5 could not take up the gap between its balance and the vg that Nsource needs. Seed 2 stopped at 10.03 ns, just after en rose, with "timestep too small" at ref.

The amplifier needs a balance that does not depend on the beta multiplier, for instance a tail current taken from the reference itself with a start-up path, or more gain with its own compensation.
