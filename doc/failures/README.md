# Design failures

Each note gives a failure met while a block or bench was designed, its cause and its fix. The
figures in the notes are schematic figures. Those of a block come from its deck in `benches/blocks/`
or from side runs made while sizing it, at the corner the note names (tt where it names none). Those
of the loop come from `benches/loop.py` and those of the sign-off benches from their own scripts, in
the runs that each note names. Notes whose names start with `model-`, `noise-` or `logic-` also give
model or RTL figures, and say so. None comes from an extracted layout.
