# wenmere-clock datasheet

wenmere-clock is the sampling clock of a time-interleaved SAR converter on the ASAP7 predictive
FinFET PDK. You feed it a 250 MHz reference and it gives you 3.0, 4.0 or 5.0 GHz on a
complementary output pair, with a duty-cycle corrector that holds the output near 50 % whatever
the ring's own duty, and eight sampling phases 45 degrees apart for a wider interleave. The loop is Type-I. A dynamic phase detector discharges the master capacitor
C1 of a master-slave sampling filter for the time between the divider edge and the reference edge,
and once a reference period C1 shares its charge with the slave capacitor C2, which holds the
ring's control voltage vc. The filter pole is set by the ratio C2/(C1+C2) and the reference rate,
and the detector current comes from a switched capacitor clocked by the reference, so the loop gain
depends only on the ring's tuning gain. The control logic trims that gain once at start-up by
counting the divider at two preset control voltages, which aims the bandwidth at 10 MHz, a
twenty-fifth of the reference, at every corner.

This is a pre-layout design. Every analog figure below comes from hand-written transistor netlists
simulated in ngspice with estimated wire loads (schematic), or from the edge-by-edge model of the
loop fed by block runs of those netlists at the same corner (model). The logic's figures come from
the RTL under Icarus. Nothing is drawn, so no figure comes from an extracted layout.

## Block diagram

```
ref ──┬──────────────▶ pd ──vs──▶ mssf (C1 │ C2) ──vc──▶ ring ──┬──▶ outbuf + DCC ──▶ clk_out, clk_outb
      │                ▲ ▲  │hit      ▲                 ▲       ├──▶ phase8 ──▶ ph0..ph7, 45° apart
      │         phases │ │ipd│        │ vlo/vpivot/vhi  │ band, │
      │                │ │   │        │                 │ gain  └──▶ divider ÷12/16/20 ──┬─ div
      │            nocgen ◀──┼────────┼──────── st0..st2 ◀┼────────────────────────────────┤
      │                   bias (beta multiplier, switched-capacitor Ipd, ladder)        ├─ div4
      └──▶ wenmere_ctrl (start-up, band search, gain trim, lock, registers) ◀──────────────┘
```

The analog top level is the subcircuit `pll` in `analog/pll.sp`. It places eight blocks and the
long-net wire loads, and you include it from your own deck. The logic's top is the module
`wenmere_ctrl` in `rtl/wenmere_ctrl.sv`, clocked by the reference.

| Block | Subcircuit | What it does |
|---|---|---|
| Phase detector | `pd` | Precharges vs to vdd, then sinks Ipd from vs from the divider edge until the latched reference edge, and reports in `hit` whether the reference edge fell inside the evaluate window |
| Sampling filter | `mssf` | C1 on vs, C2 on vc and the transfer gate between them, with switches that hold vc at vlo, vpivot or vhi during calibration |
| Phase generator | `nocgen` | Evaluate, transfer and precharge phases decoded from the divider's states at ring-cycle resolution |
| Ring | `ring` | Three pseudo-differential starved stages, a 4-bit band bank of 15 thermometer capacitor segments and a 4-bit tuning-gain bank that is linear about vpivot |
| Divider | `divider` | Two TSPC divide-by-2 stages (`div4`), then a static divide-by-3, 4 or 5 (`div`) |
| Bias | `bias` | Beta multiplier at 80 uA a branch, started by a copy of its branch current, the switched-capacitor detector current, the ring's reference current and the preset ladder vlo, vpivot and vhi (0.3, 0.6 and 0.9 of vdd) |
| Output buffer | `outbuf` | Edge-trim stage and driver, with a duty-cycle integrator that senses both outputs |
| Eight-phase output | `phase8` | Taps on the ring's six outputs, each averaged with its neighbours from the other two stages, eight resistor interpolators and an output buffer each |

## Pins

### Analog top level `pll`

Every local net carries 0.15 fF of wire, and the long nets carry the stated loads below. All
wire loads scale with the corner's `cscale` and `wscale`. The logic-level inputs are static
during lock and are driven by the flops of `wenmere_ctrl`.

| Pin | Direction | Domain | Load and what you must respect |
|---|---|---|---|
| `vdd`, `vss` | supply | | 0.7 V ±5 % |
| `ref` | in | reference, 250 MHz | Drives the detector's reference latch and the bias's switched capacitor. The loop bench drives it from a 6-fin inverter (after a 2-fin one) through 1 fF of wire with 20 ps source edges, so drive it at least as hard. Its duty cycle does not enter the detector gain. |
| `en` | in | static, from `en` | Enables the bias and the ring. |
| `nsel1`, `nsel0` | in | static, from `nsel` | Divide ratio: 00 for 12, 01 for 16, 10 for 20. Code 11 is not used and the logic refuses it. |
| `band3` to `band0` | in | static, from `band` | Band code of the ring. |
| `gain3` to `gain0` | in | static, from `gain` | Tuning-gain code of the ring. |
| `cal`, `calsel1`, `calsel0` | in | from `cal`, `calsel` | High `cal` holds vc at vlo (00), vpivot (01) or vhi (10). Low `cal` closes the loop. |
| `dccen` | in | static, from `dccen` | Enables the duty-cycle corrector. |
| `clk_out`, `clk_outb` | out | ring, N × 250 MHz | The sampling clock pair. Each carries 10 fF of wire inside `pll`, and the loop and dcc benches add 20 fF of sampling switches to each. Your switches must not load either output with more than 20 fF, and the two outputs must be loaded alike, because the corrector senses both. |
| `ph0` to `ph7` | out | ring, N × 250 MHz | Eight sampling phases, each 45 degrees after the one before it. Each carries 10 fF of wire inside `pll`, and the phase8 and loop benches add 2 fF for a sub-converter's sampling-switch driver. Load all eight alike, with no more than 2 fF each beyond the wire, because an unequal load skews its phase. |
| `div` | out | reference rate | Divider output to the phase generator and to the logic's `div`, with 2 fF of wire. The benches load it with that wire alone, so place the logic's input close to the divider. |
| `div4` | out | ring ÷ 4, up to the band search's fastest rate | Divide-by-4 output to the logic's counter, with 2 fF of wire and no other bench load. Place the logic's input close to the divider. |
| `vc` | out | analog | Control voltage on C2, with 1 fF of wire. It is brought out for observation only. Any load you add adds to C2 and to its droop, so leave it unconnected in the product. |
| `hit` | out | reference rate, asynchronous to `ref_clk` | Set once a reference period when the reference edge fell inside the evaluate window. It is driven by a 2-fin inverter and carries 0.15 fF of local wire, and the logic takes it through a two-flop synchroniser. |

