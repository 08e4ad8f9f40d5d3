# Ring phase noise at ss, a capacitor on dn

Scaling the reference branch by 8 lowered the impedance at dn by the same factor, so the pole that the sink's gate forms there moved from about 0.6 GHz to about 2 GHz. The branch's noise then reached the ring's carrier, and the white part of the independent estimate (through Gamma_rms, at 1 MHz) rose from -84.8 to -82.2 dB rad^2/Hz, although the total fell.

## Change

`Cdn`, 600 fF from dn to vss, on the ring with the branch scaled by 8. An AC run at the ss lock point gave a vc-to-dn response within 2.5 % of the landed ring's up to 1 GHz, so the loop sees the tuning path it had before, and the response falls faster above.

## Result

| Ring | S_phi at 1 MHz, correlated | at 10 MHz | independent, 1 MHz | `jitter_ring_correlated_ps` | `jitter_total_correlated_ps` | Run |
|---|---|---|---|---|---|---|
| Branch scaled by 8 | -71.3 dB | -91.7 dB | -77.9 dB | 5.084 | 5.509 | `build/ring-noise/noise-1` |
| The same with `Cdn` | -71.3 dB | -91.7 dB | -78.5 dB | 5.068 | 5.494 | `build/ring-noise/noise-2` |

The white part came back to -85.5 dB and the independent ring jitter went from 2.412 to 2.249 ps, but the correlated figure, which the bias's noise through `Ndnf` sets, did not move.

The ring bench kept every range and overlap row, and at ff the ring came back to the landed ring's frequencies (band 0 at vpivot 3.0997 GHz against 3.0999, trim codes 3 to 5), which supports the reading that the ripple on dn moved it there. This ring is the one in the schematic. The block deck at tt gave 3.78729 GHz at band 8 and met both its checks (`build/ring-noise/deck-tt`).

| Corner | f_low_ghz | f_high_ghz | overlap_pct | f_search_max_ghz | Trim codes | Run |
|---|---|---|---|---|---|---|
| tt | 2.1745 | 6.2935 | 23.22 | 5.5915 | 4 to 6 | `build/ring-noise/ring2-tt` |
| ss | 1.7445 | 5.1192 | 18.74 | 4.8775 | 6 to 9 | `build/ring-noise/ring2-ss` |
| ff | 2.9381 | 8.2802 | 25.30 | 5.0332 | 3 to 5 | `build/ring-noise/ring2-ff` |

Both rings were run again on the bias block as it stands at the end of this work (its Ipd amplifier, filter and clamp had changed since the first runs). The ring's figures repeat, while the total moves with the detector's bias.

| Ring | S_phi at 1 MHz, correlated | at 10 MHz | independent, 1 MHz | `jitter_ring_correlated_ps` | `jitter_total_correlated_ps` | Run |
|---|---|---|---|---|---|---|
| Landed | -67.9 dB | -88.3 dB | -75.4 dB | 7.501 | 7.9 | `build/ring-noise/noise-landed` |
| Branch scaled by 8, with `Cdn` | -71.3 dB | -91.7 dB | -78.5 dB | 5.075 | 5.648 | `build/ring-noise/noise-final` |

## What the bias would add

The same ring was run once more with the gate of `Nivco` in the bias fed through an ideal noiseless filter, which stands for an `Ivco` free of the beta multiplier's noise. This is a bound, not a design, and it moved the ring to 3.994 GHz.

| Ring | S_phi at 1 MHz, correlated | at 10 MHz | independent, 1 MHz | `jitter_ring_correlated_ps` | `jitter_total_correlated_ps` | Run |
|---|---|---|---|---|---|---|
| With `Cdn`, quiet `Ivco` | -77.6 dB | -98.1 dB | -82.9 dB | 2.429 | 3.225 | `build/ring-noise/noise-bound` |

That is 9.7 dB below the landed ring. The first 3.4 dB come from the ring, the rest needs an `Ivco` whose noise is filtered well below the loop band. A filter on the ring's side cannot do it, because its node would start from zero in every start with uic and would take many time constants to settle. The bias already filters the Ipd mirror gate behind a switch that its fast-start timer closes, and the same treatment of the `Ivco` mirror gate would serve here.
