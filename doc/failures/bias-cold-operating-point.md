# No operating point at -40 C

The bias deck stopped at ff in its operating point: gmin stepping, source stepping and the transient operating point all failed, and every node ended as nan ("timestep too small; trouble with node ref"). The same deck found its operating point at ff with the temperature set to 25 C, failed at tt with -40 C, and converged only with `.options rshunt=1e10`. A deck holding only the bias, vdd, en low and an ideal ref failed the same way (at node enb).

The cause was the off state of the PMOS stacks (Nampd, Nampl and Nsource, 8 devices of 80n each). Noffvg held vg at vdd, and Rgain took ampa with it, so each stack had vdd on its gates and on both ends. Their inner nodes were then tied to anything only by the leakage of 80n PMOS devices with a positive gate-source voltage, which at -40 C lies far below gmin. Shunts of 10 G from those 21 nodes to vdd were enough for the operating point, and shunts to vss on every bias node were not, because they pull the nodes away from vdd where the leakage collapses.

Fix: the three stacks hang from a shared 32-fin header (Nheader, on while en is high) instead of vdd, and Noffvg is now an NMOS that pulls vg, and through Rgain ampa, to vss while en is low. Every PMOS stack then conducts in the off state and its inner nodes follow vss. The bias deck finds its operating point at ff (-40 C) without rshunt, in its own bench and in the bias-only deck. At ff the deck now meets all seven of its checks. At tt the figures are unchanged within the deck's resolution (settling 444.96 against 445.16 ns, off supply 28.80 against 28.43 nA). Two costs show at ss, because vg now starts from vss. Settling grew from 698.7 to 709.4 ns against the 750 ns limit, and the header's leakage at 125 C raised the off supply from 847 to 1015 nA.

The ring deck, which holds the bias enabled (en tied to vdd), still fails its operating point at ff ("trouble with node ref"), with this change and with the bias before it, in an operating-point-only side run. This part stays open, and its cause (the enabled bias or the ring) is not isolated.
