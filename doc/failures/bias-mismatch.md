# Ipd mismatch

The first cut's Ipd mirrors were in weak inversion, with sigma near 14% for the 64:512 pair and near 38% for the bias's 5:5 PMOS copy. The sink-stack reference removes the PMOS copy and the diode from the current's path, and the stacks (16 devices of 128 fins in the bias, 1024 fins in the detector, 160n) reach gm/Id near 20 at tt, so the stacks alone should give about 1.4% and the 400-fin amplifier pair about 0.6%.

The fixed-seed run does not bear this out, so this failure is open. You can repeat it with `benches/ipd_mismatch.py`, which runs the bias and the detector at tt with `with_mismatch` on both cells (sigma 30 mV/sqrt(nfin), seeds 1 to 20) and measures Ipd from 1.1 to 1.2 us, the bias deck's settled window. It prints each seed, then the mean, sigma and sigma/mean of Ipd, and exits with 1 when a run fails or sigma/mean exceeds 2%.

The table holds the figures of an earlier window, 0.5 to 0.6 us from enable, at tt.

| Run | Ipd (uA) | Reference (uA) | Ratio | Offset of x (mV) |
|---|---|---|---|---|
| nominal | 34.9910 | 4.3666 | 8.0133 | -1.206 |
| seed 1 | 21.8422 | 3.1080 | 7.0277 | 35.767 |
| seed 2 | 40.2920 | 4.5683 | 8.8199 | -8.741 |
| seed 3 | 35.1767 | 4.3274 | 8.1287 | 2.526 |
| seed 4 | 34.6114 | 4.3791 | 7.9037 | -1.312 |
| seed 5 | 28.3957 | 3.8288 | 7.4164 | 22.139 |
| seed 6 | 38.5288 | 4.5101 | 8.5427 | -9.551 |
| seed 7 | 34.5057 | 4.4169 | 7.8123 | -7.305 |

Seed 2 stopped with "timestep too small" at ref before the PMOS stacks were given their header (see the note on the operating point at -40 C), and it now runs. Seed 1 is still 37% low. Its reference stack carries 3.108 uA, where Csc*fref*(vdd - x) at that x gives 3.93 uA, so the loop has not settled by 0.6 us, and its ratio of 7.03 is ipd still lagging vgate through the filter. The amplifier's tail, fed from the 5-fin beta multiplier through a 4-fin device, runs far below its nominal current in that seed, ampa rises, and the amplifier's gain of about 5 cannot take up the gap between its balance and the vg that Nsource needs.

In that window the ratio follows the offset of x (7.03 at +35.8 mV, 8.82 at -8.7 mV), as expected when ipd trails vgate through the filter while the amplifier pulls x to its offset balance. The stacks' own offsets are near 1 mV for each device and cannot give ratio errors of 5 to 12%. The window was therefore moved to 1.1 to 1.2 us, and the 20 seeds have not yet been run there.

Seed 8 stopped at 0.19 ns with "timestep too small" at xpd.refb, in the detector held in evaluate (ref tied to vss), so a mismatch case also upsets the detector's start. Its cause is not isolated.

The amplifier needs a tail current that does not depend on the small beta multiplier devices (larger Nbeta1, Nbetap1 and Nbetap2 with Rbeta scaled, and a tail mirror with more fins), or more gain with its own compensation.
