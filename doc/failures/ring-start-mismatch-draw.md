# Start-up draw refused by the gain bank and moved by the cell order

The first hand run of the ring bench's start-up case at tt stopped before its first seed with `device without nfin: Nfollow vdd gate src vss nmos_lvt l=20n nfin={64*weight}`. Once the gain units had fixed fin counts, seed 1 ran at 3.8264 GHz in a hand run and at 3.8936 GHz in `signoff sim signoff/pll.toml ring --corner tt`, on the same netlists (schematic, both run folders since overwritten).

## Cause

The gain unit `ring_gain` takes its fin counts from its weight parameter, which the mismatch draw cannot read, and its four instances would in any case share the offsets drawn for the one subcircuit. The draw also visits devices in file order. The hand run's cells list bias ahead of ring, and the sign-off's netlist lists ring_gain, ring and then bias, so one seed put different offsets on the same devices.

## Fix

The start-up case gives each gain instance a subcircuit of its own (`ring_gain_xgain3` to `ring_gain_xgain0`) with the fin counts worked out for its weight, and sorts the subcircuits by name before the draw. Seed 1 at tt then gives 3.8263 GHz in `signoff sim signoff/pll.toml ring --corner tt` (`build/signoff-ring-tt`, commit 6f693d3), and hand runs of the case draw the same offsets as sign-off.
