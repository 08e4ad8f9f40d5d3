# Boosted NMOS beside the transfer gate

A 40-fin lvt NMOS was placed beside the transmission gate and joined vs to vc during pht. Its gate was lifted from a 24 fF boost capacitor whose bottom plate follows vs, so the gate sat near vs + 0.8 vdd and the device gave about 240 ohm at ss at every level, also around vdd/2, where the transmission gate is weakest. An 8-fin lvt NMOS and a 26-fin lvt PMOS on vc, both turned over by boostb, were trimmed in side runs for the least switch step at ss. The transmission gate, its dummies and the presets were left as they were. The netlist is that of commit 5fbe25f, and commit 926b6b0 puts the filter back to the transmission gate alone.

## Result

The pd_mssf deck ran at ss only, since ss missed both checks. The limits are 1 mV for the residual and 0.3 mV a cycle for the hold.

| Corner | Worst transfer residual | Worst hold | Run folder |
|---|---|---|---|
| ss | 2.0564 mV (code 15), 0.3097 mV at code 0 | 0.570624 mV (code 0, vc = 0.220 V) | `build/mssf2/attempt1/pd_mssf-ss` |
| ss, ring muxes of one fin a weight (side run) | 0.9962 mV (code 15) | 0.568314 mV (code 0) | `build/mssf2/side-ringmux/pd_mssf-ss` |

The same deck on the transmission gate alone gives 24.373 mV and 0.282712 mV at ss (`build/mssf2/base-ss`). The presets, the precharge and the transfer timing still pass (worst preset error 0.1547 mV, transfer end 28.07 ps after pht). The share falls from 0.6401 to 0.5827 at code 0 and from 0.6151 to 0.5609 at code 15, most likely because the boost capacitor draws charge from vs at the start of each transfer (with vs = vc at 0.3 to 0.9 vdd, vc ends pht 4.2 to 10.6 mV lower in the side bench). The boosted gate is below 0.1 V 49 ps after pht falls at ss and 27 ps at ff (cycle 9, side runs), later than the transmission gate, and the deck does not time it.

In cycles 5 to 11 of the deck at code 15 (side runs), which hold the acquisition steps, the boosted gate is at most 0.705 V above vc and 0.579 V above vs at ss, and 0.667 and 0.585 V at ff. It reaches 1.148 V above ground at ss and 1.214 V at ff, and the top plate, which carries the PMOS wells, reaches 1.144 and 1.211 V. The cascode of the pull-down sees up to 0.917 V from drain to source at ff, above the 0.7 V nominal.

## Cause

The residual at code 15 is now set by the ring. Its weight-8 gain unit charges 512 follower fins through one mux fin, so 117 ps after a 0.47 V step that gate still lags vc by about 0.13 V and pulls about 15 uA through the transfer path (side run), which keeps vs and vc 2 mV apart through 140 ohm. At code 0 the same gate leaves 0.3097 mV. With the ring as it is, trimmed runs of the deck leave 0.98 mV with an 80-fin and 0.70 mV with a 120-fin boosted device at code 15, their boost parts and cancelling devices scaled alike.

The hold misses because the boosted device's switch charge is not cancelled. Without the two cancelling devices the filter moves vc by -2.85 to -4.06 mV at ss over 0.3 to 0.9 vdd between pht falling and 400 ps later, and by -3.84 to -5.93 mV at ff, against +0.01 to -0.24 mV at ss with the transmission gate alone (side bench with vs = vc held before pht). The boosted device's channel charge follows the boosted overdrive, while capacitors and devices turned over by boostb follow vdd and their own thresholds. No pair of lvt, rvt or sram NMOS and PMOS devices matches both its growth with vc and its growth from ss to ff, and the best pair trimmed over all five corners still leaves 0.55 mV, the best at ss alone 0.17 mV. The deck sees more at low vc than the bench. At vc = 0.22 V the step is +0.3646 mV against +0.1454 mV with the transmission gate alone, and the droop rises from 0.1243 to 0.2060 mV a cycle. Part of that rise is likely a tail of 0.04 to 0.06 mV in the 300 ps after the switch opens (side bench), which the deck counts as droop.

## Next step

The code-15 settling needs the ring's muxes of one fin a weight with sram-threshold PMOS devices, as proposed in "Filter on the ring's own input". With them this gate leaves 0.9962 mV at ss, just within the limit. The hold needs a cancelling device whose charge follows the boosted device's across corners, for example a half-size boosted NMOS on vc whose gate charge is drawn from vs as the main device opens and which is isolated before php. Its boost capacitor must not sit on vc, because the charge its channel takes from vc would return through the capacitor. The cascode of the pull-down also needs a second device or a lower boost before the design goes on.
