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
is drawn, so no figure comes from an extracted layout. The table
comes from one run of `bash .ci/run` on a clean clone of commit 3c1cee0 (`signoff run
signoff/pll.toml` on 8 cores, started 03:41 UTC on 2026-12-22). Figures in bold miss a limit, and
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
| Lock from cold start at N = 16 | 5 us or less | 4.056 us | 4.072 us | 4.048 us | **no figure** | 4.244 us | model with the RTL under cocotb, model bench |
| Lock on transistors, last 10 cycles | locks and holds | locked | locked | locked | locked | locked | schematic, loop bench |
| Reference spur | -35 dBc or lower | -79.83 dBc | -83.09 dBc | -84.92 dBc | -91.4 dBc | -81.38 dBc | schematic, loop bench |
| Power, analog blocks, divider, buffer and eight-phase output | 20 mW or less at tt | 2.443 mW | | | | | schematic, loop bench |
| Model against transistors on a 100 ps step | 20 % or less | 2.554 % | 1.424 % | 0.6911 % | 1.928 % | 4.59 % | schematic and model, loop bench |
| Logic bench failures, outputs unknown after reset | 0, 0 | 0, 0 | | | | | RTL under Icarus, logic bench |
| Routed logic: violations, setup and hold slack (slow and fast libraries, 5 % derate) | 0, 0 ns or more, 0 ns or more | 0, 0.0141 ns, 0.0291 ns | | | | | routed logic, flow bench |

At ss_cold the loop bench starts from the ring table's codes, because the logic around the model
does not lock at N = 16 there.

The project's own rows, in the same run:

| Row | Limit | tt | ss | ff | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Jitter at N = 12 | 4 ps or less | 3.713 ps | 3.44 ps | **4.384 ps** | **5.321 ps** | **no figure** | model, model bench |
| Jitter at N = 20 | 4 ps or less | 3.48 ps | 3.324 ps | 3.794 ps | **no figure** | 3.057 ps | model, model bench |
| Lock from cold start at N = 12 | 5 us or less | 4.06 us | 4.08 us | 4.232 us | 4.052 us | **no figure** | model with the RTL, model bench |
| Lock from cold start at N = 20 | 5 us or less | 4.056 us | 4.072 us | 4.052 us | **no figure** | 4.072 us | model with the RTL, model bench |
| Ring start-up runs resting in phase, of 8 seeds | 0 | 0 | 0 | 0 | 0 | 0 | schematic, ring bench |
| Bandwidth at the nominal draw | 8 to 12 MHz | 10.35 MHz | | | | | model, model_nominal bench |
| Eight phases: largest spacing error at 3, 4 and 5 GHz | 1 ps or less | 0.5313, 0.1850, 0.2307 ps | | | | | schematic, phase8 deck |
| Eight phases: largest duty error at 3, 4 and 5 GHz | 2 % or less | 0.1663, 0.1067, 0.0363 % | | | | | schematic, phase8 deck |

