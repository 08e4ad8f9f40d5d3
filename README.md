# wenmere-clock

wenmere-clock is the sampling clock of a time-interleaved SAR converter on the ASAP7 predictive
FinFET PDK. It multiplies a 250 MHz reference by 12, 16 or 20 to give 3, 4 or 5 GHz. A duty-cycle
corrector squares the output, and an interpolator makes eight sampling phases 45 degrees apart.
The loop is Type-I: a dynamic phase detector discharges the master capacitor C1 of a master-slave
sampling filter from the divider edge to the reference edge, and once a period C1 shares its charge
with the slave capacitor C2, which holds the ring's control voltage vc. The detector current and
the ring's current both come from capacitors switched at the reference rate, so the control logic
only has to trim the ring's tuning gain, which it does at start-up by counting the divider at two
preset control voltages.

```
ref ──┬──────────────▶ pd ──vs──▶ mssf (C1 │ C2) ──vc──▶ ring ──┬──▶ outbuf + DCC ──▶ clk_out
      │                ▲ ▲  │hit      ▲                 ▲       ├──▶ phase8 ──▶ ph0..ph7, 45° apart
      │         phases │ │ipd│        │ vlo/vpivot/vhi  │ band, │
      │                │ │   │        │                 │ gain  └──▶ divider ÷12/16/20 ──┬─ div
      │            nocgen ◀──┼────────┼──────── st0..st2 ◀┼────────────────────────────────┤
      │                   bias (beta multiplier, switched-capacitor Ipd, ladder)        ├─ div4
      └──▶ control logic (start-up, band search, gain trim, lock, registers) ◀─────────────┘
```

## Results

Each figure below names the run that made it and whether it comes from the schematic
(hand-written transistor netlists with estimated wire loads in ngspice 45 and the kit's BSIM-CMG
models), from the model (the edge-by-edge loop model in `model/`, fed by block runs at that corner)
or from the RTL. Nothing analog is drawn, so no figure comes from an extracted layout. Figures in
bold miss a limit, and every miss is listed with its analysis in `signoff/pending`.

| Row | Limit | tt | ss | ff | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|---|
| Lowest rate at vlo, over the trim's codes | 3.0 GHz or less | 2.2060 | 2.0052 | 2.4074 | 1.7726 | 2.9031 | ring bench, clean-clone CI run of 89a8475 (schematic) |
| Highest rate at vhi, over the trim's codes | 5.0 GHz or more | 6.2484 | 5.6992 | 6.6491 | 5.2564 | 7.8283 | same run |
| Adjacent band overlap | 15 % or more | 26.69 | 17.58 | 27.94 | 29.56 | 32.87 | same run |
| Output duty error, worst of nominal devices and three mismatch seeds, at 4 GHz only | 1.5 % or less | 0.4492 | 0.7054 | 0.4917 | 0.6507 | 0.4748 | dcc bench, same run (schematic) |
| Bandwidth, N = 16, worst seed | 8 to 12 MHz | 10.91 | 9.402 | 9.136 | **6.935** | 9.162 | model bench, same run (model, per-corner count targets), and in the clean-clone CI run of 96d5ad5, the first in which sign-off takes the ss_cold figures |
| Phase margin, N = 16, worst seed | 50 deg or more | 70.32 | 71.17 | 70.95 | 74.36 | 71.26 | same runs (model, per-corner count targets) |
| Lock time, N = 12 / 16 / 20 | 5 us or less | 4.272 / 4.268 / 4.268 | 4.296 / 4.296 / 4.304 | 4.252 / 4.248 / 4.248 | 4.280 / 4.288 / 4.284 | 4.436 / 4.26 / 4.26 | same runs (model and logic, per-corner count targets) |
| Jitter, N = 16, worst seed | 4 ps or less at ss and ss_cold | | 2.857 | | 2.848 | | same runs (model) |
| Jitter, N = 12 | 4 ps or less | 3.129 | 3.000 | 3.712 | 3.061 | 3.290 | same runs (model) |
| Jitter, N = 20 | 4 ps or less | 3.117 | 2.573 | 3.675 | 2.984 | 3.183 | same runs (model) |
| Closed loop on transistors locks | locked | locked | locked | locked | **no start** | locked | loop bench, clean-clone CI run of 89a8475 (schematic) |
| Reference spur | -35 dBc or less | -59.93 | -66.24 | -56.04 | | -67.00 | same run |
| Power | 20 mW or less at tt | 3.035 | 2.935 | 3.321 | | 4.179 | same run |
| Model against transistors, phase step | 20 % or less | 2.385 | 0.8235 | 2.824 | | 2.163 | same run |
| Phase spacing error, 3 / 4 / 5 GHz | 1 ps or less | 0.496 / 0.167 / 0.237 | 0.151 / 0.061 / 0.269 | 0.533 / 0.419 / 0.203 | 0.246 / 0.329 / 0.468 | 0.370 / 0.374 / 0.243 | phase8 bench, same run (schematic) |
| Phase duty error, 3 / 4 / 5 GHz | 2 % or less | 0.160 / 0.101 / 0.028 | 0.806 / 0.200 / 0.999 | 0.426 / 0.431 / 0.424 | 0.111 / 0.204 / 0.479 | 0.852 / 0.786 / 0.722 | same run |
| Logic bench failures | 0 | 0 | | | | | logic bench, same run (RTL) |
| Routing violations, setup and hold slack | 0, 0 ns or more | 0, 0.0298 ns, 0.0359 ns at the slow library | | | | | flow, same run |

