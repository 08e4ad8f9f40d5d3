# CI ran past its time limit

The CI run of commit 3a39535 did not finish within the 7200 s that CI allows. Its spec stage took
6610 s, and the faults run after it. In the clean-clone CI run of commit 96d5ad5, the spec stage
took 6525 s and the faults 1321 s, 7846 s in all.

Cause: the bench folders' file times in the run of 96d5ad5 show three things.

- The same ngspice runs ran many times over. At each corner, the loop bench repeated the model
  bench's block measurements (1452 s at ff). `model_nominal` repeated them at tt (1688 s), and so
  did the planted detector fault (1320 s, all but its detector runs the same). The ring's reference
  settling run, about 400 s a corner, ran in the ring, model, loop and phase8 benches alike.
- The phase8 bench at tt ran its 8 mismatch seeds at 3 and 5 GHz one after another, 4070 s in all.
  Sign-off starts the benches in the order of the rows that use them, and the phase8 rows come after
  the specification's rows. So that bench started at 2454 s and ended the spec stage at 6524 s,
  while the other cores sat idle.
- The loop bench ran the model bench's steps first, and so started them while the model bench at
  the same corner was still partway through them.

Fix:

- The benches of one sign-off run share their ngspice runs through a cache. It is keyed by all that
  a run reads: the deck's text, the included files' lines outside subcircuits, the subcircuits that
  the deck places, and ngspice's start-up file and binary. A run with a known key takes the earlier
  run's log and outputs, which ngspice, with one thread and fixed seeds, would have made again bit
  for bit. No deck, step, count or limit changes.
- The loop bench settles its bias before it asks the model bench's steps for the codes, so that by
  then the model bench at that corner has made its runs.
- The mismatch seeds at 3 and 5 GHz are two benches of their own, which run side by side. Each
  seed's search starts from the lock codes, as the nominal search does.

Result: in the clean-clone CI run of commit ae7b4b9, sign-off took 4360 s on 8 cores (spec stage
3850 s, faults 510 s), with the same verdict (OPEN) and the same figures as the run of 96d5ad5.
The loop benches at tt, ss, ff and ff_hot took 26 to 32 of their runs from the cache, `model_nominal` all 29 (5.5 s), and the
planted detector fault 21 (508 s).
