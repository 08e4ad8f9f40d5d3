# Precharge leakage into vs at 125 C

At ss the pd deck gave a mirror ratio 1.49 % low, and 2.91 % low at the ff-low-hot crossing, although the sink stack's drain sat above the bias sink's. The pd and mssf deck also missed its precharge check at ss, with 2.83 mV left on vs after 117 ps of php, against 0.21 mV when the precharge switch was first sized.

## Cause

The 128-fin lvt precharge PMOS is off in evaluate with its gate and source at vdd. At 125 C one fin leaks 4.8 nA at ss and 7.9 nA with ff devices, so the switch fed 0.57 uA back into vs at the pivot (`build/exp/pd/base-ss`), 1.6 % of Ipd. The steering switches Ndump and Nstop leak under 2 nA in all, because their gates sit below their sources.

## Fix

The precharge switch is an rvt PMOS of 256 fins, driven by a 14/22-fin inverter. An rvt fin leaks about a fifth as much and conducts about 0.8 times as well. The ratio is now -0.43 % at ss and -0.94 % at ff-low-hot (`build/fin/pd-ss`, `build/cross/pd-ff-low-hot`), and the precharge leaves 0.16 mV at ss (`build/final/mssf-ss`). The larger switch adds about 5 fF at vs, which C1 gives up.
