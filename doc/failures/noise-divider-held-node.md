# Divider noise deck held a node that does not exist

The noise measurement's divider deck senses the drive of the three stages on the path to div's
rising edge, each with its input held where the edge leaves it and its output held at vdd/2. For
the output flop it held `xdivider.xc.qb`. That is a port of the flop, joined to the divider's own
net st2, so ngspice made a new node of that name, and the flop's storage node was left to the
counter. Its counter flops are clocked by st1, which the deck holds at vdd/2, so they have no unique
state.

At ss_cold the deck's operating point failed at N = 20 (gmin stepping, source stepping and the
transient operating point), in a hand run of the noise decks on commit 6964d67
(`build/exp/ss_cold-div20`). At ff it converged, with st2 at 14.5 mV and an output-flop drive of
91.06 uA, where st2 held at 0 gives 93.49 uA (`build/exp/ff-div20`). The divider's share of the
jitter at ss was 0.160 ps of 3.892 ps in the CI run of commit 8e24cb3, so the error did not show in
the total.

Fix: the deck holds st2 at 0, and the operating point converges at ss_cold with a drive of 47.68 uA.
A test checks that every node the deck holds exists in the divider. In the `signoff sim` of the model
bench at ss on commit 50f5309 the divider's share at N = 16 is 0.069 ps (model), and the total
3.921 ps.