The internal long nets carry these stated loads: the ring phases p1 to p3 and n1 to n3 to the
divider and the buffer 1 fF each, and vc, vs, ipd and ivco 1 fF each.

### Logic top level `wenmere_ctrl`

Every output is a flop on `ref_clk`. The divider's outputs are counted in their own clock domains,
and each domain has an asynchronous reset that is released synchronously to its own clock.

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| `ref_clk` | in | 1 | | 250 MHz reference, the logic's clock, the same signal as `ref` |
| `rst_n` | in | 1 | asynchronous | Reset, active low, released synchronously in each domain |
| `div4` | in | 1 | own clock | Counted on both edges during the band search and the gain trim |
| `div` | in | 1 | own clock | Counted in Gray code for the lock detector |
| `hit` | in | 1 | asynchronous | Two-flop synchroniser on `ref_clk` |
| `reg_write` | in | 1 | `ref_clk` | Write strobe, one cycle a write |
| `reg_addr` | in | 5 | `ref_clk` | Register address for both write and read |
| `reg_wdata` | in | 16 | `ref_clk` | Write data |
| `reg_rdata` | out | 16 | `ref_clk` | Read data of `reg_addr`, one cycle late |
| `en` | out | 1 | `ref_clk` | To `pll` pin `en` |
| `nsel` | out | 2 | `ref_clk` | To `nsel1`, `nsel0`, latched when calibration starts |
| `band` | out | 4 | `ref_clk` | To `band3` to `band0` |
| `gain` | out | 4 | `ref_clk` | To `gain3` to `gain0` |
| `cal` | out | 1 | `ref_clk` | To `cal` |
| `calsel` | out | 2 | `ref_clk` | To `calsel1`, `calsel0` |
| `settle` | out | 1 | `ref_clk` | High through the start step. No pin of `pll` takes it in this version. |
| `dccen` | out | 1 | `ref_clk` | To `dccen` |
| `lock` | out | 1 | `ref_clk` | Lock indicator |

## Registers

The register port is synchronous to `ref_clk`. A write to a read-only or unmapped address, or a
value out of range, changes nothing and sets the write-error bit. A valid write to NSEL or to a
target during calibration restarts the calibration.

| Address | Name | Access | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0x0000 | bit 0 enable, bit 1 relock enable, bit 2 DCC enable |
| 0x01 | COMMAND | wo, reads 0 | | bit 0 start calibration (while enabled), bit 1 clear the sticky loss-of-lock, time-out and error bits |
| 0x02 | NSEL | rw | 0x0001 | bits 1:0, 00 N = 12, 01 N = 16, 10 N = 20; 11 is refused |
| 0x03 | OVERRIDE | rw | 0x0088 | bits 3:0 band, 7:4 gain, bit 8 band override, bit 9 gain override, taken at the next calibration |
| 0x04, 0x05 | TARGET12_BELOW, TARGET12_ABOVE | rw | 74, 74 | count targets at N = 12 for lock points below and above vpivot (both edges of div4, 128 cycles), 32 to 511 |
| 0x06, 0x07 | TARGET16_BELOW, TARGET16_ABOVE | rw | 99, 99 | the same at N = 16 |
| 0x08, 0x09 | TARGET20_BELOW, TARGET20_ABOVE | rw | 124, 124 | the same at N = 20 |
| 0x0A | STATUS | ro | 0 | bit 0 lock, 1 sticky loss of lock, 2 calibration done, 3 calibration failed, 6:4 reason (1 too fast at vlo, 2 too slow at vhi, 3 gain saturated, 4 no div4 clock, 5 no lock within 128 cycles of the close), 7 busy, 8 write error, 9 lock side above vpivot, 10 sticky lock time-out |
| 0x0B | CODES | ro | | bits 3:0 band, 7:4 gain, 9:8 nsel in use |
| 0x0C, 0x0D, 0x0E | SEARCH_COUNT, LOW_COUNT, HIGH_COUNT | ro | 0 | last counts |
| 0x0F | WINDOW_ERROR | ro | 0 | last lock-window count error, signed |
| 0x10 to 0x1F | | unmapped | | |

A chip does not know its corner, so it writes one set of targets for every corner: the reset
targets, equal on both sides of vpivot, unless your own characterisation gives others. The model
bench instead sets each ratio's targets from the corner's own tuning curve and the design's
detector gain (listed under "Model lock points"), and every model bandwidth, phase margin and lock
point in the results was found with those per-corner targets. The trim sets the tuning gain, and so
the bandwidth, about in proportion to the target. At N = 16 the per-corner targets run from 90 to
110 against the reset 99, so a chip with the reset targets sits up to about a tenth away from the
model's bandwidth at that corner. This datasheet gives no bandwidth with the reset targets.

## Start-up and calibration

After reset, bring the IP up as follows:

1. Release `rst_n`. The registers take their reset values, so N = 16 is selected and vc is held at vpivot.
2. If you need another ratio or other targets, write NSEL and the two targets of that ratio.
3. Write CONTROL with the enable bit set, and with relock and DCC enable as you need them (0x0007 sets all three).
4. In a later cycle, write COMMAND with bit 0 set. A start written while the enable bit is clear is ignored.
5. Poll STATUS. Busy stays set through the steps below, then calibration done and, a little later, lock are set.

The sequencer takes these steps, counted in reference cycles of 4 ns.

