# No operating point for vc at ff with the gain units on it

With the ring's own input on vc, the pd and mssf deck found no operating point at ff for its second run at gain code 15. Gmin and source stepping both failed, the transient stopped at its first point, and the control section went on to print `check_presets = 0` and `check_transfer_timing = 0` from empty vectors, while the run at gain code 0 had passed (`build/v1/pd_mssf-ff`). An operating-point run of the same netlist at gain code 15 fails the same way (`build/exp/opff`).

## Cause

At time zero the transfer gate and the preset switches are off, so only leakage sets vc. With the gain units on, vc also carries the follower gates behind the muxes, and at -40 C these leakage currents are too small for the solver to find a level.

## Fix

The deck starts vc at vpivot with `.ic v(vc)={0.6*vdd}`, the level the trim's presets leave it near, and then lets it go. The operating point at ff and gain code 15 then solves (vc 0.441 V, `build/exp/opff`). The first transfer of the run takes vc to the level that the run sets, and the measurements start at the second cycle.

## With the sram-threshold preset PMOS

With the preset PMOS at 3 sram fins (commit 9f7413c) the operating point at ff failed again despite the initial condition, this time at gain code 0, and the deck printed `check_presets = 0` and `check_transfer_timing = 0` from the code-0 run that never started (`build/v4/pd_mssf-ff`). The same operating point solves with the lvt device or with 4 sram fins (`build/exp/opff`, `build/exp/preset4/op-ff-code0`), and the deck meets all its checks at ff on commit 6905bb3 (`build/v5/pd_mssf-ff`). The failure lies with the solver rather than the circuit, so a later change to the devices on vc can bring it back.
