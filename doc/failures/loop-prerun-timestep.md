# Bias pre-run stopped at ss and ff

The first CI run stopped the loop bench at ss and ff in its switching bias pre-run, with a time step too small at refm, the node between the two bench inverters that buffer the reference. The pre-run uses a 20 ps time step, as coarse as the reference edges, and trap integration rang there.

Fix: a pre-run that stops this way runs again with gear integration. Only the settled bias voltages are taken from it, so the integration method does not touch any figure. The loop then locks at ss. At ff the gear run stops at the same node, which is still open.
