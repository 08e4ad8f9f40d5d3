# Model bench runs stopped on a time step too small

Two runs of the model bench stopped with "Timestep too small". At ff the timing run (detector, filter, phase generator and divider on the clean ring clock, N = 16) stopped at 0.4995 ns with steps of at most 3 ps, naming the reference buffer's node `ref_mid`, while limits of 2 ps and 5 ps ran through. At tt the bias run with the reworked detector stopped at 2.04 ns, on the falling edge of the precharge pulse, which an ideal source drove straight onto the detector's php input.

Cause: the step control of these decks is sensitive to where a step lands on a fast edge, and an ideal source on a gate input gives the sharpest edge in the deck.

Fix: php reaches the detector through the same inverter pair as every other bench clock, and each run whose log shows a time step too small is run again with the next step limit of a short list (2, 1.5 and 2.5 ps for the timing runs, 80, 40 and 10 ps for the bias run). The bench says so in its output when it does.