An empty cell is a corner where the specification sets no limit for that row, or where the bench did not run in the runs named.
The model bench sets the gain trim's count targets for each corner from that corner's tuning curve,
and its bandwidth, phase margin and lock times were found with them. A chip does not know its
corner and writes one set, such as the reset targets; the trim sets the bandwidth about in
proportion to the target (datasheet, "Registers").

The integrated jitter is an estimate from ISF and `.noise` sensitivities, since ngspice's devices are
silent in transient. At N = 16 and the worst seed's loop gain it splits by source as follows (model,
ss from the clean-clone CI run of commit 89a8475, ss_cold from the clean-clone CI run of commit 96d5ad5, whose figures at ss are the same).

| Source | ss | ss_cold |
|---|---|---|
| Ring current (its switched-capacitor reference, mirror and stage sink) | 2.516 ps | 2.571 ps |
| Ring stages, nodes correlated | 0.849 ps | 0.751 ps |
| Detector | 0.801 ps | 0.766 ps |
| Filter switches | 0.569 ps | 0.381 ps |
| Bias (Ipd) | 0.334 ps | 0.414 ps |
| Output buffer | 0.114 ps | 0.147 ps |
| Window path through the phase generator | 0.100 ps | 0.060 ps |
| Reference latch | 0.074 ps | 0.050 ps |
| Divider | 0.067 ps | 0.038 ps |
| Duty-cycle corrector | 0.061 ps | 0.069 ps |
| Total | 2.857 ps | 2.848 ps |

