# Divider counter never toggled

Each output latch of the divide-by-3/4/5 stage had a 1-fin 40 nm keeper that out-drove its write path, a 1-fin inverter in series with a 1-fin transmission gate. In this PDK doubling L only cuts the current from 43 to 35 uA a fin, so a long keeper is not a weak one.

Fix: the input-latch inverter is 2/3 fins and the transmission gate 2 + 2 fins, so the write path is about three times the keeper.
