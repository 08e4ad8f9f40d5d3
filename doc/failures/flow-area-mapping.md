# Area mapping broke the div4 half-cycle path

A side run of `flow/run.sh` with ABC's area script (`ABC_AREA = 1`) saved 65 cells in synthesis (3285 against 3350), and after global routing the flow's own report gave a worst setup slack of -113.33 ps over its slow and fast corners. The run was stopped there.

The worst paths of the div4 domain run for half a period, from `request_sync` on the rising edge of div4 to the enables of the falling-edge counter (325 ps at the 650 ps constraint). Area mapping made that logic deeper than repair could recover.

Fix: synthesis keeps the flow's default speed script. In the hand run of `bash flow/run.sh` with this version's settings, the routed design meets setup at both corners, and its worst setup slack is 49.2 ps, on the same path at the slow corner.
