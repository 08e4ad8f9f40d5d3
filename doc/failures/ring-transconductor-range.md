# Transconductor lost gain at vlo

An NMOS differential pair (and a resistor-degenerated variant) lost gain near vlo, because 0.21 V is below the NMOS threshold. The slope at vlo fell to 0.64 of mid-range.

Fix: each gain unit is a weak-inversion NMOS source follower with a current-source tail, summed through a resistor into the sink's reference diode. The slopes over the vc span are within 3 % of their mean.
