# Ipd mismatch

Ipd is the detector's stack current, eight times the current of the bias's sink stack at the same gate voltage, and the sink stack carries the switched capacitor's Csc·fref·(vdd - x). Its spread over mismatch seeds therefore has two parts, which add in quadrature:

- the ratio of the detector's stack (16 devices of 1024 fins, 160n) to the bias's sink stack (16 devices of 128 fins), and
- the reference current, which moves with the offset of x from vdd/2 as dI/I = dVx/(vdd - x), so each 3.5 mV of offset is 1% at tt.

The planned limit is 2% for both together, and this failure is open.

## How to measure it

`benches/ipd_mismatch.py` runs the bias and the detector at one corner with `with_mismatch` on both cells (30 mV/sqrt(nfin), seeds 1 to 20) and measures Ipd from 1.1 to 1.2 us. It prints each seed, then the mean, sigma and sigma/mean of Ipd, and exits with 1 when a run fails or sigma/mean exceeds 2%. Each seed is a 1.2 us transient, about 4 min on this machine, so a corner takes over an hour.

The side runs of the three attempts (see the notes on the first, second and third Ipd matching attempts) used the method of the model bench's mismatch step instead. Csc is replaced by its mean resistor 1/(Csc fref), ref is held low, and Ipd is read on the detector's stack after a 3 ns transient from the operating point, so a corner takes about 3 min. Note that `with_mismatch` draws its offsets in file order, so any change in the number of bias devices also changes the detector's draws. The ratio sigma then moves between cells by about 0.2% with neither stack changed.

## Where the spread comes from

In the original cell the amplifier's tail came from the 5-fin beta multiplier through a 4-fin device. Its current spread by tens of percent over seeds (one seed fell from 3.87 to 0.40 uA), and with a gain of about 5 the amplifier turned that into offsets of x of several millivolts. The model bench at ss gave 6.16% for Ipd and 1.38% for the ratio over seeds 1 to 10.

With a tail fed from a resistor into a stack diode, an input pair of 512 fins at 80n and load stacks of 16 devices of 24 fins, the reference sigma came down to 0.53% and Ipd to 1.47% at tt and 1.06% at ss, with the ratio the larger part (1.23% and 0.91%). The bias's sink stack has one eighth of the detector's fins, so it gives about 90% of the ratio's variance.

That cell could not be kept. A resistor-fed tail follows vdd/R, not Csc·fref·vdd, so the balance point of the amplifier moves by about 17 mV in vg between tt and ss. With the gain of about 5 that the loop allows (3 at ss), x lands 2 to 3 mV off vdd/2 at ss and ff, and the reference misses its 1% at ff. A lag capacitor in series with Rgain removes that offset, but its slow mode keeps vgate moving after the filter bypass opens, and Ipd settles in 860 to 950 ns at tt.

## Present cell

The cell keeps the original amplifier with its beta-multiplier tail, because none of the three attempts passed the bias deck. Its changes for ss (see the note on the reference and drift at ss) leave the amplifier and its tail as they were, so its spread is that of the original cell. In side runs over seeds 1 to 20, made while Nsource was still 50 fins and Rfilter 100 k, it is:

| Corner | sigma(Ipd)/Ipd | Ratio sigma | Reference sigma | Worst seed | Run folder |
|---|---|---|---|---|---|
| tt | 20.55% | 1.32% | 20.43% | seed 19, 0.1423 of the mean | `build/bias-match/q-h4-tt` |
| ss | 9.63% | 0.99% | 9.49% | seed 19, 0.6128 of the mean | `build/bias-match/q-h4-ss` |

In seed 19 the whole bias draws only 13.8 uA at tt against 77.4 uA nominal, the amplifier's tail is starved and x sits 302 mV above vdd/2 (130 mV at ss). This method has no start-up transient, so that seed may show the beta multiplier's low-current state rather than a state the cell reaches from enable. The transient run of the original cell showed the same kind of seed (seed 1, 37% low, x 35.8 mV high at 0.5 to 0.6 us).

`benches/ipd_mismatch.py` at tt with that version (`build/bias-match/ipd-mismatch-tt`) gave 34.8254 uA nominal with x 1.234 mV above vmid, and 34.2959 uA for seed 1 (x 4.433 mV above vmid). Seed 2 stopped at 0.22 ns with "timestep too small" at xpd.refb, in the detector before en rises, as seed 8 did with the earlier cell, so the bench still ends at the first such seed.

## What is left to try

- A tail that follows the reference over the corners, for instance a second small switched capacitor into the tail diode. The model bench's mismatch step holds ref low and would then need the same mean-resistor swap for that capacitor.
- More DC gain with a loop that still settles within the fast start, for instance a lag capacitor that is held discharged while fast is high and whose slow mode is faster than the filter's 0.3 to 0.5 us.
- A sink stack of 32 devices of 256 fins at 160n, which has the same W/L as the present one and half its sigma. Its systematic ratio against the detector's 16-device stack must be checked at every corner first.
