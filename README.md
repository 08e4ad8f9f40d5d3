# wenmere-clock

wenmere-clock is the sampling clock of a time-interleaved SAR converter on the ASAP7 predictive
FinFET PDK. It multiplies a 250 MHz reference by 12, 16 or 20 to give 3, 4 or 5 GHz, and a
duty-cycle corrector squares the output. An interpolator makes eight sampling phases 45 degrees
apart from the ring's six, for a wider interleave. The loop is Type-I. A dynamic phase detector discharges
the master capacitor C1 of a master-slave sampling filter for the time between the divider edge and
the reference edge, and once a reference period C1 shares its charge with the slave capacitor C2,
which holds the ring's control voltage vc. The filter pole is set by C2/(C1+C2) and the reference
rate, and the detector current comes from a switched capacitor clocked by the reference, so the
detector gain is a ratio of capacitors and vdd. Calibration therefore only has to set the ring's
tuning gain, which the control logic does by counting the divider at two preset control voltages.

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

Every figure below is a schematic figure (hand-written transistor netlists with estimated wire
loads in ngspice 45 and the kit's BSIM-CMG models), a model figure (the edge-by-edge model in
`model/`, fed by block runs at that corner), an RTL figure or a routed-logic figure. Nothing analog
is drawn, so no figure comes from an extracted layout. Both tables come from one run of
`bash .ci/run` on a clean clone of commit f64ff04 (`signoff run signoff/pll.toml` on 8 cores,
started 09:51 UTC on 2026-12-22), which ended `SIGNOFF OPEN`. Figures in bold miss a limit, and
every miss is listed in `signoff/pending`.

| Row | Specification | tt | ss | ff | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at vlo | 3.0 GHz or less | 2.1748 GHz | 1.7450 GHz | 2.9383 GHz | 1.3390 GHz | **3.6423 GHz** | schematic, ring bench |
| Highest frequency, band 15 at vhi | 5.0 GHz or more | 6.2930 GHz | 5.1218 GHz | 8.2868 GHz | **4.0945 GHz** | 9.8922 GHz | schematic, ring bench |
| Least adjacent-band overlap at the trim's gain codes | 15 % or more | 23.17 % | 19.01 % | 26.10 % | **11.27 %** | **12.72 %** | schematic, ring bench |
| Fastest frequency the band search meets | | 5.5923 GHz | 4.8798 GHz | 5.0345 GHz | 3.8281 GHz | 6.2294 GHz | schematic, ring bench |
| Output duty error, worst over 3 seeds and 5 input cases | 1.5 % or less | 0.4492 % | 0.7054 % | 0.4917 % | 0.6507 % | 0.4748 % | schematic, dcc bench |
| Closed-loop bandwidth after trim, worst of 10 mismatch seeds | 8 to 12 MHz | 10.95 MHz | 10.65 MHz | 8.584 MHz | **no figure** | 8.885 MHz | model, model bench |
| Phase margin, worst of 10 seeds | 50 deg or more | 70.29 deg | 70.63 deg | 71.21 deg | **no figure** | 71.6 deg | model, model bench |
| Integrated jitter, 10 kHz to 125 MHz, N = 16 | 4 ps or less at ss and ss_cold | | 3.913 ps | | **no figure** | | model from ISF and .noise sensitivities, model bench |
| Lock from cold start at N = 16 | 5 us or less | 3.5 us | 3.516 us | 3.492 us | **no figure** | 3.688 us | model with the RTL under cocotb, model bench |
| Lock on transistors, last 10 cycles | locks and holds | locked | locked | locked | locked | locked | schematic, loop bench |
| Reference spur | -35 dBc or lower | -79.83 dBc | -83.09 dBc | -84.92 dBc | -91.4 dBc | -81.38 dBc | schematic, loop bench |
| Power, analog blocks, divider, buffer and eight-phase output | 20 mW or less at tt | 2.443 mW | | | | | schematic, loop bench |
| Model against transistors on a 100 ps step | 20 % or less | 2.554 % | 1.424 % | 0.6911 % | 1.928 % | 4.59 % | schematic and model, loop bench |
| Logic bench failures, outputs unknown after reset | 0, 0 | 0, 0 | | | | | RTL under Icarus, logic bench |
| Routed logic: violations, setup and hold slack (slow and fast libraries, 5 % derate) | 0, 0 ns or more, 0 ns or more | 0, 0.0254 ns, 0.0343 ns | | | | | routed logic, flow bench |

