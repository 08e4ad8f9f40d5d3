# Ring reference copied from Ipd: range met, phase noise lost

The ring's reference branch was moved to a copy of the bias's Ipd, the switched-capacitor current that the detector already uses, so that it follows cscale and vdd as the ring's load and swing do. The attempt met the range rows at every corner and crossing, but its phase noise at ss was six times the landed ring's, so it was taken out again. Commits 21590ca and 89b9d8b on branch ring-crossings hold it.

## Change

| Part | Change |
|---|---|
| Ports | A new pin, ipd, after ivco, on the ring and its behavioural model, in the top level and in every bench that places the ring |
| Reference | `Nrefa` and `Nrefb` (640 fins each, l = 160 nm, in series) on ipd carry 40 times the bias sink's current, about 180 uA at tt, and a 1:1 PMOS mirror (`Nrefd`, `Nrefm`, 40 fins) feeds it into `Ndn`. The ivco copy (`Ndnf`) and the feed resistor (`Rfeed`) were removed, and ivco only biased the gain bank's tails |
| Fixed load and segments | Unchanged |
| Ring bench | The bias starts from zero on the reference clock for 1 us, since no operating point holds a switched-capacitor current, and the band runs hold the ring's ipd pin at the bias's settled ipd |
| Ring deck | The ring's ipd pin sits on a diode-connected copy of the bias sink stack fed with an ideal Ipd, and the run is 24 ns long |
| Noise decks | The bias runs with ref high and a resistor of 1/(Csc fref) on x, as in the detector's noise run |

In side runs on an ideal Ipd, the copy stayed within 3 % of 259 uA times cscale times vdd in volts over the seven conditions (`build/refop`).

## Range

The ring bench with the real bias met every range row. The corners are `signoff sim` runs, the crossings hand runs of the same bench on a header from the corner header script.

| Condition | f_low_ghz | f_high_ghz | overlap_pct | f_search_max_ghz | Trim codes | Run |
|---|---|---|---|---|---|---|
| tt | 2.2703 | 6.5604 | 22.618 | 5.1128 | 4 to 6 | `build/signoff/ring-tt` |
| ss | 2.01 | 5.8536 | 19.537 | 5.2432 | 9 to 12 | `build/signoff/ring-ss` |
| ff | 2.5333 | 7.1638 | 22.052 | 5.548 | 0 to 2 | `build/signoff/ring-ff` |
| ss-cold | 1.8231 | 5.4410 | 16.6533 | 5.1594 | 7 to 9 | `build/ringx-ss-cold` |
| ff-low-hot | 2.7758 | 7.5884 | 22.6497 | 6.0002 | 2 to 4 | `build/ringx-ff-low-hot` |
| ss-fast-rc | 2.2220 | 6.2351 | 22.6355 | 5.5710 | 2 to 4 | `build/ringx-ss-fast-rc` |
| ff-slow-rc | 2.4173 | 7.1725 | 20.4703 | 5.5452 | 7 to 10 | `build/ringx-ff-slow-rc` |

The ring deck's band 8 at vpivot ran at 3.962, 3.545 and 4.314 GHz at tt, ss and ff, and at 3.271, 4.584, 3.697 and 4.334 GHz at ss-cold, ff-low-hot, ss-fast-rc and ff-slow-rc (`build/ring-C`, `build/cross`), a spread of 1.40 where the landed ring's is 2.39. Kvco/f at gain 8 ran from 0.199 /V at ss to 0.405 /V at ff, because the gain bank's resistors stayed, and the trim's exact codes from 0.65 to 11.67.

## Noise

The model bench at ss (`build/signoff/model-ss`) estimated the jitter at 37.74 ps, 37.65 ps of it from the ring, against 6.548 and 6.099 ps for the landed ring. With the ring's nodes' correlation kept, S_phi at 1 MHz was -50.8 dB rad^2/Hz, where the landed ring gives -71.3 dB. A run of the same noise estimate with the ring's ipd pin on a noiseless source at the settled ipd (0.3079 V, `build/noise-bound`) gave -75.2 dB at 1 MHz, 3.765 ps of ring jitter and 4.627 ps in all with the correlation kept. So the copy and its mirror are quieter than the landed ring's ivco share, and the noise on ipd itself is what was lost.

| Ring | S_phi at 1 MHz, correlated | `jitter_ring_ps` (correlated) | `jitter_ps` | Run |
|---|---|---|---|---|
| Landed | -71.3 dB | 6.099 | 6.548 | model bench of the last CI run |
| Ipd copy | -50.8 dB | 37.65 | 37.74 | `build/signoff/model-ss` |
| Ipd copy, ipd noiseless | -75.2 dB | 3.765 | 4.627 | `build/noise-bound` |

The model bench's other rows: bandwidth 1.389 MHz on the worst mismatch seed (9.813 MHz nominal), phase margin 70.31 deg, lock time 4.084 us. The dcc bench at ss met its row with a duty error of 0.7054 % (`build/signoff/dcc-ss`). The loop bench at tt locked, with a reference spur of -47.8 dBc (against -83.6 dBc for the landed ring), 2.177 mW (against 1.919 mW) and a step error of 3.187 % (against 1.952 %) (`build/attempt-src/build/signoff/loop-tt`). The spur row still passes, but the ring now hears whatever the reference does to ipd in each cycle.

## Cause

Ipd leaves the bias as a gate voltage behind the 80 k filter resistor, whose thermal noise (about 46 nV/rtHz at ss) sits on ipd up to the filter's pole. A copy in weak inversion turns it into a relative current noise of gm/Id times that, near 8e-7 /rtHz (the detector's own Ipd noise run gave 28.8 pA/rtHz at 10 kHz on 36.4 uA). The landed ring takes a sixth of its reference from ivco, whose relative noise is about 1.6e-6 /rtHz, so it sees about 2.7e-7. The detector can afford Ipd's noise, but the ring turns it into frequency noise at every offset up to the pole. Filtering it on the ring's side would need hundreds of pF at that gate to bring kT/C down far enough, and a node that takes tens of microseconds to settle from zero, while the band search counts the ring 256 ns after enable.

The same start-up sets a second limit. Ipd is not settled when the band search counts its first band: a copy on ipd in side runs of the bias from zero (`build/ipdtest`) was off its settled current by +8.3 % at tt, -40 % at ss-cold, +27 % at ff-low-hot, +36 % at ss-fast-rc and -44 % at ff-slow-rc between 250 and 256 ns, and by up to 9.4 % (ss) at 400 ns.

Two bench problems were met on the way. The ring's nodes start from zero in each band run, and the step on the drain of its Ipd copy coupled about 8 fC into the 80 k filter node, which then ran the ring at 4.714 GHz instead of 3.954 GHz at tt until the pin was held. In the ring deck, a hold of the pd deck's kind (a source of gain 50 on the stack's drain) oscillated when started from zero, so a diode-connected stack copy replaced it.

## What is still open

The crossings keep failing on the landed ring. A reference that follows cscale needs a clock, and a copy of ipd in weak inversion brings the kT/C of the bias's filter with it, whatever its resistor (about 40 uV rms on ipd's 3 pF). Bringing that noise down far enough at ipd would take hundreds of pF, which the bias's fast start cannot charge. What would work is a reference current from the bias (or from a switched capacitor of the ring's own, clocked by ref) that reaches the ring through a mirror in strong inversion, where gm/Id is a quarter of the weak-inversion copy's, with its filter there and settled within the sequencer's start step. The noiseless-ipd run above gives what such a reference could reach.
