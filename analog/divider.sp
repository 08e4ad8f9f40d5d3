* TSPC-first divider by 12, 16 or 20
.subckt divider vdd vss ckp ckn nsel1 nsel0 div div4 st0 st1 st2

* Divide by 4
xfirst vdd vss ckp st0 divider_tspc
Cbal_ckn ckn vss {0.37f*cscale} $ matches the TSPC clock gates on ckp, so the ring sees equal loads
xsecond vdd vss st0 st1 divider_tspc

* Invert st1 for the counter and buffer div4
Nckn st1b st1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: keeps st1b within a gate delay of st1
Nckp st1b st1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: balanced edges
Nd4n div4 st1b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the 2 fF div4 wire
Nd4p div4 st1b vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: balanced edges on the wire

* Count by 3, 4 or 5 on st1
* Every start state joins the count within three st1 periods, and st2 is the c flop's storage node.
xa vdd vss na st1 st1b a ab divider_flop
xb vdd vss a st1 st1b b bb divider_flop
xc vdd vss nc st1 st1b div st2 divider_flop

* Compute next a, low for ab.st2 + b.(a + nsel1)
Nfn1 na ab xf1 vss nmos_lvt l=20n nfin=1 $ minimum: counter runs at ring/4
Nfn2 xf1 st2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfn3 na b xf2 vss nmos_lvt l=20n nfin=1 $ minimum
Nfn4 xf2 a vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfn5 xf2 nsel1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfp1 xf3 ab vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nfp2 xf3 st2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nfp3 na b xf3 vdd pmos_lvt l=20n nfin=1 $ minimum
Nfp4 na a xf4 vdd pmos_lvt l=20n nfin=1 $ minimum
Nfp5 xf4 nsel1 xf3 vdd pmos_lvt l=20n nfin=1 $ minimum

* Compute next c, low for b.div.(ab + nsel0)
Ngn1 nc b xg1 vss nmos_lvt l=20n nfin=1 $ minimum
Ngn2 xg1 div xg2 vss nmos_lvt l=20n nfin=1 $ minimum
Ngn3 xg2 ab vss vss nmos_lvt l=20n nfin=1 $ minimum
Ngn4 xg2 nsel0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ngp1 nc b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ngp2 nc div vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ngp3 nc ab xg3 vdd pmos_lvt l=20n nfin=1 $ minimum
Ngp4 xg3 nsel0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum

* Load local wires
Cw_st1b st1b vss {0.15f*cscale*wscale}
Cw_a a vss {0.15f*cscale*wscale}
Cw_ab ab vss {0.15f*cscale*wscale}
Cw_b b vss {0.15f*cscale*wscale}
Cw_bb bb vss {0.15f*cscale*wscale}
Cw_na na vss {0.15f*cscale*wscale}
Cw_nc nc vss {0.15f*cscale*wscale}
Cw_xf1 xf1 vss {0.15f*cscale*wscale}
Cw_xf2 xf2 vss {0.15f*cscale*wscale}
Cw_xf3 xf3 vss {0.15f*cscale*wscale}
Cw_xf4 xf4 vss {0.15f*cscale*wscale}
Cw_xg1 xg1 vss {0.15f*cscale*wscale}
Cw_xg2 xg2 vss {0.15f*cscale*wscale}
Cw_xg3 xg3 vss {0.15f*cscale*wscale}
.ends divider

* Toggle out on each rising clk
.subckt divider_tspc vdd vss clk out
* Follow the inverse of out while clk is low
Nlp1 x1 out vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: recharges the latch node within half a cycle at 8 GHz
Nlp2 lat clk x1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: in series with Nlp1
Nln1 lat out vss vss nmos_lvt l=20n nfin=1 $ 1 fin: NMOS is stronger than PMOS
* Evaluate on the rising clk
Npre pre clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharges in half a cycle
Nev1 pre lat x2 vss nmos_lvt l=20n nfin=2 $ 2 fins: two-stack discharge at 8 GHz
Nev2 x2 clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: in series with Nev1
* Drive out, hold it while clk is low
Nop out pre vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives the next stage clock and the decoder
Non1 out clk x3 vss nmos_lvt l=20n nfin=3 $ 3 fins: two-stack pull-down matches Nop
Non2 x3 pre vss vss nmos_lvt l=20n nfin=3 $ 3 fins: in series with Non1
Cw_x1 x1 vss {0.15f*cscale*wscale}
Cw_lat lat vss {0.15f*cscale*wscale}
Cw_pre pre vss {0.15f*cscale*wscale}
Cw_x2 x2 vss {0.15f*cscale*wscale}
Cw_x3 x3 vss {0.15f*cscale*wscale}
.ends divider_tspc

* Register d on the rising ck
* The master holds by charge while ck is high, at most 1 ns here, and the slave is static.
.subckt divider_flop vdd vss d ck ckb q qb
* Sample while ck is low
Nmn d ckb m vss nmos_lvt l=20n nfin=1 $ minimum: light load on the next-state gates
Nmp d ck m vdd pmos_lvt l=20n nfin=1 $ minimum
Nmin mb m vss vss nmos_lvt l=20n nfin=2 $ 2 fins: overrides the slave keeper through Nsn
Nmip mb m vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: overrides the slave keeper through Nsp
* Pass while ck is high, keep while low
Nsn mb ck qb vss nmos_lvt l=20n nfin=2 $ 2 fins: write path three times the keeper
Nsp mb ckb qb vdd pmos_lvt l=20n nfin=2 $ 2 fins, as Nsn
Nqn q qb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: q drives two gates and the div wire
Nqp q qb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: rise as fast as the fall
Nkn qb q vss vss nmos_lvt l=40n nfin=1 $ keeper: 40 nm, a third of the write path
Nkp qb q vdd vdd pmos_lvt l=40n nfin=1 $ keeper, as Nkn
Cw_m m vss {0.15f*cscale*wscale}
Cw_mb mb vss {0.15f*cscale*wscale}
.ends divider_flop
