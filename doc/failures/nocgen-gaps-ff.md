# Gaps under 30 ps at ff

An intermediate phase generator gave 24 ps from phe to pht and 28 ps from pht to php at ff, because phe cleared slowly and pht fell slowly.

Fix: a stronger phe clear path and pull-down, a faster pht fall, and 14-fin delay capacitors.
