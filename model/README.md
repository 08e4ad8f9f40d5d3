# Loop model

The model follows the loop edge by edge. The ring's phase is integrated from the measured
f(band, gain, vc), with vc held between transfers apart from leakage. Every N-th ring edge clocks
the divider, and div4 toggles on every second edge. The evaluate window opens a fixed delay after the
divider's rising edge and closes at a ring edge given for each N. Inside the window the detector
discharges C1 from vdd with the measured Ipd(vs) until the latched reference edge. At the transfer vc
moves by share·(vs − vc) plus the switch offset, and the precharge then restores vs to vdd. A fast ring
brings the divider edge early, so C1 discharges longer, vc falls and the ring slows.

Every figure comes from one parameter file per corner. The model bench writes it from block runs,
and `tests/cases/` holds hand-made sets for the tests and the logic bench. The model itself is
noiseless. Jitter is computed in the frequency domain from the noise section of the file.

## Parameter file

`params.load(path)` reads the JSON file and refuses, with `ParameterError`, a missing file or key, a
value that is not a finite number, a table of the wrong length and an axis that is not strictly
increasing. SI units are used throughout. The points below are conventions that a bench writing the
file must follow.

| Field | Meaning |
|---|---|
| `ring.f_hz[band][gain][vc]` | 16 bands. Linear in vc and in gain code between table points, extended in a straight line outside the vc axis |
| `detector.ipd_a` | Ipd against `vs_v`, held at its end values outside the axis |
| `detector.close[N]`, `filter.transfer[N]` | `delay_s` after the ring edge numbered `cycles` after the edge that clocks the divider. `cycles` must be below N, and the transfer must not come before the close |
| `detector.latch_delay_s` | Reference edge to the end of the discharge |
| `filter.offset_v` | Step on vc at each transfer |
| `filter.leak_v_per_s` | Rate of change of vc in hold, negative when vc droops |
| `bias.settle_s` | Ipd settles to within 1 % this long after enable, as a single time constant |
| `noise` | Optional. Without it, jitter cannot be computed |

A calsel of 0b11 holds vc at vpivot, as the filter's decode does.

## Running the loop

`Loop(p, n)` holds the loop's state. You set its inputs as attributes between calls, and each call
of `cycle()` simulates one reference period from the reference edge and returns a `Cycle`.

| Input | Meaning |
|---|---|
| `enable` | Bias and ring on. The ring is stopped before enable, and Ipd follows the bias settling after it |
| `band`, `gain` | Ring codes |
| `cal`, `calsel` | With cal at 1, vc is held at the preset and the transfer is disabled |
| `n` | Divide ratio. A change drops the divider cycle in flight |
| `drift` | Relative error added to the ring's frequency |
| `ref_step_s` | Offset of every later reference edge |

| Output | Meaning |
|---|---|
| `t_ref` | This reference edge |
| `div4_toggles`, `div_rises` | Edges of div4 and rising edges of div simulated in this call |
| `hit` | The reference edge, plus the latch delay, fell inside an evaluate window |
| `vc` | Control voltage at the end of the call |
| `vs` | C1's voltage at the end of the last discharge |
| `ring_cycles` | Ring edges in this call |

The latch is set by the first reference edge after the precharge. A reference edge that comes
before the window therefore allows no discharge, and one that comes after it allows the whole window.

To compare with a transistor run, start the model from the settled state with
`Loop.from_state(p, n, band, gain, vc, vs=None, phase_offset_s)`. The divider's rising edge is then
placed `phase_offset_s` before the reference edge at t = 0, with the bias settled. `phase_errors(cycles)`
gives each reference edge less the divider edge before it. A reference step is made by setting
`ref_step_s` before a call. A step that moves the reference earlier is handled exactly only while the
transfer that follows it has not yet been simulated, which holds at lock for steps up to about 1.5 ns.

## Loop analysis

`analysis.loop_response(p, n, band, gain, vc)` linearises the loop at a lock point. With
G = Ipd·Kvco·Tref²/(C1·N) = 2π·fu·Tref, the pole p = 1 − share, and the transfer a fraction
a = m + φ of a period after the ring edge that clocks the divider, the open-loop gain from the
reference's timing to the divider's timing is

```
L(z) = G · share · ((1 − φ)·z + φ) / (z^m · (z − 1) · (z − p))
```

because a new vc acts from the transfer on. H = L/(1 + L) is the closed-loop transfer from the
reference to the output. Ipd is taken at the lock point's vs and Kvco is the local slope at vc. The
bandwidth is the −3 dB point of |H(e^{jωT})| searched up to fref/2, and the phase margin is read from
L at its unity-gain crossing. Both refuse an unstable loop.

The analysis gives these figures for the design review's cases, at C2/(C1 + C2) = 1/3.

| Case | fu | Transfer delay | Bandwidth | Phase margin | Closed-loop poles |
|---|---|---|---|---|---|
| R1 | 8.0 MHz | 0.8 of a period | 12.93 MHz | 69.7° | 0.653 ± 0.118j |
| R1 | 6.6 MHz | 0.8 of a period | 9.72 MHz | 73.1° | 0.745, 0.566 |
| F7 | 8.8 MHz | 0.9 of a period | 15.59 MHz | 66.5° | 0.659 ± 0.177j |
| F7 | 9.4 MHz | 0.9 of a period | 17.19 MHz | 65.0° | 0.659 ± 0.203j |
| F7 | 9.4 MHz | 1.0 of a period | 18.00 MHz | 63.6° | 0.667 ± 0.215j |

The review's R1 figures (12.9 and 9.7 MHz) are reproduced with the transfer at the end of a 3.2 ns
window. At the measured delay of 0.9 of a period the same fu gives 13.48 and 10.05 MHz.

`analysis.jitter_ps(p, n, band, gain, vc)` integrates the output phase noise from 10 kHz to 125 MHz.
The ring's free-running noise is shaped by |1 − H|², and each input source's timing noise by
|H|²·(2π·N·fref)². It returns the total and each source's own figure in ps rms. A slow relative
change in Ipd moves the output edge by that change times the discharge time at lock, which
`analysis.discharge_time_s(p, vc)` gives, so a relative Ipd spectrum refers to the time input
multiplied by the square of that time.

`analysis.targets(p, n, fu_hz=6.4e6)` gives the two Δcount targets for N, counted on both edges
of div4 over 128 reference cycles, as the logic's registers take them. Each side's lock point is
taken midway between vpivot and its outer preset. The local Kvco that gives fu there is turned into
the secant between vlo and vhi that the trim measures, on the tuning curve of the band whose
mid-code frequency at vpivot lies nearest N·fref.

## Command line

```
python3 -m model tests/cases/model_tt.json --n 16
```

prints the lock point, fu, bandwidth, phase margin, the targets and, when the file has noise, the
jitter, as `name = value` lines. `--band`, `--gain` and `--vc` choose another lock point.
