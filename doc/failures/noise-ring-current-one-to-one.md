# Ring current taken to set the frequency one to one

The ring's stage sink (`Nsink`, gate net dn) hands the relative noise of its reference branch to
every stage at once. Its drain is held at vbot's level in the ring noise deck, so its noise leaves
the ring's node currents and is taken once, as the ring current's own source. A slow relative change
d in the sink's current changes the ring's frequency by s d, and inside the loop moves the output
edge by s d/(2 pi fu).

The first estimate took s = 1. In a run of `python3 -m wenmere.noise` at ss on the parameter file of
the model bench's run `build/base-ss` (band 12, gain 8, vc 0.3854 V, run folder `build/noise-ss`),
the sink carried 1.7693 mA with a relative noise of 174.45 ppb/rtHz at 10 kHz, the ring current's
share came to 4.655 ps at the nominal loop gain, and the total to 5.261 ps with the ring's nodes
correlated.

Cause: the ring's frequency does not follow its current one to one, because a larger current also
pulls vbot down and widens the swing. vc tunes the ring only through the sink's gate net, so the
ratio of the ring's relative tuning slope to the sink's relative slope over vc is the ring's own
dln f/dln I. In that run Kvco/f was 0.241 /V at the lock point and the sink's current rose
37.53 % a volt, which gives s = 0.64.

Fix: the share is scaled by s squared in power, with s measured at each lock point (0.64 at ss), and
the bench prints s (`ring_current_sensitivity`) and the total at s = 1 (`jitter_unity_sensitivity_ps`)
as a bound. A rerun in the same folder gave 2.999 ps for the ring current and 3.873 ps in total.