The two new corners are where the design misses. At 0.665 V these devices are slower cold than
hot, and the ring's reference current follows temperature and the resistors, so its bands cover 3
to 5 GHz at tt, ss and ff but not at ss_cold (band 15 at vhi reaches 4.09 GHz) or ff_hot (band 0
at vlo stays at 3.64 GHz), and the bands narrow so that adjacent ones overlap by less than 15 %
there (failure note on the ring's range at the crossings). The logic around the model therefore
fails its calibration at N = 16 and 20 at ss_cold as too slow at vhi, and at N = 12 at ff_hot as too
fast at vlo. Those rows have no figure there, and the rows that need the N = 16 lock point
(bandwidth, phase margin and jitter at ss_cold) have none either. The transistor loop, started at
ss_cold from the ring table's codes, still locks. The jitter at N = 12 misses at ff, where the loop
locks near vlo and the bias's Ipd noise acts over a long discharge, and at ss_cold, where the
ring's share is 4.5 ps (failure note on the jitter at N = 12). The ring's current and noise are the
next piece of work.

The jitter at ss (3.913 ps) is 3.167 ps from the ring with its nodes' correlation kept, 2.066 ps from
the bias, 0.809 ps from the detector, 0.596 ps from the filter switches and 0.068 ps from the divider
(2.85 ps if the ring's nodes were independent). Jitter is an estimate from sensitivities, since
ngspice's devices are silent in transient. The noise decks now start from the bias run's end held
without uic and keep the bias's nodes through inductors for their noise analyses, so they converge
at all five corners (failure note on the noise decks at ff). The stretch rows (bandwidth within 9 to
11 MHz, jitter of 3 ps) are missed at some corners and gate nothing.

The bias's amplifier that holds the switched-capacitor node at vdd/2 still takes its tail from the
beta multiplier, so the node sits 7.7 mV high at ss_cold (reference -2.93 %, bias deck hand run on
commit 6319e06). A redrawn amplifier with more gain met the bias deck's reference check at all five
corners in hand runs, but raised the jitter at ss to 5.544 ps in a hand run of the model bench,
because the amplifier's input noise reaches the sink inside its loop's bandwidth, so it is not in
this version (`bias_reference` in `signoff/pending`).

### CI time

The clean-clone run of commit 3c1cee0 ran every bench at all five corners on 8 cores, about eight
benches at a time, while two hand runs of the model bench shared the machine for its first half
hour. Its tests took 6 s, and the benches took, from each run's start to its end:

| Bench | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ring | 603 s | 526 s | 991 s | 567 s | 790 s |
| dcc | 141 s | 227 s | 114 s | 121 s | 196 s |
| model | 2064 s | 1987 s | 2390 s | 1604 s | 1602 s |
| loop (its own model run, then the transistor loop) | 3404 s | 3008 s | 3804 s | 2826 s | 2985 s |
| model_nominal | 1015 s | | | | |
| phase8 | 393 s | | | | |
| logic, flow | 23 s, 524 s | | | | |

The loop benches at ss_cold and ff_hot started only when the model benches had ended, about
40 minutes into the run, so the spec stage alone takes about 84 minutes, and the faults follow it
one after another (the short model run at tt for the detector fault took 1015 s here). The spec
check took 5050 s and ended OPEN, with 19 of its 30 items passed and the other 11 on the pending
list. The three faults then took 934 s and were all caught, and the run ended `SIGNOFF OPEN` after
5985 s of sign-off (about 100 minutes), far beyond the 30 minutes CI aims at.
The longest chain is a model bench followed by a loop bench, each of which measures the blocks
again, because sign-off's benches share no results.

### The three ratios at tt

`make -j2 ratios` runs the loop bench at tt at N = 12 and 20, each from the lock point that the
logic picked around the model at that ratio. The N = 12 and 20 rows come from its run on commit
fe0aaef (schematic, loop runs of 260 and 278 s), the N = 16 row from the CI run of commit 7e7c3fe.
All three lock, with the ring counting exactly N cycles in each of the last 10 reference periods.

| N | Band, gain | Reference delay after div, last 10 periods | vc | Settling after the step | Spur | Power | step_error_pct |
|---|---|---|---|---|---|---|---|
| 12 | 4, 4 | 1138.34 ps, 0.17 ps peak to peak | 0.5102 V | 60 ns | -88.75 dBc | 1.934 mW | 1.896 % |
| 16 | 9, 5 | 1906.50 ps, 0.29 ps peak to peak | 0.3787 V | 56 ns | -83.6 dBc | 1.919 mW | 1.952 % |
| 20 | 12, 5 | 1161.64 ps, 0.14 ps peak to peak | 0.5056 V | 52 ns | -89.01 dBc | 2.023 mW | 0.6411 % |

An earlier version of the target started every ratio from N = 16's codes and did not lock at 12 or
20 (failure note on the loop at N = 12 and 20). The bias, the detector, the filter and the eight-phase
output have changed since commit fe0aaef, and the three ratios have not been run on transistors
again; the CI run above covers N = 16 at every corner.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The lock plot comes from `tools/plot_lock.py` on the loop bench's run at tt in the CI run of commit
98e9fa5, whose loop is this version's (vc, the reference delay after the divider edge, and the
normalised step responses of the transistors and the model).

![Tuning curves](doc/plots/tuning_curves.png)

The tuning curves come from `tools/plot_tuning.py` on the ring bench's runs at the three corners in
the CI run of commit 98e9fa5, at the lowest gain code the trim can choose there.

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The phase-noise plot comes from `tools/plot_noise.py` on a hand run of `python3 -m wenmere.noise`
at ss on this version's blocks, at the ss lock point of the CI run of commit 98e9fa5 (band 12, gain
8, vc 0.3861 V) and with its parameter file. Its black total takes the ring's nodes as independent
(2.834 ps). The specification's row takes the dashed ring, whose nodes keep their correlation, and
gives 3.909 ps in this run (3.892 ps in the CI run of the results).

