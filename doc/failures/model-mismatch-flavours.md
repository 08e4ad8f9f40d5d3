# Mismatch draw skipping rvt and sram devices

The first model bench run at ss with the rvt precharge switch in the detector gave a worst-seed bandwidth of 0.38 MHz in the sign-off's draw, on seed 5, with Ipd at 5.7 % of nominal and the bias's switched reference at 0.76 uA (`build/signoff/pll.sim.model`). Seed 3, which fell to the bias's low-current state before, gave 1.065 of nominal. A hand run of the bench at ss (`build/model-hand-ss`) gave no collapsed seed and an Ipd spread of 2.39 %.

## Cause

The mismatch step matched only nmos_lvt and pmos_lvt devices, so the rvt precharge switch got no offset and was not counted. Devices are drawn in netlist order, and the sign-off's netlist places pd ahead of bias, so every bias device took the draw of the one before it and each seed became a different draw of the bias. The hand run lists bias first and was not shifted.

## Fix

The mismatch step matches every threshold flavour of the kit (lvt, rvt, slvt and sram). The sign-off's draw at ss then gives seed 3 at 21.2 % of nominal Ipd again, with a worst-seed bandwidth of 1.504 MHz, and the other seeds at 0.78 to 1.07 of nominal (`build/signoff/pll.sim.model.v2`). The low state of seed 3 is the bias's own, described in the note "Bias collapses on some mismatch seeds".
