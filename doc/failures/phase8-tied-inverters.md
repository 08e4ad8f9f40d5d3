# Sampling phases from tied inverter pairs

The first interpolator for the eight sampling phases followed the usual pattern: four equal unit inverters (1 fin each) with tied outputs, their inputs split 4:0, 1:3, 2:2 and 3:1 between adjacent ring phases behind 2/3-fin taps, a capacitor on the tied node to slow its edges, and a two-inverter buffer. In side runs with six ideal phases (10 ps edges, exactly 60 degrees apart) at tt, the largest spacing error against T/8 was:

| Tied-node capacitor | 3 GHz | 4 GHz | 5 GHz |
|---|---|---|---|
| 2 fF | 25.6 ps | 15.4 ps | 9.3 ps |
| 6 fF | 10.9 ps | 6.1 ps | 4.8 ps |
| 12 fF | 8.9 ps | 5.2 ps | 3.2 ps |
| 20 fF | 6.3 ps | 3.2 ps | 1.8 ps (duty error 11 %) |

A second try with 32 units per output and three inputs, weighted so that every output sees the same spread of input edges, gave 25.6, 15.2 and 9.1 ps with 12 fF and 10.5, 4.0 and 2.6 ps with 40 fF.

## Cause

While the inputs of a tied group disagree, its units fight, so the tied node follows the majority input instead of the weighted mean. A capacitor large enough to hide this leaves too little swing at 5 GHz. The mixing delay also depends on how far apart the mixed edges are (about a quarter of the squared spread over the node's time constant), so the 1:0 outputs, which mix nothing, run ahead of the others by an amount that grows with the period. No fixed trim follows that from 3 to 5 GHz.

## Fix

The units became resistors onto a capacitor, which mix linearly, with a time constant of about 190 ps, and each output mixes three neighbouring phases in 32nds with the same weighted spread. A self-biased buffer restores the small swing. With ideal phases this gave 0.89, 0.37 and 0.22 ps at 3, 4 and 5 GHz (see the note on the ring's stage skew for the real ring).