At ss_cold the loop bench starts from the ring table's codes, because the logic around the model
does not lock at N = 16 there.

The project's own rows, in the same run:

| Row | Limit | tt | ss | ff | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Jitter at N = 12 | 4 ps or less | 3.713 ps | 3.44 ps | **4.384 ps** | **5.321 ps** | **no figure** | model, model bench |
| Jitter at N = 20 | 4 ps or less | 3.48 ps | 3.324 ps | 3.794 ps | **no figure** | 3.057 ps | model, model bench |
| Lock from cold start at N = 12 | 5 us or less | 3.504 us | 3.524 us | 3.676 us | 3.496 us | **no figure** | model with the RTL, model bench |
| Lock from cold start at N = 20 | 5 us or less | 3.5 us | 3.516 us | 3.496 us | **no figure** | 3.516 us | model with the RTL, model bench |
| Ring start-up runs resting in phase, of 8 seeds | 0 | 0 | 0 | 0 | 0 | 0 | schematic, ring bench |
| Bandwidth at the nominal draw | 8 to 12 MHz | 10.35 MHz | | | | | model, model_nominal bench |
| Eight phases: largest spacing error at 3, 4 and 5 GHz | 1 ps or less | 0.5313, 0.1850, 0.2307 ps | | | | | schematic, phase8 deck |
| Eight phases: largest duty error at 3, 4 and 5 GHz | 2 % or less | 0.1663, 0.1067, 0.0363 % | | | | | schematic, phase8 deck |

The design misses at the two cold and hot corners. At 0.665 V these devices are slower cold than
hot, and the ring's reference current follows temperature and the resistors, so its bands cover 3
to 5 GHz at tt, ss and ff but not at ss_cold or ff_hot, where adjacent bands also overlap by less
than 15 %. The logic around the model therefore fails its calibration at N = 16 and 20 at ss_cold
(too slow at vhi) and at N = 12 at ff_hot (too fast at vlo), so those rows have no figure there,
and neither have the rows that need the N = 16 lock point at ss_cold. The transistor loop, started
at ss_cold from the ring table's codes, still locks. The ring's current is being redrawn to follow
the switched-capacitor reference, and `signoff/pending` gives each miss with its analysis.

### Redrawn ring current and bias filter

The tables above come from the earlier design. The ring now takes its current from a switched
capacitor of its own (2.0 pF clocked by ref, held at vdd/2 by an amplifier and copied 1:1 in strong
inversion), the bias has a 60 pF Ipd filter and a full-gain reference amplifier, and the start step
lasts 256 reference cycles (1.024 us), since the ring's current settles to 0.1 % in 972 ns at ss.
You can read the figures below from hand runs of the sign-off benches on commit b7dc187 (schematic
for the ring bench, model for the model bench). They are not yet from a clean-clone sign-off run.

| Row | Specification | tt | ss | ff | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at vlo | 3.0 GHz or less | 2.2638 GHz | 2.0463 GHz | 2.4548 GHz | 1.8228 GHz | 2.9777 GHz | schematic, ring bench |
| Highest frequency, band 15 at vhi | 5.0 GHz or more | 6.4677 GHz | 5.9141 GHz | 6.9379 GHz | 5.4978 GHz | 8.0961 GHz | schematic, ring bench |
| Least adjacent-band overlap | 15 % or more | 26.97 % | 15.03 % | 29.13 % | 25.70 % | 24.75 % | schematic, ring bench |
| Ring current settled to 0.1 % after enable | within the start step | 584 ns | 972 ns | 560 ns | 776 ns | 544 ns | schematic, ring bench |
| Bandwidth, worst of 10 seeds, N = 16 | 8 to 12 MHz | | 9.390 MHz | | 9.562 MHz | | model, model bench |
| Lock from cold start, N = 16 | 5 us or less | 4.272 us | 4.300 us | | 4.276 us | | model with the RTL |
| Integrated jitter, N = 16, worst seed | 4 ps or less | | 2.734 ps | | **no figure** | | model, model bench |

