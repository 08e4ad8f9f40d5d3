# The nominal model run outgrew its time budget

The clean-clone CI run of commit d923c51 stopped the `model_nominal` command at tt after its
30-minute budget, while it was still measuring the blocks (the ring's bands alone took 1085.5 s),
so `bandwidth_nominal` had no figure. The run of commit 96d5ad5 had finished the same command in
1688 s, 94 % of the budget, so the budget left no room for the machine's load.

Cause: the command repeats the model bench's block measurements, whose wall time follows the
load that the other benches put on the cores. The model bench has 100 minutes for the same steps.

Fix: `model_nominal` has 60 minutes in the sign-off configuration, about twice its longest
finished run. No figure, limit or count of the bench changes.
