# Ring table window too short for a point below its guess

The model bench stopped in its ring table at tt with every wire load doubled: "fewer than two cycles between 43.023 and 43.691 ns" on band 12 (`make wires`, run `model-tt-doubled` on commit 2b69cd0). The ring ran the whole time (18 to 21 rising edges every 4 ns from its own waveform); the window was short.

Cause: each point's window was 2.5 cycles at 0.75 of the band's guessed frequency, 3.3 cycles at the guess. A point 12 % below the guess then sees 2.9 cycles, which hold only two rising edges in some phases, one cycle, and the measure drops odd counts. With the stated loads the same band's points happened to fall in phases with three edges.

Fix: 3.5 cycles at 0.75 of the guess, so three rising edges fall inside in any phase down to 0.75 of the guess. Each point takes about 12 % longer (2 ns of settling and a 1.2 ns window at 4 GHz). A unit test steps the edge phase across a period at 0.75, 0.88 and 1.0 of the guess and fails with the old window.
