# wenmere-clock

wenmere-clock is the sampling clock of a time-interleaved SAR converter on the ASAP7 predictive
FinFET PDK. It multiplies a 250 MHz reference by 12, 16 or 20 to give 3, 4 or 5 GHz, and a
duty-cycle corrector squares the output. The loop is Type-I. A dynamic phase detector discharges
the master capacitor C1 of a master-slave sampling filter for the time between the divider edge and
the reference edge, and once a reference period C1 shares its charge with the slave capacitor C2,
which holds the ring's control voltage vc. The filter pole is set by C2/(C1+C2) and the reference
rate, and the detector current comes from a switched capacitor clocked by the reference, so the
detector gain is a ratio of capacitors and vdd. Calibration therefore only has to set the ring's
tuning gain.

```
ref ──┬──────────────▶ pd ──vs──▶ mssf (C1 │ C2) ──vc──▶ ring ──┬──▶ outbuf + DCC ──▶ clk_out
      │                ▲   ▲         ▲                  ▲       │
      │         phases │   │ ipd     │ vlo/vpivot/vhi   │ band, │
      │                │   │         │                  │ gain  └──▶ divider ÷12/16/20 ──┬─ div
      │            nocgen ◀──────────┼──────── st0..st2 ◀┼─────────────────────────────────┤
      │                   bias (beta multiplier, switched-capacitor Ipd, ladder)        ├─ div4
      └──▶ control logic (band, gain, nsel, cal, lock; not built yet) ◀─────────────────┘
```

## Results

Figures at 4 GHz (N = 16). "Schematic" means the hand-written transistor netlists with estimated
wire loads, simulated in ngspice 45 with the kit's BSIM-CMG models. Nothing is drawn, so no figure
comes from an extracted layout. The model is not built yet.

| Figure | Specification | Result | Source |
|---|---|---|---|
| Lock on transistors, tt | locks and holds | locked: 16 ring cycles in each of the last 10 reference periods | schematic, CI loop run at tt |
| Phase error wander, last 10 cycles | settled within 5 ps | 1.45 ps peak to peak | schematic, CI loop run at tt |
| Settling to within 5 ps of the final phase, from a start 132 ps early of it | | 148 ns | schematic, CI loop run at tt |
| Reference spur (noiseless run, from the phase modulation of clk_out) | -35 dBc or lower | -107.1 dBc | schematic, CI loop run at tt |
| Power (all analog blocks, divider, buffer) | 20 mW or less | 1.891 mW | schematic, CI loop run at tt |
| Lock on transistors, ss | locks and holds | locked (band 10, gain 10, vc 0.546 V), spur -75.6 dBc, power 1.584 mW | schematic, CI loop run at ss |
| Lock on transistors, ff | locks and holds | not measured: the loop bench stops in its bias pre-run | schematic, CI loop run at ff |
| Tuning range (band 0 at vlo to band 15 at vhi) | 3.0 to 5.0 GHz covered | 2.166 to 7.079 GHz at tt, 1.743 to 5.634 at ss, 2.903 to 9.326 at ff | schematic, `tools/ring_sweep.py` on the ring deck at gain 8 with a bench-side 50 uA bias; the ring bench of the sign-off is not built yet |
| Least overlap of adjacent bands | 15 % of a band's span | 36.8 % at tt, 24.0 % at ss, 43.4 % at ff | schematic, same sweep |
| Bandwidth, phase margin, jitter, lock time | | not built | model |
| Output duty, input 40 to 60 %, complementary and equal-duty inputs | 50 +/- 1.5 % | 50.12 to 50.32 % at tt, 49.68 to 50.40 % at ss and ff (40 and 60 % inputs) | schematic, buffer deck `benches/blocks/outbuf.sp` at 4 GHz, nominal devices; the dcc bench over mismatch seeds is not built yet |
| Buffer power | | 0.177 mW at tt | schematic, buffer deck at 4 GHz |

