# Ring phase noise at ss, a filtered ring current

With the reference branch scaled by 8 and `Cdn` in place, the model bench of the last CI run estimated the jitter at ss as 6.584 ps, of which 6.143 ps came from the ring with the correlation between its nodes kept, against 4 ps in the specification's jitter row. The bias's beta multiplier reached every stage of the ring through `Nivco`, whose current makes a sixth of the ring's tail reference, and an ideal noiseless filter on that mirror's gate had bounded the ring near 2.43 ps.

A `.noise` run of the bias alone at ss, with the ring's 14-fin diode on ivco, put 73.0 nV/rtHz on ivco at 1 MHz and 69.9 nV/rtHz at 10 MHz (`build/jitter/bn-0`). The beta multiplier gave 98 % of it.

| Source | Share at 1 MHz |
|---|---|
| `Nbeta1` | 31 % |
| `Nbetap2` | 25 % |
| `Nbetap1` | 24 % |
| `Rbeta` | 15 % |
| `Nbeta2` | 2.7 % |
| `Nivco` | 1.2 % |
| The ring's diode | 0.9 % |

## Change

Three changes to the bias block take the beta multiplier's noise out of ivco. The ring is unchanged.

| Part | Devices | Purpose |
|---|---|---|
| Beta multiplier drawn 16 times larger | `Nbeta1`, `Nbetap1`, `Nbetap2` 80 fins, `Nbeta2` 640 fins, `Rbeta` 918.75 ohm, `Nstartkick` 16 fins | Same current density, so vn is unchanged, and the relative current noise is 12 dB lower |
| Copy of the vn branch | `Nivcop` and `Nivcod`, 80 fins each, on vnring | Drives the filter, so its capacitor does not load vn |
| Filter on the gate of `Nivco` | `Rivco` 400 k, `Civco` 10 pF, `Nbypass_ivco` 16 fins, `Noffivco` | Pole near 40 kHz, bypassed by the fast timer in the start |

A resistor on a gate adds 4kTR there (94 nV/rtHz for 400 k at 125 C, which is more than the 32 nV/rtHz that the beta multiplier put on vn). It does so only below the pole, so it brings kT/C (23 uV rms for 10 pF) in all, and most of it below 40 kHz, where the beta multiplier's noise would have spread over the whole loop band. The gate leakage of `Nivco` is near 1 pA at ss, so `Rivco` drops under 1 uV. A smaller `Civco` would start faster but costs noise. Scaled from the landed ring's response to noise on ivco, the total would be 3.92 ps with 5 pF and 4.16 ps with 2.5 pF, the pole held at 40 kHz.

The first cut hung `Civco` on vn and missed the bias deck's drift check at ss. That failure has its own note (slow start with the ring filter on vn), and the copy of the vn branch is its fix.

## Result

All runs are at the ss lock point of the last CI run (N = 16, band 12, gain 8, vc 0.3867 V) with that run's ss parameter file. The ring's frequency at the lock point moved from 4.0033 to 4.0040 GHz.

| Bias | S_phi at 1 MHz, correlated | `jitter_ring_correlated_ps` | `jitter_total_correlated_ps` | `jitter_bias_ps` (Ipd) | Run |
|---|---|---|---|---|---|
| Landed | -71.2 dB | 6.15 | 6.59 | 2.136 | `build/jitter/noise-landed` |
| Cell 16 times larger, filter on vn | -77.6 dB | 3.02 | 3.798 | 2.067 | `build/jitter/noise-2` |
| Cell 16 times larger, filter on a copy of vn | -77.6 dB | 3.015 | 3.795 | 2.067 | `build/jitter/noise-3` |

The landed row repeats the CI run's 6.143 and 6.584 ps. The ring now sits at the bound that the ideal filter gave (-77.6 dB at 1 MHz), so what remains of its noise is the ring's own. The Ipd part of the estimate also fell a little, because the amplifier's tail in the bias mirrors the quieter vn.

The bias alone now puts 12.6 nV/rtHz on ivco at 1 MHz and 9.5 nV/rtHz at 10 MHz, where it put 73.0 and 69.9 (`build/jitter/bn3-ss`). Most of what remains there comes from `Nivco`, the ring's diode and `Rivco`. Below the pole `Rivco` dominates, with 221 nV/rtHz on ivco at 10 kHz against 234 before. There the ring's correlated phase noise stays where it was (-21.3 against -21.0 dB at 10 kHz, 0.7 dB higher at 25 kHz), because the ring's own flicker noise is as large.

The bias deck met every check at each corner.

| Corner | `ivco_ua` | `startup_ns` | `settle_ns` | `ipd_drift_pct` | `power_uw` | Run |
|---|---|---|---|---|---|---|
| tt | 49.898 | 57.9 | 448.1 | 0.0026 | 176.0 | `build/jitter/bias3-tt` |
| ss | 55.683 | 67.5 | 639.8 | -0.0973 | 187.7 | `build/jitter/bias3-ss` |
| ff | 50.182 | 46.9 | 331.3 | 0.0039 | 184.8 | `build/jitter/bias3-ff` |
| ss, landed | 55.605 | 0.9 | 640.1 | -0.0982 | 20.4 | `build/jitter/bias0-ss` |

ivco is 0.14 % above the landed value at ss. An operating point of the bias on the ring's diode gives the ring's copy of it 0.15 % higher at ss and 0.003 % higher at tt (`build/jitter/bn3-tt`, `build/jitter/bn0-tt`). At ff that operating point fails for both biases, so only the deck's figure is given there. The start-up figure is ivco at 90 % of its final current, and it now follows the filter's charging through the bypass. It stays well inside the sequencer's start step of 64 reference cycles (256 ns). The bias draws about 0.17 mW more, mostly in the larger beta multiplier and its copy. With en low the bias draws 2.36 uA at ss, where it drew 1.36 uA, from the leakage of the larger devices.

The ring bench at ss gave the range and overlap rows within 1 % of the landed ring.

| Ring bias | f_low_ghz | f_high_ghz | overlap_pct | f_search_max_ghz | Run |
|---|---|---|---|---|---|
| Landed | 1.7445 | 5.1192 | 18.74 | 4.8775 | ring bench of the last CI run |
| This bias | 1.7448 | 5.1221 | 18.3614 | 4.8783 | `build/jitter/ring-ss` |

The specification's jitter row is met in this estimate, with 3.795 ps against 4 ps at ss. The ring gives 3.015 ps of it and the Ipd noise of the bias 2.067 ps, so a further gain must come from the ring itself or from the detector's reference current.

## Taken out again

In the clean-clone CI run of commit ca0dd14, which carried this bias, the model bench's bias run at ff stopped on a time step too small in each of its four step limits, the last with gear at 10 ps ("trouble with node ref_mid" at 2.04 ns, just after the detector's precharge edge), so the model and loop benches at ff gave no figure. The bias run of the landed bias passes there with gear at 10 ps. None of the hand runs above ran the model bench's bias run at ff. The change is taken out of the design until that run passes with it, and the jitter row stays open with this attempt's 3.795 ps as its best estimate.

## The larger cell alone

The beta multiplier is now drawn 16 times larger to cure its collapse under mismatch, without the ring filter, whose model bench at ff still fails (see the note on the ring current filter on the redrawn bias). The model bench at ss then estimates 3.942 ps, of which 3.197 ps comes from the ring and 2.071 ps from the bias (`build/s1-model-ss`). With the filter put back, the same bench gave 3.800 ps, 3.019 ps of it from the ring (`build/s2-model-ss`).