The tt and ff ring runs predate a 3.7 fF move from segment 8 to segment 7, which changes no band
below band 7. The lock at tt is the logic bench's. At ss_cold the noise decks have no operating
point with the ring's reference in place, and the loop bench at tt on the new ring counts 16 ring
cycles a period but does not pass its lock check, so both are listed in `signoff/pending`.

The jitter at ss, 2.734 ps at the worst seed's loop gain (2.726 ps nominal), comes from these sources:

| Source | Share at ss |
|---|---|
| Ring current (reference branch and stage sink) | 2.464 ps |
| Ring stages, nodes correlated | 0.834 ps |
| Detector | 0.569 ps |
| Filter switches | 0.566 ps |
| Bias (Ipd) | 0.162 ps |
| Output buffer | 0.114 ps |
| Window path through the phase generator | 0.100 ps |
| Reference latch | 0.074 ps |
| Divider | 0.067 ps |
| Duty-cycle corrector | 0.061 ps |

The estimate comes from ISF and `.noise` sensitivities, since ngspice's devices are silent in
transient. The ring's current acts through the ring's measured sensitivity to it (0.65 at ss), and
taken one to one it would give a bound of about 4.9 ps. The ring draws 2.04 mW at ss (3.07 mA, its
reference 0.82 mA of it). Its free-running phase noise at 4 GHz and 1 MHz is -80.78 dBc/Hz, so
its figure of merit, L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), is -149.7 dBc/Hz. The
stages alone reach -161.1 dBc/Hz, near the bound of about -165 dBc/Hz, and the current's noise
costs the rest. Each device in the current's path adds about 4kT/(I V) of relative noise, so
a lower figure needs a larger reference branch (failure note on the ring reference's noise).

The stretch rows (bandwidth within 9 to 11 MHz, jitter of 3 ps) gate nothing.

### CI time

The clean-clone run above took 4026 s of sign-off on 8 cores with nothing else running for its
first 80 minutes: 3334 s for the spec stage and 692 s for the three faults, after 6 s of tests. Each
bench's time below runs from its first file to its last.

| Bench | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ring | 308 s | 279 s | 495 s | 293 s | 372 s |
| dcc | 140 s | 220 s | 110 s | 123 s | 188 s |
| model | 1199 s | 1140 s | 1494 s | 1004 s | 986 s |
| loop (its own model run, then the transistor loop) | 2361 s | 2127 s | 2631 s | 2075 s | 2136 s |
| model_nominal, phase8, logic, flow | 790 s, 297 s, 24 s, 445 s | | | | |

CI aims at 30 minutes and takes about 67. The longest chain is the loop bench, which measures the
blocks again before its transistor run because sign-off's benches share no results.

### Plots

![Lock transient at ss](doc/plots/lock_transient_ss.png)

The lock plot comes from `tools/plot_lock.py` on the loop bench's run at tt in the CI run of commit
98e9fa5, whose loop is this version's (vc, the reference delay after the divider edge, and the
normalised step responses of the transistors and the model).

![Tuning curves](doc/plots/tuning_curves.png)

The tuning curves come from `tools/plot_tuning.py` on the ring bench's runs at the three corners in
the CI run of commit 98e9fa5, at the lowest gain code the trim can choose there.

![Phase noise by source at ss](doc/plots/noise_ss.png)

![Phase noise by source at ss_cold](doc/plots/noise_ss_cold.png)