| Step | What it does | Reference cycles |
|---|---|---|
| Start | Latches N, the targets and the override bits, holds `settle` high and the `div4` counter cleared, and waits for the bias and the ring with vc at vpivot | 64 |
| Band search | Four binary steps from band 8, each 8 cycles to settle and a 32-cycle count of both edges of `div4` against 16·N, then the nearer of the last two bands. A fifth step probes band 0 when the search reaches band 1 without having met a slow band. | 4 or 5 steps of 40 and the count's handshake |
| Gain trim | Counts 128 cycles at vlo and at vhi at gain code 8, computes the code from the bank's linear law and the target for the lock's side of vpivot (the mean of the two targets when the band's count at vpivot lies within one edge of the goal, since the side cannot be told there), counts at vlo and vhi once more at that code and steps it by one if it is more than half a step off | 4 counts of 136 and their handshakes, and up to 16 to compute |
| Close | Releases vc and lets the loop settle before the lock detector starts | 32 |
| Lock | `hit` on every cycle and a count error of at most one over one 32-cycle window | at least 32, at most 96 before the time-out |

Each count ends with a handshake back from the `div4` domain of a few cycles. A count that gets
no answer within 16 cycles fails the calibration with reason 4, so a stopped ring is reported
rather than waited for. The model's lock time from cold start, with this sequence closed around
the RTL at each corner's block parameters, is in the results, and the lock time at each ratio is
in the table under "Model lock points".

Calibration fails only when the target is out of reach after the trim: the target count lies
outside the counts at vlo and vhi less a margin (reasons 1 and 2), or the gain code saturates
(reason 3). A search that ends at band 0 or 15 is not by itself a failure, because a trimmed band
reaches about ±5 % about its pivot. After a failure the sequencer holds vc at vpivot until the
next start, and you can set the band or the gain by OVERRIDE and start again.

A loop that has not locked 128 cycles after the close, twice the close step and one lock window,
times out with reason 5 and sets the sticky time-out bit, and a new calibration starts when relock
is enabled.

In lock, four successive reference cycles without `hit`, or a count error beyond one in two
successive windows, is a loss of lock. It sets the sticky bit, which COMMAND bit 1 clears, and
starts a new calibration when relock is enabled. Temperature drift after the trim is not
compensated, so if the die temperature moves a long way after lock, start a new calibration.

## Operating conditions

The IP runs from a 250 MHz reference at N = 12, 16 or 20, from a supply of 0.7 V ±5 % and from
-40 to 125 °C. The PDK has no resistors or capacitors, so they are ideal elements whose spread is
carried by the corners' `rscale` and `cscale`, and `wscale` scales every wire load. Mismatch is a
threshold offset with a sigma of 30 mV divided by the square root of the fin count. The five
sign-off corners are these.

<!-- generated: corners -->
Made by `tools/datasheet.py` from the specification's limits file.

| Corner | Devices | vdd | Temperature | rscale | cscale | wscale |
|---|---|---|---|---|---|---|
| tt | tt | 0.7 V | 25 °C | 1.0 | 1.0 | 1.0 |
| ss | ss | 0.665 V | 125 °C | 1.2 | 1.1 | 1.0 |
| ff | ff | 0.735 V | -40 °C | 0.8 | 0.9 | 1.0 |
| ss_cold | ss | 0.665 V | -40 °C | 1.2 | 1.1 | 1.0 |
| ff_hot | ff | 0.735 V | 125 °C | 0.8 | 0.9 | 1.0 |
<!-- end generated -->

The corners pair slow devices with the low supply and slow passives, hot and cold, and fast
devices with the high supply and fast passives, cold and hot. Each block's shortest deck was also
run, on an earlier design (commit 1e95c6d), at the crossings that the ranges allow (slow devices
cold, now the corner ss_cold, fast devices hot at the low supply, and each with its passives moved
against its devices), as the table "Block decks at the crossings" records. The phase generator,
the divider and the buffer met every check there. The ring's 3 to 5 GHz cover broke with fast
devices hot at the low supply (f_low 3.302 GHz), because the ring's reference current then followed
temperature and the resistors; at ss_cold the ring now meets range and overlap (1.7726 and
5.2564 GHz, 29.56 %, clean-clone CI run of commit 89a8475). The bias missed its reference check at
every crossing, by -2.9 to +6.5 %. The detector missed its saturation check, and the filter its
transfer settling and hold, with fast passives at ss, and the filter missed its transfer settling
with slow devices cold as well, as it still does at the corner ss_cold. The crossings have not been
rerun on the present ring and bias, so treat the IP as specified at the five sign-off corners
alone.

## Results

The table gives every row of the specification at every corner where it applies. Sign-off holds
each figure to its limit in the run that the table names.

<!-- generated: results -->
Made by `tools/datasheet.py` from the clean-clone CI run of commit ae7b4b9. The sign-off verdict of that run is OPEN.

| Row | Limit | tt | ss | ff | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency of the slowest band (`range_low`) | at most 3 GHz | 2.206 | 2.0052 | 2.4074 | 1.7726 | 2.9031 | schematic | ring bench, `spec/ring/tt`, `spec/ring/ss`, `spec/ring/ff`, `spec/ring/ss_cold`, `spec/ring/ff_hot` |
| Highest frequency of the fastest band (`range_high`) | at least 5 GHz | 6.2484 | 5.6992 | 6.6491 | 5.2564 | 7.8283 | schematic | ring bench, `spec/ring/tt`, `spec/ring/ss`, `spec/ring/ff`, `spec/ring/ss_cold`, `spec/ring/ff_hot` |
| Least overlap of adjacent bands, as a share of a band's span (`band_overlap`) | at least 15 % | 26.6939 | 17.5762 | 27.94 | 29.5596 | 32.8716 | schematic | ring bench, `spec/ring/tt`, `spec/ring/ss`, `spec/ring/ff`, `spec/ring/ss_cold`, `spec/ring/ff_hot` |
| Closed-loop bandwidth at 4 GHz after trim (model) (`bandwidth`) | 8 to 12 MHz | 10.91 | 9.402 | 9.136 | **6.935** | 9.162 | model, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/tt`, `spec/model/ss`, `spec/model/ff`, `spec/model/ss_cold`, `spec/model/ff_hot` |
| Closed-loop bandwidth within 10% (model, stretch) (`bandwidth_stretch`, stretch) | 9 to 11 MHz | 10.91 | 9.402 | 9.136 | **6.935** | 9.162 | model, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/tt`, `spec/model/ss`, `spec/model/ff`, `spec/model/ss_cold`, `spec/model/ff_hot` |
| Phase margin at 4 GHz after trim (model) (`phase_margin`) | at least 50 deg | 70.32 | 71.17 | 70.95 | 74.36 | 71.26 | model, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/tt`, `spec/model/ss`, `spec/model/ff`, `spec/model/ss_cold`, `spec/model/ff_hot` |
| Integrated jitter, 10 kHz to 125 MHz, estimated from ISF and device noise (model) (`jitter`) | at most 4 ps | n/a | 2.857 | n/a | 2.848 | n/a | model, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/ss`, `spec/model/ss_cold` |
| Integrated jitter (model, stretch) (`jitter_stretch`, stretch) | at most 3 ps | n/a | 2.857 | n/a | 2.848 | n/a | model, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/ss`, `spec/model/ss_cold` |
| Lock from cold start with band search and gain trim (model and logic) (`lock_time`) | at most 5 us | 4.268 | 4.296 | 4.248 | 4.288 | 4.26 | model with the RTL under cocotb, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/tt`, `spec/model/ss`, `spec/model/ff`, `spec/model/ss_cold`, `spec/model/ff_hot` |
| Closed loop on transistors reaches and holds lock (typical corner) (`lock_typical`) | at least 1 | 1 | n/a | n/a | n/a | n/a | schematic | loop bench, `spec/loop/tt` |
| Closed loop on transistors reaches and holds lock (every corner) (`lock_corners`) | at least 1 | **no figure** (the bench printed 1, which sign-off did not take) | **no figure** (the bench printed 1, which sign-off did not take) | **no figure** (the bench printed 1, which sign-off did not take) | **no figure** | **no figure** (the bench printed 1, which sign-off did not take) | schematic | loop bench, `spec/loop/tt`, `spec/loop/ss`, `spec/loop/ff`, `spec/loop/ss_cold`, `spec/loop/ff_hot` |
| Reference spur in the locked loop run (transistors) (`ref_spur`) | at most -35 dBc | **no figure** (the bench printed -59.93, which sign-off did not take) | **no figure** (the bench printed -66.24, which sign-off did not take) | **no figure** (the bench printed -56.04, which sign-off did not take) | **no figure** | **no figure** (the bench printed -67, which sign-off did not take) | schematic | loop bench, `spec/loop/tt`, `spec/loop/ss`, `spec/loop/ff`, `spec/loop/ss_cold`, `spec/loop/ff_hot` |
| Power of the analog blocks, divider and buffer (transistors) (`power`) | at most 20 mW | 3.035 | n/a | n/a | n/a | n/a | schematic | loop bench, `spec/loop/tt` |
| Model against transistors on the phase-step response (`model_agreement`) | at most 20 % | **no figure** (the bench printed 2.385, which sign-off did not take) | **no figure** (the bench printed 0.8235, which sign-off did not take) | **no figure** (the bench printed 2.824, which sign-off did not take) | **no figure** | **no figure** (the bench printed 2.163, which sign-off did not take) | schematic against the model | loop bench, `spec/loop/tt`, `spec/loop/ss`, `spec/loop/ff`, `spec/loop/ss_cold`, `spec/loop/ff_hot` |
| Worst output duty error after correction, input duty 40 to 60%, over mismatch seeds (`duty`) | at most 1.5 % | 0.4492 | 0.7054 | 0.4917 | 0.6507 | 0.4748 | schematic, worst of the nominal devices and mismatch seeds 1 to 3, at 4 GHz only | dcc bench, `spec/dcc/tt`, `spec/dcc/ss`, `spec/dcc/ff`, `spec/dcc/ss_cold`, `spec/dcc/ff_hot` |
| Failed checks of the self-checking logic bench around the model (`logic_bench`) | at most 0 | 0 | n/a | n/a | n/a | n/a | RTL under Icarus | logic bench, `spec/logic/tt` |
| Outputs unknown after reset in Icarus (`reset_unknowns`) | at most 0 | 0 | n/a | n/a | n/a | n/a | RTL under Icarus | logic bench, `spec/logic/tt` |
| Violations left by the routed logic (`route_violations`) | at most 0 | 0 | n/a | n/a | n/a | n/a | routed logic | flow bench, `spec/flow/tt` |
| Worst setup slack of the logic at slow and fast corners, 5% derate (`setup_slack`) | at least 0 ns | 0.0298 | n/a | n/a | n/a | n/a | routed logic | flow bench, `spec/flow/tt` |
| Worst hold slack of the logic at slow and fast corners, 5% derate (`hold_slack`) | at least 0 ns | 0.0359 | n/a | n/a | n/a | n/a | routed logic | flow bench, `spec/flow/tt` |
| Runs of the start-up case, at the corner and over mismatch seeds, that rest in the in-phase mode or stall (the project's own row) (`ring_start`) | at most 0 | 0 | 0 | 0 | 0 | 0 | schematic | ring bench, `spec/ring/tt`, `spec/ring/ss`, `spec/ring/ff`, `spec/ring/ss_cold`, `spec/ring/ff_hot` |
| Largest error of the spacing between successive sampling phases against T/8, at 3 GHz (the project's own row) (`phase8_spacing_3g`) | at most 1 ps | 0.496046 | 0.150759 | 0.532763 | 0.246157 | 0.370074 | schematic | phase8 bench, `spec/phase8/tt`, `spec/phase8/ss`, `spec/phase8/ff`, `spec/phase8/ss_cold`, `spec/phase8/ff_hot` |
| Largest error of the spacing between successive sampling phases against T/8, at 4 GHz (the project's own row) (`phase8_spacing_4g`) | at most 1 ps | 0.167345 | 0.0613822 | 0.418534 | 0.32859 | 0.37427 | schematic | phase8 bench, `spec/phase8/tt`, `spec/phase8/ss`, `spec/phase8/ff`, `spec/phase8/ss_cold`, `spec/phase8/ff_hot` |
| Largest error of the spacing between successive sampling phases against T/8, at 5 GHz (the project's own row) (`phase8_spacing_5g`) | at most 1 ps | 0.237252 | 0.268995 | 0.203039 | 0.467577 | 0.242996 | schematic | phase8 bench, `spec/phase8/tt`, `spec/phase8/ss`, `spec/phase8/ff`, `spec/phase8/ss_cold`, `spec/phase8/ff_hot` |
| Largest duty-cycle error of a sampling phase, at 3 GHz (the project's own row) (`phase8_duty_3g`) | at most 2 % | 0.160425 | 0.806473 | 0.425696 | 0.110543 | 0.852071 | schematic | phase8 bench, `spec/phase8/tt`, `spec/phase8/ss`, `spec/phase8/ff`, `spec/phase8/ss_cold`, `spec/phase8/ff_hot` |
| Largest duty-cycle error of a sampling phase, at 4 GHz (the project's own row) (`phase8_duty_4g`) | at most 2 % | 0.101411 | 0.200035 | 0.430555 | 0.204248 | 0.785982 | schematic | phase8 bench, `spec/phase8/tt`, `spec/phase8/ss`, `spec/phase8/ff`, `spec/phase8/ss_cold`, `spec/phase8/ff_hot` |
| Largest duty-cycle error of a sampling phase, at 5 GHz (the project's own row) (`phase8_duty_5g`) | at most 2 % | 0.0282713 | 0.998589 | 0.423732 | 0.479024 | 0.721905 | schematic | phase8 bench, `spec/phase8/tt`, `spec/phase8/ss`, `spec/phase8/ff`, `spec/phase8/ss_cold`, `spec/phase8/ff_hot` |
| Largest spacing error between successive sampling phases against T/8 over the mismatch seeds, at 3 GHz (the project's own row) (`phase8_skew_3g`) | at most 1 ps | **14.2292** | n/a | n/a | n/a | n/a | schematic | phase8_seeds_f3 bench, `spec/phase8_seeds_f3/tt` |
| Largest sigma over the mismatch seeds of one spacing step's error, at 3 GHz, so that three sigma stays inside the 1 ps spacing limit (the project's own row) (`phase8_skew_sigma_3g`) | at most 0.33 ps | **7.46752** | n/a | n/a | n/a | n/a | schematic | phase8_seeds_f3 bench, `spec/phase8_seeds_f3/tt` |
| Largest spacing error between successive sampling phases against T/8 over the mismatch seeds, at 5 GHz (the project's own row) (`phase8_skew_5g`) | at most 1 ps | **10.6882** | n/a | n/a | n/a | n/a | schematic | phase8_seeds_f5 bench, `spec/phase8_seeds_f5/tt` |
| Largest sigma over the mismatch seeds of one spacing step's error, at 5 GHz, so that three sigma stays inside the 1 ps spacing limit (the project's own row) (`phase8_skew_sigma_5g`) | at most 0.33 ps | **5.73489** | n/a | n/a | n/a | n/a | schematic | phase8_seeds_f5 bench, `spec/phase8_seeds_f5/tt` |
| Closed-loop bandwidth at 4 GHz after trim at the nominal draw (model) (the project's own row) (`bandwidth_nominal`) | 8 to 12 MHz | 10.44 | n/a | n/a | n/a | n/a | model at the nominal draw, fed by schematic block runs, with the model bench's per-corner count targets | model_nominal bench, `spec/model_nominal/tt` |
| Lock from cold start at N = 12 with band search and gain trim (model and logic) (the project's own row) (`lock_time_n12`) | at most 5 us | 4.272 | 4.296 | 4.252 | 4.28 | 4.436 | model, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/tt`, `spec/model/ss`, `spec/model/ff`, `spec/model/ss_cold`, `spec/model/ff_hot` |
| Lock from cold start at N = 20 with band search and gain trim (model and logic) (the project's own row) (`lock_time_n20`) | at most 5 us | 4.268 | 4.304 | 4.248 | 4.284 | 4.26 | model, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/tt`, `spec/model/ss`, `spec/model/ff`, `spec/model/ss_cold`, `spec/model/ff_hot` |
| Integrated jitter at N = 12, 10 kHz to 125 MHz, estimated from ISF and device noise (model) (the project's own row) (`jitter_n12`) | at most 4 ps | 3.129 | 3 | 3.712 | 3.061 | 3.29 | model, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/tt`, `spec/model/ss`, `spec/model/ff`, `spec/model/ss_cold`, `spec/model/ff_hot` |
| Integrated jitter at N = 20, 10 kHz to 125 MHz, estimated from ISF and device noise (model) (the project's own row) (`jitter_n20`) | at most 4 ps | 3.117 | 2.573 | 3.675 | 2.984 | 3.183 | model, fed by schematic block runs, with the model bench's per-corner count targets | model bench, `spec/model/tt`, `spec/model/ss`, `spec/model/ff`, `spec/model/ss_cold`, `spec/model/ff_hot` |

Bold marks a figure that misses its limit, or a row with no figure where it applies. n/a marks a corner at which the row sets no limit. A stretch row gates nothing. Each run folder is inside the sign-off run named above, and its `command.log` holds the bench's output.

- `lock_corners` has no figure at tt, ss, ff, ss_cold, ff_hot. Sign-off says: 1 of 5 runs gave no value: at ss_cold, the command of bench loop exited with 1: loop: failed: ngspice run prerun failed (exit 1, Error); see /tmp/cleanci/main/build/signoff/pll/spec/loop/ss_cold/prerun.log; see build/signoff/pll/spec/loop/ss_cold/command.log
- `ref_spur` has no figure at tt, ss, ff, ss_cold, ff_hot. Sign-off says: 1 of 5 runs gave no value: at ss_cold, the command of bench loop exited with 1: loop: failed: ngspice run prerun failed (exit 1, Error); see /tmp/cleanci/main/build/signoff/pll/spec/loop/ss_cold/prerun.log; see build/signoff/pll/spec/loop/ss_cold/command.log
- `model_agreement` has no figure at tt, ss, ff, ss_cold, ff_hot. Sign-off says: 1 of 5 runs gave no value: at ss_cold, the command of bench loop exited with 1: loop: failed: ngspice run prerun failed (exit 1, Error); see /tmp/cleanci/main/build/signoff/pll/spec/loop/ss_cold/prerun.log; see build/signoff/pll/spec/loop/ss_cold/command.log
<!-- end generated -->

### Model lock points

<!-- generated: model -->
Made by `tools/datasheet.py` from the model bench's logs (`spec/model/CORNER/command.log`) in the run named in the results. These are model figures at each corner's block parameters: the lock times and lock points from the RTL closed around the model under cocotb, bandwidth and phase margin from the sampled loop at that lock point without mismatch, and the count targets that the model set for each corner from its tuning curve. Every lock point, bandwidth and phase margin of the model here and in the results was found with these per-corner targets, while a chip writes one set for every corner (see "Registers").

| Figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Lock at N = 12 (us) | 4.272 | 4.296 | 4.252 | 4.28 | 4.436 |
| Lock at N = 16 (us) | 4.268 | 4.296 | 4.248 | 4.288 | 4.26 |
| Lock at N = 20 (us) | 4.268 | 4.304 | 4.248 | 4.284 | 4.26 |
| Band at N = 16 | 9 | 10 | 8 | 12 | 4 |
| Gain code at N = 16 | 5 | 12 | 0 | 10 | 4 |
| vc at lock, N = 16 (V) | 0.3348 | 0.3863 | 0.3385 | 0.2918 | 0.5645 |
| Bandwidth without mismatch, N = 16 (MHz) | 10.44 | 9.865 | 9.727 | 7.354 | 9.616 |
| Phase margin without mismatch, N = 16 (deg) | 70.87 | 71.55 | 71.65 | 74.78 | 71.77 |
| Target below vpivot, N = 12 | 75 | 74 | 77 | 83 | 74 |
| Target above vpivot, N = 12 | 73 | 74 | 72 | 67 | 74 |
| Target below vpivot, N = 16 | 100 | 98 | 101 | 110 | 98 |
| Target above vpivot, N = 16 | 98 | 100 | 97 | 90 | 99 |
| Target below vpivot, N = 20 | 125 | 122 | 128 | 136 | 123 |
| Target above vpivot, N = 20 | 122 | 125 | 120 | 113 | 125 |
<!-- end generated -->

### Tuning curves

![Tuning curves at tt, ss, ff, ss_cold and ff_hot](plots/tuning_curves.png)

Frequency against vc for every band at each corner, at the lowest gain code the trim can choose
there, drawn by `tools/plot_tuning.py` from the ring bench's hand runs at the five corners on commit
6eb6824, whose ring is this version's. The grey band is the 3 to 5 GHz range that must be covered.

### Lock transient

![Lock transient at tt](plots/lock_transient_tt.png)

The closed loop on transistors at tt and N = 16, drawn by `tools/plot_lock.py` from the loop bench in
the clean-clone CI run of commit 89a8475 (schematic): vc, the reference delay after the divider edge,
and the normalised responses of the transistors and of the model to a 100 ps reference step. The same
run locks at ss, ff and ff_hot, and its pre-run has no operating point at ss_cold
(`signoff/pending`, lock_corners).

### Phase noise at ss

![Phase noise by source at ss](plots/noise_ss.png)

Output phase noise by source after the loop's shaping at ss and N = 16, at the worst mismatch seed's
loop gain, with each source's integrated jitter from 10 kHz to 125 MHz, drawn by `tools/plot_noise.py`
from the model bench at ss in the clean-clone CI run of commit 89a8475 (band 10, gain 12,
vc 0.386 V); its total of 2.857 ps is the figure in the results. ngspice's devices are silent in
transient, so the jitter is an estimate from the ring's impulse sensitivity and the `.noise` sources
at the cycle's bias points, never the jitter of a noiseless run. The ring's current, which comes
from its switched-capacitor reference, is the largest source at every offset in the plot.

### Output duty against input duty

![Duty error against input duty](plots/duty_input.png)

The worst output duty error of the nominal devices and mismatch seeds 1 to 3, at 4 GHz only, for
an input duty of 40, 50 and 60 %, with the two ring phases complementary, and for 40 and 60 % with
two equal-duty phases half a period apart, at each corner. Three seeds are a sample, not a bound
over mismatch. `tools/plot_duty.py` draws it from the dcc bench's logs in the sign-off run named in
the results, and the dashed line is the specification's limit.

### Doubled wire loads

![Margins with stated and doubled wire loads](plots/wire_margins.png)

Nothing is drawn, so every wire load is an estimate. Each panel gives one row's margin to its
nearer bound, with the stated loads and with every wire load doubled, at each corner where the row
applies. A negative margin is a miss. `tools/plot_wires.py` draws it from the runs of `make wires`,
each bench at each corner and load in its own clone of one commit, which the plot's title names.
A run that has not finished is marked as not run.

## What is still open

Every figure still unmet, and every part not built yet, stands below. A row that the run named in
the results missed, but that the pending list does not name, comes first. The IP does not meet
the specification at ss_cold in that run. The worst seed's bandwidth at N = 16 is 6.935 MHz against
8 MHz there (model, with the model bench's per-corner count targets), and the closed loop on
transistors does not start there, because the loop bench's pre-run finds no operating point, so
ss_cold has no lock, spur or step-response figure. Every other model row meets its limit at every
corner in that run, and the stretch row for bandwidth misses at ss_cold as well. The spread of Ipd over mismatch seeds is above the 2 %
aimed at, except at ss, and the jitter is above the 2.0 ps the design aims at. Over mismatch seeds
the eight phases' spacing misses the project's own rows at tt by more than ten times. The
detector's current at the bottom of vs misses its block check at ss and ff_hot, the filter's
transfer settling misses at tt, ss and ss_cold, the crossings have not been rerun on the present
ring and bias, and the whole top level has no operating point, so the loop bench starts from held
nodes.

<!-- generated: pending -->
Made by `tools/datasheet.py` from the pending list of this tree (`signoff/pending`) and the misses of the run named in the results. No release is cut while any of these stands.

| Open item | What stands |
|---|---|
| Closed-loop bandwidth within 10% (model, stretch) (`bandwidth_stretch`) | A stretch row, which gates nothing. Missed at ss_cold in the run named in the results, and not on the pending list. |
| Ipd mismatch | Sigma(Ipd)/Ipd over the 10 seeds of the model bench's mismatch step is 2.3, 1.926, 2.864, 2.483 and 2.208 % at tt, ss, ff, ss_cold and ff_hot (clean-clone CI run of commit 89a8475), against the 2 % aimed at, so it misses at every corner but ss; a hand run of the model bench at ss_cold on commit 78095d6 gave 1.936 %, and why it differs from the sign-off run's 2.483 % has not been traced; hand runs on commit b7dc187 with the Ipd filter shortened to 3 pF in the mismatch runs only gave 1.57 % at ss and 1.94 % at ss_cold. |
| Bias ff start | The bias has no free operating point with en high at ff (-40 C) that ngspice can find; the model bench's mismatch step and its noise decks now start from held nodes and do not need it (doc/failures model-mismatch-ff-op, model-noise-ff-op), and the bias run itself needs gear integration at 10 ps steps, or 5 ps with doubled wire loads (doc/failures model-bias-ff-doubled-wires). |
| Bias reference | The bias deck's reference check now passes at all five corners with the full-gain amplifier, its vmid filtered and a 60 pF Ipd filter (-0.288, -0.554, +0.399, -0.982 and +0.835 % at tt, ss, ff, ss_cold and ff_hot, bias deck hand runs on the bias of commit d563d85, doc/failures bias-filter-charge), but its settling check misses at ss: Ipd settles to 1 % 751.9 ns after enable against 750 ns, because the clamp holds x about 3 mV above vmid during the precharge and the amplifier loop rings for about 0.4 us once it opens; the ss_cold margin on the reference is thin (-0.982 % against 1 %); the crossings have not been run on this bias. |
| Bias ss ff | The detector deck's saturation check misses at ss and ff_hot: the current at vs = 0.14 V is 6.905 % below its mid-range value at ss and 5.312 % at ff_hot against 5 % (pd deck, hand run on commit 5934f5f), and passes at ss_cold (1.641 %); its ratio and flatness checks pass at every corner and crossing, after an rvt precharge switch took 0.57 uA of leakage off vs and the deck's reference servo was made stable (doc/failures pd-precharge-leakage, pd-bench-servo); the output stack gives 0.944 of its current at 0.134 V at ss, and its drain cannot rise above vs, so a cascode cannot help; closing it needs a lower current density in the bias sink and the detector stacks (doc/failures pd-saturation-ss). |
| Loop operating point | The whole top level has no operating point at any corner (benches/blocks/pll_op.sp): the TSPC divider's dynamic nodes have no DC path at static clock levels and the buffer alone fails at tt, so the loop bench starts with uic from a 1.5 us pre-run of the bias and the ring's switched-capacitor reference, holding their quiet nodes for 8 ns and starting the reference in the phase of the loop's first reference edge, with the supplies given an .ic at vdd (doc/failures loop-ring-reference-lock). |
| Mssf ss hold | The filter deck, which now loads vc with the ring's own input at gain codes 0 and 15 and judges the worse of the two, misses its transfer settling at tt, ss and ss_cold: 2.7698 mV of the acquisition step is left at tt, 24.373 mV at ss and 17.263 mV at ss_cold, all at code 15, against 1 mV, while ff (0.2667 mV) and ff_hot (0.6667 mV) pass (pd_mssf deck, hand runs on commit 6905bb3); its hold passes at every corner (0.2393 mV a cycle at tt, 0.2827 at ss, 0.2067 at ff, 0.2257 at ss_cold, 0.2622 at ff_hot, against 0.3) with sram-threshold PMOS devices in the transfer gate and, from commit 6905bb3, in the preset switch (4 fins at 40 nm; the 2 lvt fins left 0.3006 mV at ff_hot, and 3 sram fins settled the presets more slowly at ss_cold and left the deck without an operating point at ff on commit 9f7413c); the tt miss is new with the ring's input, because the ring's weight-8 gain unit hangs 512 follower fins on one mux fin; muxes of one fin a weight in ring_gain cut it to 0.7294 mV (side run on commit 9f7413c), a change that belongs to the ring and needs sram-threshold mux PMOS devices, since with lvt ones the hold at ss rises to 0.5705 mV, and at ss the residual stays at 24.70 mV because the transfer gate itself limits there; transfer gates of 80 to 96 lvt and 104 to 112 sram fins settled at ss but put 0.45 to 3.0 mV a cycle on the hold, since no one dummy trim cancels their charge at ss and ff (earlier runs on the stand-in load, not rerun; doc/failures mssf-ss-hold, mssf-large-transfer-gate, mssf-ring-input); a boosted 40-fin NMOS beside the gate (commit 5fbe25f, since taken out) left 0.3097 mV at code 0 but 2.0564 mV at code 15 at ss, where the ring's weight-8 mux now sets the residual, and raised the hold at ss to 0.570624 mV a cycle, since no passive device cancels its switch charge from ss to ff (pd_mssf deck, build/mssf2/attempt1, doc/failures mssf-boosted-gate); the next step is the ring's muxes of one fin a weight (0.9962 mV at ss with the boosted NMOS in a side run) together with a boosted dummy; the ss-fast-rc crossing (8.25 mV on the stand-in load) and the loop's spur at ss (-83.08 dBc against -35) have not been rerun with the ring's input. |
| Divider dynamic latches | The divide-by-3/4/5 input latches hold on charge for half an st1 period (at most 1 ns in the band); a fully static stage needs 76 devices. |
| Divider nsel11 ff | The unused ratio code nsel = 11 stops counting at 9.8 GHz at ff in the divider deck (the three codes in use count there; the logic refuses 11). |
| Crossings | The block decks ran at the crossings on commit 1e95c6d (doc/crossings.md, made by tools/crossings.py, which now runs three: ff-low-hot, ss-fast-rc and ff-slow-rc, since slow devices cold is the sign-off corner ss_cold); the ring of that commit missed the specification's range at ff-low-hot (f_low 3.302 GHz, overlap 14.3345 %), and the ring that now meets range and overlap at all five sign-off corners has not been run at the crossings; the bias misses its reference check at all three (+6.00, +6.49 and -2.11 % on commit 1e95c6d) and its filter pole at ss-fast-rc, because the amplifier's tail follows the beta multiplier (doc/failures bias-crossing-reference, bias-crossing-fast-passives); the detector misses its saturation check at ss-fast-rc and the filter its transfer settling and hold there, as at the ss corner (bias_ss_ff, mssf_ss_hold). |
| Closed loop on transistors reaches and holds lock (every corner) (`lock_corners`) | The loop bench locks at tt, ss and ff (clean-clone CI run of commit 89a8475: spur -59.93, -66.24 and -56.04 dBc, step error 2.385, 0.823 and 2.824 %) since the ring's reference gained its settling phase and slow gate filter (doc/failures ring-reference-settle-phase), and at ff_hot (-67.00 dBc, 2.163 %); at ss_cold the bench's pre-run has no operating point (node refm of the reference buffer, as in the reference step deck there), so the loop does not start; the pre-run needs the held start that the loop run itself uses (doc/failures loop-ss-cold-prerun-op). |
| Closed-loop bandwidth at 4 GHz after trim (model) (`bandwidth`) | Misses at ss_cold, where, as at every corner, the model bench set the count targets from the corner's own tuning curve (110 below and 90 above vpivot at N = 16 there), while a chip writes one set for every corner: the worst seed gives 6.935 MHz at N = 16 and 7.354 MHz nominal, at band 12, gain 10, vc 0.2918 V, against 8 MHz (model bench in the clean-clone CI run of commit 96d5ad5, as in the log of the run of commit 89a8475, and 7.262 MHz worst-seed in a hand run of the model bench on commit 78095d6, build/model-ss_cold), where the ring before its reference's settling phase gave 12.66 MHz worst-seed and 12.13 MHz nominal at vc 0.3007 V (clean-clone CI run of commit 06dcd83); both lock points lie within 9 mV of the ring table's knot at 0.299 V, where the model's linear interpolation steps the tuning slope at gain 10 from 0.801 to 1.122 GHz/V, and the ring moved by 0.2 % between the runs, so each figure follows one chord of the table rather than the ring's slope; a table with points close on either side of the lock point is next (doc/failures model-ss-cold-bandwidth-knot); N = 12 and 20 give 9.019 and 11 MHz worst-seed at ss_cold in the run of commit 96d5ad5; 10.91, 9.402, 9.136 and 9.162 MHz at tt, ss, ff and ff_hot (clean-clone CI runs of commits 89a8475 and 96d5ad5). |
| Reference spur in the locked loop run (transistors) (`ref_spur`) | No figure at ss_cold, where the loop bench does not start (pll:spec:lock_corners); -59.93, -66.24 and -56.04 dBc at tt, ss and ff (clean-clone CI run of commit 89a8475), -67.00 dBc at ff_hot, within -35 dBc. |
| Model against transistors on the phase-step response (`model_agreement`) | No figure at ss_cold, where the loop bench does not start (pll:spec:lock_corners); step error 2.385, 0.823 and 2.824 % at tt, ss and ff (clean-clone CI run of commit 89a8475), 2.163 % at ff_hot, within 20 %. |
| Largest spacing error between successive sampling phases against T/8 over the mismatch seeds, at 3 GHz (the project's own row) (`phase8_skew_3g`) | Over mismatch seeds 1 to 8 at tt (delvtrand sigma 30 mV/sqrt(nfin) on the interpolator and the ring core and gain units, each seed at its own lock point, seed 4 one band up since its ring cannot reach 3 GHz on the nominal band within the supply) the worst spacing error at 3 GHz is 14.23 ps against 1 ps, and the seeds' duty errors reach 4.896 %, where the nominal devices give 0.4960 ps and 0.1604 % (clean-clone CI run of commit 89a8475); the interpolator's self-biased buffers set each output's duty by their own threshold, so a threshold offset moves the edges apart (doc/failures phase8-buffer-offset); a fit of the duty errors of seeds 1 to 3 on each output buffer's own offsets leaves 0.18 of 2.07 % rms, most of it from the first stage's 2 and 3 fins; fins cut the error only as their square root (about 400 times the fins for a twentyfold cut), and a side run with every buffer's first stage at 8 times the fins (16 and 24) took seed 2 from 12.88 to 7.08 ps and its duty error from 4.85 to 2.54 % for 1060 rather than 349 uW at 3 GHz, so it was not kept; a faster mixed node with a larger swing, or a per-phase skew trim, is next. |
| Largest sigma over the mismatch seeds of one spacing step's error, at 3 GHz, so that three sigma stays inside the 1 ps spacing limit (the project's own row) (`phase8_skew_sigma_3g`) | The largest sigma over seeds 1 to 8 of one spacing step's error at 3 GHz is 7.468 ps against 0.33 ps (clean-clone CI run of commit 89a8475); same cause as pll:spec:phase8_skew_3g. |
| Largest spacing error between successive sampling phases against T/8 over the mismatch seeds, at 5 GHz (the project's own row) (`phase8_skew_5g`) | The worst spacing error over seeds 1 to 8 at 5 GHz is 10.69 ps against 1 ps, and the seeds' duty errors reach 6.368 %, where the nominal devices give 0.2373 ps and 0.0283 % (clean-clone CI run of commit 89a8475, seed 4 one band up); same cause as pll:spec:phase8_skew_3g. |
| Largest sigma over the mismatch seeds of one spacing step's error, at 5 GHz, so that three sigma stays inside the 1 ps spacing limit (the project's own row) (`phase8_skew_sigma_5g`) | The largest sigma over seeds 1 to 8 of one spacing step's error at 5 GHz is 5.735 ps against 0.33 ps (clean-clone CI run of commit 89a8475); same cause as pll:spec:phase8_skew_3g. |
<!-- end generated -->