The CI loop runs are the `loop` bench of `signoff run signoff/pll.toml` on commit dc41bda, whose tt
run gave the same figures as the first CI run on commit c198e20. At tt the bench
chose band 7 and gain code 7, locked with vc at 0.6015 V and the reference edge 569 ps after the
divider edge. The first CI run took 1027 s for 125,778 time steps with 348 transistors, which
is 23.5 us per device and time step (24.4 us in the second CI run), so a 250 ns loop run costs about 17 minutes of one core plus about 4 minutes
of pre-runs and ring sweep. The bench places the first reference edge 100 ps from a lock delay estimated as (1 - vc/vdd) Tref,
which is only a rough form of (vdd - vc) C1/Ipd, so the real start error is the 100 ps less the
printed `phase_error_ps` (232 ps at tt, 726 ps at ss), that is 132 ps at tt and 626 ps at ss. The run is noiseless, so its spur comes from deterministic ripple alone
and says nothing about random jitter. Every figure that is not met yet, and every part that is not
built, is listed in `signoff/pending`, which CI prints.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The plot comes from `tools/plot_lock.py` on the waveform of the first tt run (vc, and the time of each
divider edge against its nearest reference edge).

## Commands

On a fresh machine with the tools below, from the project's root:

```
make loop          # the main job: closed loop on transistors at tt, N = 16 (about 30 minutes)
make test          # the unit tests of the measurement code
```

`make loop CORNER=ss N=12` picks another corner or divide ratio, and
`make bench BENCH=ring CORNER=ff` runs one block deck from `benches/blocks/`.
`bash .ci/run` is what CI runs: it installs the Python packages, runs `make test`, runs
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Required tools

- ngspice 45 with OSDI, and the ASAP7 PDK under `$PDK_ROOT` (its BSIM-CMG build and model cards).
- `signoff`, the project's sign-off command. It runs the benches of `signoff/pll.toml` at the
  typical, slow and fast corners and holds each figure to the specification's limits. The last line
  of its output is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
  everything that failed is on the pending list.
- Python 3.11 with the packages in `requirements.txt`.

## Blocks

Each block is one hand-written subcircuit in `analog/`. The top level `analog/pll.sp` places them
and adds the long-net wire loads. It is included only by decks.

| Block | File | Devices | What it holds |
|---|---|---|---|
| Phase detector | `analog/pd.sp` | 20 | 512-fin Ipd mirror output steered between vs and a dump node, reference-edge latch reset by precharge, 128-fin precharge |
| Sampling filter | `analog/mssf.sp` | 23 | C1 = 193 fF (plus the detector's drain capacitance, 200 fF in all), C2 = 100 fF, transfer gate with half-size dummies, preset switches for calibration |
| Phase generator | `analog/nocgen.sp` | 36 | evaluate, transfer and precharge phases decoded from the divider states at ring-cycle resolution |
| Ring | `analog/ring.sp` | 116 | three pseudo-differential stages fed from a bottom current sink, 15 thermometer capacitor segments in equal frequency ratios, a linear gain bank about vpivot |
| Divider | `analog/divider.sp` | 41 | two TSPC divide-by-2 stages, then a static divide-by-3, 4 or 5 |
| Bias | `analog/bias.sp` | 26 | beta multiplier with start-up, switched-capacitor Ipd reference with a filtered mirror gate, preset ladder |
| Output buffer | `analog/outbuf.sp` | 32 | edge-trim stage, driver, duty-cycle integrator |

Resistors and capacitors are ideal elements scaled by the corner's `rscale` and `cscale`, since the
kit has none. Every local net carries 0.15 fF of wire scaled by `cscale` and `wscale`.

## Layout

Nothing analog is drawn on ASAP7, so there is no layout fault and no extracted figure. The sign-off
configuration is of kind `models` and judges the schematic.

## Further reading

- `doc/design_review.rst` keeps the cases of the design review, their fixes and the run that covers each.
- `doc/failures/` has a short note on each design failure met, with its cause and fix.
- `benches/behavioural/` holds behavioural stand-ins with the same ports, for the two-run form of
  the loop bench (`python3 benches/loop.py --behavioural ring,divider`).