The phase-noise plots come from `tools/plot_noise.py` on hand runs of the model bench at ss (N = 16,
worst seed's loop gain) and at ss_cold (N = 12) on the earlier ring and bias with the completed
noise estimate, before the ring's own reference and the 60 pF Ipd filter went in. They show the
split by source. The figures above replace their totals.

![Routed logic](doc/plots/flow_layout.png)

The layout picture comes from `tools/layout_png.py` on the GDS of an earlier flow run at older clocks.

## Commands

From the project's root, on a machine set up as in "Installing":

```
make loop          # the main job: model bench, then the closed loop on transistors at tt, N = 16 (2361 s in the CI run, sharing 8 cores)
make test          # the unit tests of the measurement, model and bench code
```

`make loop` prints its progress, ends with a line `verdict: LOCKED` or `verdict: NOT LOCKED` and
exits non-zero when the loop does not lock. It writes to `build/loop/CORNER-nN`, so
`make loop CORNER=ss N=12` keeps its own folder. `make -k -j4 ratios` runs the loop at N = 12 and
20 at all five corners, each from the codes the logic picks around the model there. A wrong or
missing `PDK_ROOT` stops every bench before it writes anything. `tools/crossings.py` runs the block decks at the crossings of
the corners. `make ring`, `make dcc`,
`make model` and `make logic` run one sign-off bench by hand, `make tuning` runs the ring bench at
the five corners and draws the tuning curves, and `make bench BENCH=divider CORNER=ff` runs one
block deck. `make flow` takes the logic through the stock OpenROAD flow, `make wires` runs the
transistor benches with stated and doubled wire loads, and `make datasheet` writes the datasheet's
tables and plots from a sign-off run. `bash .ci/run` is what CI runs: it installs the Python packages and Icarus, runs
`make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

| Block deck | What it prints and checks | Run time at tt |
|---|---|---|
| `bias` | reference and mirror error, settling, filter pole, drift, presets | about 10 minutes |
| `pd` | Ipd over vs, ratio, the four `hit` cases and their margins | a few minutes |
| `pd_mssf` | filter share, switch step, droop, transfer and precharge settling | about 5 minutes |
| `nocgen` | window, gaps and phase ends at N = 12, 16 and 20 | a few minutes |
| `divider` | the ratio from every start state at the band ends and over the ring's reach | about 10 minutes |
| `ring` | oscillation and frequency at band 8, gain 8, vpivot | a few minutes |
| `outbuf` | settled duty of out and outb for five input cases | about 10 minutes |
| `phase8` | spacing and duty of the eight sampling phases at the tt lock points for 3, 4 and 5 GHz, and the interpolator's power | a few minutes |
| `pll_op` | the operating point of the whole top level; it fails today, since the whole top level has no operating point (`loop_operating_point` in `signoff/pending`) | under a minute |

Each deck prints `check_NAME = 1` or `0` for its own pass conditions, and `tools/run_deck.sh` fails
a deck that misses one or prints none. A wrong deck name lists the decks, and a missing `PDK_ROOT`
stops the script before it writes anything.

## Installing

The project needs five tools besides Python. On the machine it was built on they come as follows,
and a fresh machine needs the same.

| Tool | Where it comes from | What the project uses |
|---|---|---|
| ngspice 45 with OSDI | built from the ngspice 45 source release with `--enable-osdi` (KLU is optional) and installed on `PATH` | every deck and command bench |
| ASAP7 PDK | The OpenROAD Project's asap7 repository, placed as `$PDK_ROOT/asap7`, with its BSIM-CMG model compiled by OpenVAF into `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` | `models/ngspice/7nm_{TT,SS,FF}.pm` and the OSDI build |
| `signoff` | the sign-off command of the project's tool set, installed under `/opt/signoff` and linked on `PATH`; it is not a package of any registry | `signoff run signoff/pll.toml` |
| OpenROAD-flow-scripts | its repository with OpenROAD and Yosys built, at `$FLOW_HOME` (the build machine has `/opt/orfs/flow`), with the asap7 platform | the flow bench |
| Icarus Verilog 12 or later | `apt-get install iverilog` (the build machine has Icarus 13 under `/opt/sim`) | the logic bench under cocotb |

Set `PDK_ROOT` (for example `export PDK_ROOT=/opt/pdk`) and `FLOW_HOME` and install the Python packages with
`pip install -r requirements.txt` (numpy, matplotlib, pytest and cocotb). `bash .ci/run` does the
Python install and the Icarus install by itself.

## Sign-off

`signoff` is the project's sign-off command. It runs the benches of `signoff/pll.toml` at the
five corners of the limits file and holds each figure to the specification's limits. The last line
of its output is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`, which also lists every part not
built yet.

| Corner | Devices | vdd | Temperature | rscale, cscale |
|---|---|---|---|---|
| tt | tt | 0.7 V | 25 C | 1.0, 1.0 |
| ss | ss | 0.665 V | 125 C | 1.2, 1.1 |
| ff | ff | 0.735 V | -40 C | 0.8, 0.9 |
| ss_cold | ss | 0.665 V | -40 C | 1.2, 1.1 |
| ff_hot | ff | 0.735 V | 125 C | 0.8, 0.9 |

At 0.7 V these devices are slower cold than hot, so ss_cold and ff_hot bound the speed figures.

| Bench | Command | Corners | Rows |
|---|---|---|---|
| ring | `benches/ring.py` | all five | range_low, range_high, band_overlap, and the project's ring_start |
| dcc | `benches/dcc.py` | all five | duty |
| model | `benches/model.py` | all five | bandwidth, phase_margin, jitter (ss and ss_cold), lock_time, and the project's lock_time_n12, lock_time_n20, jitter_n12, jitter_n20 |
| model_nominal | `benches/model_nominal.py` | tt | the project's bandwidth_nominal, the model at the nominal draw without seeds or noise decks |
| phase8 | `benches/blocks/phase8.sp` (deck) | tt | the project's phase8 spacing and duty rows at 3, 4 and 5 GHz |
| loop | `benches/loop.py` | all five | lock_typical (tt), lock_corners, ref_spur, power (tt), model_agreement |
| logic | `benches/logic.py` | none | logic_bench, reset_unknowns |
| flow | `flow/run.sh` | none (the kit's slow and fast libraries) | route_violations, setup_slack, hold_slack |

Three planted faults are `[[fault]]` entries of the configuration, each a patch that the sign-off
applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| `lock_ignores_hit` | the lock detector ignores `hit` | the logic bench's cases beyond the detector's reach (three failures) |
| `pd_mirror_double` | the detector's output stack drawn at sixteen times the bias sink's fins, not eight | the model's bandwidth at the nominal draw (`model_nominal` at tt, 24.35 MHz against 8 to 12 MHz in a hand run of the patched copy on commit e87b103), which the gain trim cannot hold because it measures only Kvco |
| `dcc_inputs_swapped` | the duty corrector's integrator takes its two sense inputs swapped | a short dcc run at tt (one seed, one case, 20 offset seeds), whose offset loop rails |

## Datasheet

`doc/datasheet.md` is the user guide of the IP: pins, registers, start-up, operating conditions,
results and what is open. Its tables come from `tools/datasheet.py` on a sign-off run, which
rewrites only its generated blocks, the duty plot from `tools/plot_duty.py` and the wire-margin
plot from `tools/plot_wires.py` on the runs of `make wires` (`make datasheet` runs all three). Its
register map is the same as the one below.

## Control logic

The logic in `rtl/` is synthesisable SystemVerilog, one module a file, with `wenmere_ctrl` on top.
It is clocked by the reference, counts the divide-by-4 output on both edges in its own clock domain
with a synchronised request and a handshake back, counts `div` for the lock detector in a third
domain, and takes `hit` through a two-flop synchroniser. Each domain has an asynchronous reset that
is released synchronously.

After `enable` and a start command, the sequencer latches N, the targets and the override bits,
holds `settle` high and the div4 counter cleared for 256 reference cycles while the bias and ring start,
holds vc at vpivot for a four-step binary band search from band 8 (8 settle and 32 count cycles a
step, then the nearer of the last two bands), counts 128 cycles at vlo and at vhi at gain code 8,
computes the gain code from the bank's linear law and the count target for the lock's side of
vpivot, verifies it once and steps it by one if needed, releases vc for a 32-cycle close step and waits for
lock. Lock is `hit` on every cycle and a count error of at most one over one 32-cycle window. A loop
that has not locked 128 cycles after the close times out with reason 5, which starts a new
calibration when relock is enabled. Four
cycles in a row without `hit`, or a count error beyond one in two successive windows, is a loss of
lock, which starts a new calibration when relock is enabled. Calibration fails only when the target
lies outside the counts at vlo and vhi less a margin, or the gain code saturates.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `ref_clk` | in | 1 | 250 MHz reference, the logic's clock |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `div4` | in | 1 | divider's divide-by-4 output, counted on both edges |
| `div` | in | 1 | divider output, for the lock detector |
| `hit` | in | 1 | detector: the reference edge fell inside the evaluate window |
| `reg_write`, `reg_addr[4:0]`, `reg_wdata[15:0]` | in | | register write port |
| `reg_rdata` | out | 16 | read data of `reg_addr`, one cycle late |
| `en` | out | 1 | bias and ring enable |
| `nsel` | out | 2 | 00 for N = 12, 01 for 16, 10 for 20, latched at calibration start |
| `band`, `gain` | out | 4 each | ring codes |
| `cal`, `calsel` | out | 1, 2 | hold vc at vlo (00), vpivot (01) or vhi (10) |
| `settle` | out | 1 | high through the start step; no analog block takes it in this version |
| `dccen` | out | 1 | duty-cycle corrector enable |
| `lock` | out | 1 | lock indicator |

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

A write to a read-only or unmapped address, or a value out of range, changes nothing and sets the
write-error bit. A valid write to NSEL or a target during calibration restarts it.


## Blocks

Each block is one hand-written subcircuit in `analog/`. The top level `analog/pll.sp` places them
and adds the long-net wire loads. It is included only by decks.

| Block | File | Devices | What it holds |
|---|---|---|---|
| Phase detector | `analog/pd.sp` | 78 | 16-high sink stack at eight times the bias's fins, steered between vs and a dump node, reference-edge latch, `hit` capture held for a period, precharge |
| Sampling filter | `analog/mssf.sp` | 23 | C1 and C2, transfer gate with strapped dummies, preset switches for calibration |
| Phase generator | `analog/nocgen.sp` | 36 | evaluate, transfer and precharge phases decoded from the divider states at ring-cycle resolution |
| Ring | `analog/ring.sp` | 116 | three pseudo-differential stages fed from a bottom current sink, 15 thermometer capacitor segments in equal frequency ratios, a linear gain bank about vpivot |
| Divider | `analog/divider.sp` | 41 | two TSPC divide-by-2 stages, then a static divide-by-3, 4 or 5 |
| Bias | `analog/bias.sp` | 108 | beta multiplier at 80 uA a branch with a start-up that senses its branch current, switched-capacitor reference held at vdd/2 by an amplifier that drives the sink stack, 1 MHz gate filter, preset ladder |
| Output buffer | `analog/outbuf.sp` | 32 | edge-trim stage, driver, duty-cycle integrator with a 256-fin mirror |
| Eight-phase output | `analog/phase8.sp` | 84 | taps on the ring's six outputs, each averaged with its neighbours from the other two stages, eight resistor interpolators of three averages each, and self-biased output buffers |

Resistors and capacitors are ideal elements scaled by the corner's `rscale` and `cscale`, since the
kit has none. Every local net carries 0.15 fF of wire scaled by `cscale` and `wscale`.

## Model

The model in `model/` follows the loop edge by edge from one parameter file a corner, which the
model bench writes from its block runs. `model/README.md` gives the file's fields and the model's
conventions. Bandwidth and phase margin come from the linearised sampled loop at the lock point
after trim, lock time from the RTL closed around the model under cocotb, and jitter from the
noise section that `wenmere/noise.py` measures.

## Layout

Nothing analog is drawn on ASAP7, so there is no layout fault and no extracted figure. The sign-off
configuration is of kind `models` and judges the schematic.

## Further reading

- `doc/design_review.rst` keeps the cases of the design reviews, their fixes and the run that covers each.
- `doc/failures/` has a short note on each design failure met, with its cause and fix.