### Crossings

`tools/crossings.py` runs each block's deck at three crossings of the specification's ranges: fast
devices hot at the low supply, and ss and ff devices each with its passives moved against them.
Slow devices cold is the sign-off corner ss_cold, and fast devices hot at the high supply is ff_hot,
so their decks run there with `tools/run_deck.sh`. The table in `doc/crossings.md` comes from the
tool's run on commit 1e95c6d, when slow devices cold was still a crossing, and still shows that
column. Hand runs of the block decks at ss_cold and ff_hot (schematic, `tools/run_deck.sh` on commit
5934f5f) meet every check but two: the detector's saturation check at ff_hot (-5.312 % against
-5 %) and the filter's transfer settling at ss_cold (9.626 mV against 1 mV). At the three crossings
the ring's cover of 3 to 5 GHz breaks, because the ring's reference current follows temperature and
the resistors (failure notes on the ring's range at the crossings), the detector misses its
saturation check and the filter its transfer settling and hold with fast passives at ss. These are
listed in `signoff/pending`.

### Ring start-up

Every bench starts the ring from 1 mV between the two sides of its first stage, set by `.ic`, and
no ideal source starts it. The ring bench also starts the ring as the start step leaves it (band 8,
gain 8, vc at vpivot), with every node at zero and the bias starting itself, over eight mismatch
seeds (threshold offsets of 30 mV/sqrt(nfin) on every ring and bias device, seeds 1 to 8). In
`signoff sim` runs of the ring bench on commit 6f693d3 (schematic), every run at tt and ss_cold is
differential within 1.6 ns, with a least differential swing of 1.972 and 1.992 of vdd and a largest
common-mode ripple of 0.168 and 0.171 of vdd. Hand runs of the same step at ss, ff and ff_hot give
the same verdict (least swing 1.942, largest ripple 0.173 of vdd), so the ring has no start-up
circuit. The project's row `ring_start` holds the count of runs that rest in phase or stall to zero
at every corner.

### Eight sampling phases

`analog/phase8.sp` makes eight phases 45 degrees apart from the ring's six. Plain weighted pairs of
tied inverters missed by 9 to 25 ps at 3 GHz, because the tied units fight and the mixing delay grows
with the gap between the mixed edges, and resistor mixing of the plain taps still missed by 2.45 ps
at 3 GHz, because at band 4 the band segments load the ring's three stages unequally (failure notes
on tied inverters for the sampling phases and on the ring's stage skew). The block therefore averages
each tap with its two neighbours from the other stages, restores the averages to full swing, and
mixes three neighbouring averages into each output with weights of equal spread, so that every
output sees the same mixing delay. The `phase8` deck runs the ring, the divider, the output buffer
and the block at the tt lock points for 3, 4 and 5 GHz, with 10 fF of wire and 2 fF for a
sampling-switch driver on each output. In the CI run of commit 98e9fa5 (schematic) it gave:

| Frequency | Largest spacing error | Largest duty error | Interpolator power | The ring's own largest spacing error |
|---|---|---|---|---|
| 3.0012 GHz | 0.5239 ps | 0.1686 % | 348.7 uW | 3.196 ps |
| 4.0022 GHz | 0.1645 ps | 0.1035 % | 412.2 uW | 1.978 ps |
| 5.0042 GHz | 0.2440 ps | 0.0357 % | 472.3 uW | 2.346 ps |

The project's rows hold the spacing error to 1 ps and the duty error to 2 % at tt, since a 1 ps skew
at a 1.5 GHz input limits an interleaved converter to about 40 dB without skew calibration. Hand runs
of the same deck at ss and ff, at the tt codes and so off the target frequencies, gave 0.31 to 0.67 ps
and 0.13 to 0.43 ps.

## Commands

From the project's root, on a machine set up as in "Installing":

```
make loop          # the main job: model bench, then the closed loop on transistors at tt, N = 16 (about an hour)
make test          # the unit tests of the measurement, model and bench code
```

`make loop CORNER=ss N=12` picks another corner or divide ratio, and `make -j2 ratios` runs the loop
at tt at N = 12 and 20 side by side. `tools/crossings.py` runs the block decks at the crossings of
the corners. `make ring`, `make dcc`,
`make model` and `make logic` run one sign-off bench by hand, `make tuning` runs the ring bench at
the three corners and draws the tuning curves, and `make bench BENCH=divider CORNER=ff` runs one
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
| `pll_op` | the operating point of the whole top level | under a minute |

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

## Logic flow

`bash flow/run.sh` takes the logic through the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the
asap7 platform, with `flow/config.mk` and `flow/constraint.sdc`, from synthesis at the slow library
to a routed and filled design. The flow repairs timing at the slow and fast libraries together; the
script then times the routed design with OpenSTA at each library corner alone, from the flow's
extracted parasitics and with cell and net delays derated by 5 %, and prints the router's
violations, the worst setup and hold slack, and the logic's cell count and area. A hand run took
351 s on 4 threads and gave 0 violations, 0.0141 ns of setup slack (slow) and 0.0291 ns of hold
slack (fast), with 3410 cells and 435.75 um2 (`bash flow/run.sh --folder build/flow/div4-580` on
commit b508a6f). The SDC clocks the reference at 4000 ps, `div4` at 580 ps and `div` at 1750 ps,
and names each synchronised crossing. The two counter clocks come from the fastest frequency that
the band search meets over the five corners, 6.2286 GHz at ff_hot (schematic, hand runs of the ring
bench at ff_hot on commits 6319e06 and b508a6f), divided by 4 and by 12 and made 10 % faster. The
worst setup path is the half-cycle path into the falling-edge counter of `div4`. The layout picture
comes from `tools/layout_png.py` on the GDS of an earlier run at the older clocks.

![Routed logic](doc/plots/flow_layout.png)

## Doubled wire loads

`make wires` runs the ring, dcc, model and loop benches at tt, ss and ff, once with the stated wire
loads and once with every wire load doubled (`signoff sim signoff/pll.toml BENCH --corner C --at
wscale=2`), each sim in its own clone of the commit, checks that each run's corner header carries
the wscale it asked for, and `tools/wires.py table` writes the margin table in `doc/wires.md`. The
logic and flow benches see no wire load of this configuration. All four benches ran this way on
commit ec18f57 (schematic and model figures, 24 runs on 7 cores, 20 minutes), and no row changes
from met to missed or back. The largest moves are the duty error at ss, from 0.7054 to 1.138 %
against 1.5 %, the reference spur at tt, from -83.6 to -82.42 dBc, and the model's agreement with
the transistors at ss, from 2.228 to 1.262 %. Band 15 at vhi at ss falls from 5.121 to 5.084 GHz,
and a line through the two runs puts the break of the 3 to 5 GHz cover at 4.28 times the stated
wire loads at ss (30.78 at tt, 60.10 at ff). The ring's range hardly moves because its band
capacitors, not its wires, load its phases; an extracted ring would add device parasitics that these
estimates do not hold. The bandwidth and jitter rows miss with either load, as in the results
above.

![Wire-load margins](doc/plots/wire_margins.png)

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
holds `settle` high and the div4 counter cleared for 64 reference cycles while the bias and ring start,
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