The ring's current dominates at every corner. In a Type-I loop a slow relative change d in the
ring's current moves the output edge by about d/(2 pi fu), some 25 ns times d, so the current must
hold within 3e-5 rms across the loop's band. The ring draws 2.04 mW at ss, 0.82 mW of it in its
reference (hand run of the model bench on commit b7dc187). Its free-running phase noise at 4 GHz and
1 MHz is -80.78 dBc/Hz in that run, so its figure of merit, L(1 MHz) - 20 log10(f0 / 1 MHz) +
10 log10(P / 1 mW), is -149.7 dBc/Hz. The stages alone reach -161.1 dBc/Hz, near the bound of about
-165 dBc/Hz, and the current's noise costs the rest. A larger reference branch is the next step
(failure note on the ring reference's noise).

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The lock plot comes from `tools/plot_lock.py` on the loop bench at tt in the clean-clone CI run of
commit 89a8475 (schematic), and the tuning curves from `tools/plot_tuning.py` on the ring bench at the
five corners in the same run. The phase-noise plots by source come from `tools/plot_noise.py` on the
model bench at ss in the same run and at ss_cold in the clean-clone CI run of commit 96d5ad5.

![Tuning curves](doc/plots/tuning_curves.png)

![Phase noise by source at ss](doc/plots/noise_ss.png)

![Phase noise by source at ss_cold](doc/plots/noise_ss_cold.png)

## Running it

You need the tools listed under "Installing" and `PDK_ROOT` pointing at the kit. From the
project's root:

```
make loop     # the main job: the closed loop on transistors at tt, N = 16
make test     # the unit tests
```

`make loop` first settles the bias and the ring's reference on the reference clock, then runs the
block measurements and the model with the logic around it to find the codes the logic picks, then simulates the whole loop on transistors from those codes, applies a
100 ps step to the reference and compares the response with the model. It took about 66 minutes at tt in the clean-clone CI run of commit 89a8475, 1656 s of it in the transistor run, sharing 8 cores with the other benches. It prints its
progress as it goes and ends with a line `verdict: LOCKED` or `verdict: NOT LOCKED`, and it exits
non-zero when the loop does not lock. Its output goes to `build/loop/CORNER-nN`, so
`make loop CORNER=ss N=12` keeps its own folder. A missing or wrong `PDK_ROOT` stops it before it
writes anything.

Other targets run one part at a time:

| Target | What it runs |
|---|---|
| `make model CORNER=ss` | block measurements, the model and the logic around it, bandwidth, lock time and jitter at one corner |
| `make ring CORNER=ff_hot` | tuning range and band overlap at one corner |
| `make dcc CORNER=ss` | output duty over mismatch seeds |
| `make logic` | the self-checking logic bench under cocotb and Icarus |
| `make -k -j4 ratios` | the loop on transistors at N = 12 and 20 at every corner |
| `make bench BENCH=divider CORNER=ff` | one block deck from `benches/blocks/` |
| `make flow` | the logic through the OpenROAD flow at the kit's slow and fast libraries |
| `make datasheet` | the datasheet's tables and plots from a sign-off run |
| `make signoff` | the whole sign-off run |

Each block deck prints `check_NAME = 1` or `0` for its own conditions. The `pll_op` deck fails
today, because the whole top level has no DC operating point (the divider's dynamic nodes have no
DC path), so every loop run starts from a settled bias with initial conditions instead.

## Installing

| Tool | Where it comes from |
|---|---|
| ngspice 45 with OSDI | the ngspice 45 source release built with `--enable-osdi`, on `PATH` |
| ASAP7 PDK | The OpenROAD Project's asap7 repository at `$PDK_ROOT/asap7`, with its BSIM-CMG model compiled by OpenVAF into `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` |
| `signoff` | the project tool set's sign-off command, installed under `/opt/signoff`; it is not a registry package |
| OpenROAD-flow-scripts | at `$FLOW_HOME`, with OpenROAD, Yosys and the asap7 platform |
| Icarus Verilog 12 or later | `apt-get install iverilog` |

Install the Python packages with `pip install -r requirements.txt`. `bash .ci/run` does the Python
and Icarus installs itself, runs `make test` and the sign-off, and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command. `signoff run signoff/pll.toml` runs the benches at the five
corners below and holds each figure to the specification's limits. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every row that failed is listed, with its
reason and figures, in `signoff/pending`, which also lists what is not built yet, and
`SIGNOFF FAIL` means that something failed that is not listed.

| Corner | Devices | vdd | Temperature | rscale, cscale |
|---|---|---|---|---|
| tt | tt | 0.7 V | 25 C | 1.0, 1.0 |
| ss | ss | 0.665 V | 125 C | 1.2, 1.1 |
| ff | ff | 0.735 V | -40 C | 0.8, 0.9 |
| ss_cold | ss | 0.665 V | -40 C | 1.2, 1.1 |
| ff_hot | ff | 0.735 V | 125 C | 0.8, 0.9 |

At 0.7 V these devices are slower cold than hot, so ss_cold and ff_hot bound the ring's range.

Within one sign-off run the benches share their ngspice runs. A run's key is the deck's text, with
each included file replaced by its lines outside subcircuits and by the subcircuits that the deck's
instances reach, along with ngspice's start-up file and binary. A bench whose deck has the key of an
earlier run takes that run's log and output files, and its log says so. One that another bench is
running waits for it. The cache lives in `build/signoff/pll/run_cache`, which sign-off empties at
the start of each run. A fault planted in a copy shares it too, so only the decks that the fault
changes run again. Hand runs (`make loop` and the others) use no cache unless
`WENMERE_RUN_CACHE` names a folder.

| Bench | Rows |
|---|---|
| ring | range_low, range_high, band_overlap, ring start-up |
| dcc | duty |
| model | bandwidth, phase margin, jitter, lock time, at N = 12, 16 and 20 |
| loop | lock, reference spur, power, model against transistors |
| phase8 | spacing and duty of the eight phases, nominal devices |
| phase8_seeds_f3, phase8_seeds_f5 | spacing of the eight phases over mismatch seeds at tt, at 3 and 5 GHz |
| logic, flow | logic bench failures, reset unknowns, routing and timing of the logic |

## Pins and registers

The analog top level is the subcircuit `pll` in `analog/pll.sp`, which you include from your own
deck. The logic's top is `wenmere_ctrl` in `rtl/`, clocked by the reference.

| Pin | Direction | Meaning |
|---|---|---|
| `vdd`, `vss` | supply | 0.7 V, within 5 % |
| `ref` | in | 250 MHz reference |
| `en` | in | bias and ring enable |
| `nsel1`, `nsel0` | in | 00 for N = 12, 01 for 16, 10 for 20 |
| `band3..0`, `gain3..0` | in | the ring's band and tuning-gain codes |
| `cal`, `calsel1..0` | in | hold vc at vlo, vpivot or vhi during calibration |
| `dccen` | in | duty-cycle corrector enable |
| `clk_out`, `clk_outb` | out | 3, 4 or 5 GHz output pair |
| `ph0` to `ph7` | out | eight sampling phases 45 degrees apart |
| `div`, `div4` | out | divider output and divide-by-4, to the logic |
| `hit` | out | the reference edge fell inside the detector's window |
| `vc` | out | the control voltage, for observation only |

| Address | Register | Meaning |
|---|---|---|
| 0x00 | CONTROL | enable, relock enable, DCC enable |
| 0x01 | COMMAND | start calibration, clear sticky bits |
| 0x02 | NSEL | divide ratio (11 is refused) |
| 0x03 | OVERRIDE | band and gain codes and their override bits, taken at the next calibration |
| 0x04 to 0x09 | TARGET12/16/20_BELOW, _ABOVE | count targets of the gain trim |
| 0x0A | STATUS | lock, done, failed and its reason, busy, sticky loss of lock and time-out |
| 0x0B | CODES | band, gain and ratio in use |
| 0x0C to 0x0F | counts | last search, low and high counts, last lock-window error |

After `enable` and a start command the logic holds the start step for 256 reference cycles while
the bias and ring settle, searches the band at vpivot, trims the gain from counts at vlo and vhi,
releases vc and waits for lock. The datasheet gives every pin's load, every register bit and the
start-up sequence in full.

## Further reading

- `doc/datasheet.md`: pins, registers, start-up, operating conditions and results.
- `doc/design_review.rst`: the cases of the design reviews, their fixes and the run or test covering each.
- `doc/failures/`: a short note on each design failure met, with its cause and fix.
- `model/README.md`: the model's parameter file and conventions.
- `signoff/pending`: every row not yet met, with its analysis.
