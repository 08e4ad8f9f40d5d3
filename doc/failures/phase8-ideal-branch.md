# Sampling phases on an ideal ring branch

The phase8 block deck ran the ring with its reference held off and an ideal source on the branch node (250 uA scaled with cscale and vdd), at lock codes and vc values written into the deck for tt alone. Once the ring took its branch current from its own switched-capacitor reference (178.6 uA at tt), the deck no longer ran the ring the loop locks. Its codes were those of the earlier ring (bands 4, 9 and 12 where the model's trim now picks 4, 8 and 12 at tt), and the rows could not be judged at the other corners.

## Cause

The deck had no way to settle the reference, since that takes about 0.6 us at tt and 1 us at ss, and a plain deck cannot take its lock point from a search.

## Fix

The command bench `benches/phase8.py` replaces the deck. It settles the ring's reference once in its own run, starts each phase run from those levels and holds them for the first nanosecond. The band and gain codes at each corner come from the model's trim (`benches/phase8_codes.json`, written by `tools/phase8_codes.py` from the model bench's logs), and vc is found by a secant search on the phase runs until the ring is within 0.5 % of N x 250 MHz. At tt the spacing errors moved from 0.531, 0.185 and 0.231 ps to 0.479, 0.273 and 0.242 ps at 3, 4 and 5 GHz, and the duty errors from 0.166, 0.107 and 0.036 % to 0.159, 0.100 and 0.026 %.
