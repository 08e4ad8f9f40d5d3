# Supply current with the bias off

With en low, the bias drew 5.07 uA at tt in the bias deck, against 8 nA for the first cut. The reference clock keeps running while the block is off, so Csc was still charged to vdd and emptied into x, where Noffx sinks it.

Fix: a series switch (Ncharge_en) opens the charge path while en is low. The off current is 28 nA at tt.
