# Ring reference: noise above its target

The ring's reference branch now takes its current from a switched capacitor of the ring's own
(`ring_reference` in `analog/ring.sp`). Csc (2.0 pF times cscale) is emptied while ref is low and
joined to the reservoir x while ref is high, an amplifier holds x at mid (vdd/2 from a 1k divider) by
driving the gate of Pref, and Pmir, a 1:1 copy of Pref in strong inversion (96 fins at 160 nm), feeds
Ndn. The amplifier reaches the shared gate through Rfilter and Cfilter, so the filter sits inside the
loop and its resistor noise is suppressed below the loop's crossing. The range rows are nearly met
(see the note on the range at ss_cold and ff_hot), but the noise misses the target of 3e-5 rms relative
current from 10 kHz to 6.4 MHz.

## Figures

The runs are `.noise` runs of the reference with Ndn and an Nsink copy (2280 fins, drain held at
0.28 V), ref held low, and the switched capacitor replaced by a noiseless conductance of Csc*fref
(`build/rr/CORNER/noise.sp`). Its sampled noise, 2kT/(Csc*V^2*fref) per Hz relative with V the level
of x, is added by hand as white noise over the whole band, which overstates it, since inside the loop
it is filtered like the other sources at x.

| Corner | Branch current | Pref and Pmir path, devices only | With the sampled noise | Sampled noise alone | At Nsink, with Ndn, all | Run |
|---|---|---|---|---|---|---|
| ss | 188.0 uA | 7.543e-05 | 8.269e-05 | 3.41e-05 | 1.237e-04 | `build/rr/ss` |

With half the conductance replaced by a resistor of 2/(Csc*fref), whose noise is the sampled noise
at x, the path gives 7.662e-05 at ss, so inside the loop the sampled noise adds little. The run at
ss_cold has no figure, since its operating point did not converge, even from a nodeset.

The spectrum at ss is 1.09e-7 /rtHz at 10 kHz and 3.59e-8 /rtHz at 1 MHz, and it flattens above
about 2 MHz at 2.25e-8 /rtHz, which is Pmir's own channel noise.

## Cause

Every device that carries the branch current with a headroom V adds a relative noise of about
4kT/(I*V) per Hz, and so does Csc (2kT/(I*V)). At 190 uA, 125 C and V near 0.3 V that is 4e-16 per
Hz, or 5e-5 rms over 6.4 MHz, for each one that the band sees unfiltered. Pmir is such a device, since
nothing between it and Ndn can filter its noise (Ndn's 1/gm is about 200 ohm). The sources at x (Pref,
the amplifier's input pair, the divider and Csc) are filtered by the loop, but only above its
crossing, which has to sit near 1 MHz for the branch to settle within 1 us of enable. A gate filter
outside the loop brings kT/C times (gm/Id)^2, which needs hundreds of pF at gm/Id near 6.

Ndn and Nsink, in weak inversion, add more than the reference does (the last column). They were
there before, and the landed ring's Rfeed (3k, 0.4 V) gave about 4e-5 of its own.

## Proposed fix

Not applied. Each factor below is a square-root gain on the integrated figure.

| Change | Effect |
|---|---|
| Mirror 1:4 into a reference branch of 760 uA, Ndn at 768 fins, Nsink at 2280 fins (3:1), the gain bank's resistors and followers scaled by 4 | Pmir's and Ndn's shares fall by 2, about 0.4 mW more |
| A start step of 2 us, and the loop's crossing at 0.4 MHz | The shares of Pref, the amplifier, the divider and Csc fall by about 1.6 |
| Csc charged to vdd and x held at vdd/4 (V = 0.75 vdd) | Csc's share falls by 1.2, the amplifier's by 1.5 |
