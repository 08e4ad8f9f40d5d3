# Ring range at the crossings

At ss-cold (ss devices, 0.665 V, -40 C, slow passives) the ring deck's band 8 at vpivot and gain 8 runs at 2.358 GHz, below the 3 to 6 GHz that the band search's first step needs (`build/crossings-br/ring-ss-cold`). The deck passes at the other three crossings, with 5.627 GHz at ff-low-hot, 4.470 GHz at ss-fast-rc and 3.243 GHz at ff-slow-rc.

Side runs of the same deck with other codes and vc (`build/crossings-br/side/r*`) show that the range row is missed at both ends of the crossings, not only the search's first step. Gain 15 reaches further than any code the trim chooses, so the trim's codes do worse. The side runs agree with the ring bench at the corners (band 8 at vpivot 5.032 GHz at ff against its 5.0337 GHz, band 15 at vhi 5.115 GHz at ss against 5.1192 GHz).

| Point | Corner | Crossing | Needed |
|---|---|---|---|
| Band 8 at vpivot, gain 8 | 3.086 GHz at ss, 3.787 GHz at tt, 5.032 GHz at ff | 2.358 GHz at ss-cold | 3 to 6 GHz |
| Band 15 at vhi, gain 8 | 5.115 GHz at ss | 4.129 GHz at ss-cold | 5.0 GHz or more |
| Band 15 at vhi, gain 15 | | 4.258 GHz at ss-cold, 5.741 GHz at ff-slow-rc | 5.0 GHz or more |
| Band 0 at vlo, gain 15 | 2.811 GHz at ff | 3.243 GHz at ff-low-hot | 3.0 GHz or less |

Hand runs of the ring bench itself at the crossings, on a header from the corner header script, show that the overlap row is missed there as well (`build/ringxhead-NAME`).

| Crossing | f_low_ghz | f_high_ghz | overlap_pct | f_search_max_ghz | Trim codes |
|---|---|---|---|---|---|
| ss-cold | 1.3388 | 4.0945 | 11.4882 | 3.8268 | 1 to 6 |
| ff-low-hot | 3.3020 | 8.9480 | 14.3345 | 5.6240 | 5 to 9 |
| ss-fast-rc | 2.5975 | 7.1972 | 19.7915 | 5.7167 | 6 to 8 |
| ff-slow-rc | 1.8390 | 5.5490 | 27.6143 | 5.2364 | 3 to 5 |

## Cause

The ring's reference branch is a copy of the bias's ivco (about a sixth) and a current through Rfeed from vdd into the Ndn diode (the rest). The ivco copy follows temperature over resistance, and the current through Rfeed falls when cold because Ndn's gate voltage rises. Both fall with slow resistors, while the load capacitors grow with cscale. At band 8 and vpivot the ivco copy falls from 31.8 uA at ss to 17.7 uA at ss-cold, the current through Rfeed from 114.0 to 103.1 uA (dn from 0.255 to 0.294 V), and the ring's sink from 1777 to 1320 uA. At band 0 and vlo the sink rises from 2236 uA at ff to 2537 uA at ff-low-hot, with the ivco copy at 49.1 uA against 29.2 uA.

At the corners the temperature moves against the devices, since ss is hot and ff is cold, and the bands were set there with about 2 % of margin at each end (see the note on adjacent-band overlap at ss). At ss-cold and ff-low-hot the temperature moves with the devices. Band 8 at vpivot then spans 2.358 to 5.627 GHz, a ratio of 2.39 against 1.63 at the corners. Covering 3 to 5 GHz at both ends would need a range of about 4 to 1 from band 0 at vlo to band 15 at vhi, against about 2.9 to 1 now, so re-spacing the bands cannot mend it alone.

## Proposed fix

Not applied, so the miss stands. Make the ring's reference current follow neither temperature nor rscale, for instance a switched-capacitor current like the detector's, which follows cscale and vdd as the ring's load and swing do. Then set the fixed load and the band segments again, and run the ring bench at the crossings as well as at the corners.

## Attempts

Two attempts at this fix are in their own notes, and the miss stands. A temperature-flat current set by a resistor still misses at both ends (ring range at the crossings with a temperature-flat resistor current). A copy of the bias's Ipd meets the range rows at every corner and crossing, but the noise of the bias's Ipd filter takes the ring's jitter at ss from 6.099 to 37.65 ps (ring reference copied from Ipd: range met, phase noise lost). A switched-capacitor reference needs to be quiet at the ring's offsets and settled within the sequencer's start step before the ring can use it.

## In the model bench at ss_cold and ff_hot

Sign-off now runs ss_cold and ff_hot as corners, and the model bench shows what the range miss does
to the loop there. In its `signoff sim` runs (model, on commit 50f5309 at both corners) the logic
closed around the model failed its calibration at three ratios, each for want of reach.

| Corner | N | Band, gain | Reason | div4 edges in 128 cycles at vlo, vhi | Goal, margin | Model's ring at vlo, vhi |
|---|---|---|---|---|---|---|
| ss_cold | 16 | 15, 2 | ring too slow at vhi | 940, 1028 | 1024, 5 | 3.6733, 4.0168 GHz |
| ss_cold | 20 | 15, 5 | ring too slow at vhi | 928, 1042 | 1280, 7 | 3.6246, 4.0725 GHz |
| ff_hot | 12 | 0, 5 | ring too fast at vlo | 948, 1020 | 768, 4 | 3.7082, 3.9889 GHz |

At ss_cold N = 16 misses by one count, since the trim asks for a sixteenth of the span beyond the
goal. N = 12 locks at ss_cold (band 12) and N = 16 and 20 lock at ff_hot. The ratios that do not lock
give no lock time, bandwidth, phase margin or jitter, so at ss_cold the specification's rows at N = 16
(lock time, bandwidth, phase margin and jitter) have no figure, and the project's rows at N = 20 at
ss_cold and N = 12 at ff_hot have none either.
