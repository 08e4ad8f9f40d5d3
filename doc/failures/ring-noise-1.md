# Ring phase noise at ss, reference branch scaled by 8

The noise estimate at the ss lock point (band 12, gain 8, vc 0.3852 V at N = 16) gave the landed ring a phase noise of -67.9 dB rad^2/Hz at 1 MHz and -88.3 dB at 10 MHz with the correlation between the ring nodes kept (-75.5 and -95.7 dB with the nodes taken as independent). On that lock point's parameters the ring's share of the jitter was 7.461 ps and the total 7.74 ps, against 4 ps in the specification's jitter row.

The whole ring current comes through `Nsink`, a 95:1 copy of a 23 uA reference branch (`Ndn`, `Ndnf`, `Rfeed` and the gain bank's followers), so the branch's relative current noise reaches every stage at once. A `.noise` breakdown of the weighted node currents at the twelve bias points of the same run showed where it comes from, at 1 MHz and at 10 MHz alike (the noise is white there).

| Source | Share at 1 MHz |
|---|---|
| `Ndn`, channel noise of the 24-fin diode | 45 % |
| Beta multiplier in the bias, through `Ivco` and `Ndnf` | 36 % |
| `Rfeed` | 7 % |
| `Ndnf`, its own channel noise | 7 % |
| Gain bank resistors and followers | 3 % |
| `Nsink` | 0.6 % |

With the gate of `Ndnf` fed through an ideal noiseless filter, the bias's share vanished and the rest stayed, which confirmed the path.

## Change

The branch was scaled by 8: `Ndn` 192 fins, `Ndnf` 8 fins, `Rfeed` 3k, and in the gain bank 64 follower fins, 8 tail fins and 190k a weight, so that `Nsink` is an 11.9:1 copy. The sink current over vc at tt and ss moved by less than 5 nA in 2 mA, and the composition of the reference (a sixth from `Ivco`) is kept, because it sets the corner spread that the range rows need. The branch and the follower tails draw about 200 uA more, near 0.14 mW at 0.7 V.

The followers' gate load on vc went from 0.8 to 6.0 fF at gain 0, from 1.8 to 12.1 fF at gain 8 and from 3.2 to 17.9 fF at gain 15 (ss, from AC runs at the lock point, with 1.1 fF of wire besides). It adds to the 100 fF of C2. The vc-to-dn path now has its poles near 2 GHz (follower gate behind its 1-fin multiplexer, and dn), where they were near 15 GHz and 0.6 GHz.

## Result

| Ring | S_phi at 1 MHz, correlated | at 10 MHz | `jitter_ring_correlated_ps` | `jitter_total_correlated_ps` | Run |
|---|---|---|---|---|---|
| Landed | -67.9 dB | -88.3 dB | 7.461 | 7.74 | `build/ring-noise/noise-0` |
| Branch scaled by 8 | -71.3 dB | -91.7 dB | 5.084 | 5.509 | `build/ring-noise/noise-1` |

The bias block's Ipd amplifier, filter and clamp changed between these two runs, while its beta multiplier, `Ivco` and preset ladder did not, so the ring's figures compare and the total's detector and bias parts do not quite. The gain is 3.4 dB, as the breakdown predicted, and the beta multiplier now gives about four fifths of the rest. Scaling by 8 cannot do more while a sixth of the reference comes from `Ivco`, because the bias's part does not scale. With `Ivco` made quiet, the breakdown predicts 10.2 dB in all for this ring (7.6 dB at a scale of 4, 11.5 dB at 12).

The ring bench gave the range and overlap rows unchanged or better.

| Corner | f_low_ghz | f_high_ghz | overlap_pct | f_search_max_ghz | Run |
|---|---|---|---|---|---|
| tt | 2.1746 | 6.2949 | 23.68 | 5.5928 | `build/ring-noise/ring-tt` |
| ss | 1.7445 | 5.1224 | 19.42 | 4.8804 | `build/ring-noise/ring-ss` |
| ff | 2.9511 | 8.3317 | 23.93 | 5.0694 | `build/ring-noise/ring-ff` |

The landed ring gave 22.60, 18.12 and 24.87 % of overlap at tt, ss and ff. At ff the oscillating ring ran up to 0.7 % faster at and above vpivot, and Kvco/f at gain 8 rose by about 5 %, so the trim's codes there moved from 3 to 5 down to 2 to 4 and f_low from 2.9383 to 2.9511 GHz. A held ring on the ff bias gave the same sink current over vc as the landed one to within 15 nA in 2.5 mA, so the change most likely comes from the ring's own ripple on dn, which the lower impedance there now damps.
