# Ring decks on the ring's own reference: held levels and an ideal branch current

The jitter step's ring decks place the ring with its switched-capacitor reference
(`ring_reference`), ref held low and Csc as a resistor of 1/(Csc fref) from x to ground. At ss_cold
the ring's transient stopped on its operating point ("Timestep too small; initial timepoint", node
xbias.enb), at ff the ring's noise run lost its operating point from the second bias point on at
N = 12, and the transient failed at N = 20 (CI run of commit 85d7d27). The note on the ring
reference's operating point gives the first findings.

## Cause

The reference's amplifier loop, its mid divider and its enable timer have no operating point that
ngspice finds from zero at -40 C, and nothing in those decks started them anywhere else.

## Fix

The decks now take the reference from its own settling run (`wenmere/ring.py`, the run the ring and
model benches already make), and never look for its free operating point:

1. The ring's two transients replace the reference by an ideal source of the settling run's mean
   branch current into dn (181 uA at ss_cold, 169 uA at ff). Devices are silent in transient, so the
   reference adds nothing there but its current.
2. Before the ring's noise run, a gear run of the frozen ring (the noise run's own circuit at the
   first bias point) starts every node of the reference and dn from the settling run's end (`.ic`
   without `uic`) and lets them settle for 2 us on the resistor, with the bias started from its
   settled state.
3. The noise run keeps the reference's nodes at those levels through 1 GH inductors, as it keeps the
   bias's. dn is not kept, because the step in vc that measures the sink's slope moves it. The
   reference's devices stay in the deck, so their noise reaches the sink's gate and is counted in the
   ring current's analysis, as before.

Csc is now read from `ring_reference` in the cells, not from a constant in the noise code.

## What failed on the way

Keeping dn as well gave a sink slope of exactly zero, so the measurement refused it. The settling
run with a first step of 1 ns stopped on that step at ff at N = 12 ("initial timepoint", node
xbias.enb). A first step of 0.1 ns, trap integration at 0.1 ns, or holding only the reference's
analog nodes each converged to the same levels (vgate 0.32793 V), and the first was kept.

## Figures

The model bench now exits 0 at ss_cold and ff (hand runs on commit 8f6a5ef, `build/model-ss_cold` and
`build/model-ff`). Its estimates, at the worst seed's loop gain for N = 16 and the nominal one for
N = 12 and 20, ring nodes correlated:

| Corner | N | Jitter | Ring current share |
|---|---|---|---|
| ss_cold | 16 | 3.384 ps (seed 4) | 3.192 ps |
| ss_cold | 12 | 3.335 ps | 3.078 ps |
| ss_cold | 20 | 3.105 ps | 2.950 ps |
| ff | 12 | 4.304 ps | 4.177 ps |
| ff | 20 | 4.654 ps | 4.434 ps |

The largest keeping current in the ring's noise run was 54.9 nA at ss_cold and 13.2 nA at ff, both on
the bias's enable timer (xbias.late). The settled x sits 8.9 mV (ss_cold) and 11.7 mV (ff) below the
settling run's last sample.

Hand runs of the jitter step alone on the CI run's bias states and reference settling runs, same
commit, agree with that run where it had figures: 2.710 ps at ss, N = 16 (2.725 ps), and 3.707 ps at
ff_hot, N = 20 (3.705 ps), at the nominal loop gain (`build/drv-ss`, `build/drv-ff_hot`). The ring
current's relative noise at 10 kHz is unchanged (171.5 ppb/rtHz at ss, 110.1 at ff_hot), and the
transient runs 0.5 % slower at ss (4.0109 against 4.0326 GHz), since the ideal source carries the
settling run's mean current, not that of the held reference.
