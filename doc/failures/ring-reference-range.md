# Ring reference: range at ss_cold and ff_hot

With the switched-capacitor reference of the ring's own in place of Rfeed and the ivco share, the
range rows were met at ss_cold at once but not at ff_hot, and three rounds of changes followed. Each
row below is a hand run of the ring bench (`python3 benches/ring.py --corner C --folder build/...`).

| Run | Change | Corner | Branch | f_low_ghz | f_high_ghz | overlap_pct | Trim codes |
|---|---|---|---|---|---|---|---|
| `build/rb2-ss_cold` | first version, Csc 2.07 pF | ss_cold | 185.27 uA | 1.8825 | 5.6008 | 15.3012 | 7 to 9 |
| `build/rb2-ff_hot` | first version, Csc 2.07 pF | ff_hot | 191.60 uA | **3.0816** | 8.4263 | 27.4712 | 3 to 5 |
| `build/rb3-ss_cold` | Rgain 15k, 40 nm switches on x, larger divider switches | ss_cold | 186.74 uA | 1.8949 | 5.6318 | **13.8033** | 7 to 9 |
| `build/rb3-ff_hot` | as rb3 (stopped after step 3) | ff_hot | 184.36 uA | band 0 at vlo, gain 5: **3.0074 GHz** | | | 3 to 5 |
| `build/rb5-ss_cold` | Csc 2.0 pF, segments 12 and 15 smaller | ss_cold | 180.86 uA | 1.8559 | 5.5112 | **14.7364** | 6 to 9 |
| `build/rb5-ff_hot` | as rb5 | ff_hot | 178.44 uA | 2.9727 | 8.0965 | 25.6868 | 2 to 4 |
| `build/rb6-ss_cold` | segment 14 smaller | ss_cold | 180.86 uA | 1.8588 | 5.5111 | **14.7561** | 6 to 9 |
| `build/rb6-ss` | as rb6 | ss | 188.17 uA | 2.0473 | 5.9142 | 19.2659 | 9 to 12 |

Every run rested in the differential mode in all 8 start-up seeds. The branch settled within 0.1 % of
its final value 776 ns (ss_cold), 544 ns (ff_hot) and 972 ns (ss) after enable.

## Causes

At ff_hot the first version's branch was 12 % above Csc*fref*vdd/2 (171 uA there). Three things added
up. The amplifier ran out of output range, because its tail comes from ivco and is largest when hot,
which pulls its PMOS load's level away from the gate level Pref needs, so x sat 23 to 31 mV above mid.
The off 20 nm NMOS switches on x leaked, and the divider's switches (about 100 ohm) put mid 1.5 to 2 %
above vdd/2. Pmir also copies Pref about 4 % high at every corner, because its drain sits at dn,
0.1 to 0.15 V below x.

At ss_cold the overlap is set by the largest band step at the lowest code the trim can end on. The step
from band 11 to 12 was 7.6 % in rb3 against 6.7 % for most steps, and with Csc at 2.0 pF the trim's
lowest code fell from 7 to 6, where the step from band 13 to 14 (7.2 %) left 14.74 %.

## Fixes

Rgain went from 5k to 15k, the switches on x to 40 nm, and the divider's switches to 384 and 192 fins,
which took the branch at ff_hot to 184.36 uA. Csc went from 2.07 to 2.0 pF. Segments 12, 14 and 15 went
from 41.84, 24.86 and 23.64 fF to 38.4, 23.3 and 22.6 fF.

## What is still open

At ss_cold the overlap is still 0.24 % short, now between bands 7 and 8 (a step of 7.25 %, from
segment 8), at the lowest code the trim can end on (6). Segment 8 (46.31 fF) made about 6 % smaller
should mend it, or the trim's lowest code can be raised by lowering the gain bank's weight a little.
The ring bench has not been run at tt and ff on this version.

## Bench problem met

With uic, a capacitor to vdd takes its initial charge against zero on vdd, not against vdd's source.
Cfilter sits between the shared gate and vdd, so the band runs first started that gate a whole vdd
above its settled level, Pmir was off and the ring did not run (`build/rb1-ss_cold`, "fewer than two
cycles"). The reference's `.ic` lines now give vdd its level as well.
