* Three-stage current-starved ring with band and gain banks
.subckt ring vdd vss vc vpivot ivco band3 band2 band1 band0 gain3 gain2 gain1 gain0 p1 p2 p3 n1 n2 n3 en ref

* Bias mirrors
* The reference branch takes its current from a switched capacitor of the ring's own, so it follows
* cscale and vdd as the ring's load and swing do, and neither temperature nor rscale.
Nivco ivco ivco vdd vdd pmos_lvt l=40n nfin=14 $ 14 fins: 3.6 uA a fin keeps ivco near 0.32 V for the bias sink
xreference vdd vss en ref dn bn ring_reference
Ndn dn dn vss vss nmos_lvt l=40n nfin=192 $ 192 fins for 190 uA, the sink's density: the sink copies this branch's relative noise to every stage
Nsink vbot dn vss vss nmos_lvt l=40n nfin=2280 $ 11.9 x Ndn, about 2.2 mA: weak inversion keeps it a current source down to vbot = 0.25 V at ss
Nbnf bn ivco vdd vdd pmos_lvt l=40n nfin=2 $ 2/14 of Ivco, about 7 uA for the tail bias
Nbn bn bn vss vss nmos_lvt l=40n nfin=28 $ 28 fins: 0.25 uA a tail fin
Cdn dn vss {600f*cscale} $ 600 fF: holds the dn pole near 0.6 GHz, so the branch's noise stays off the carrier
Cdec vbot vss {1p*cscale} $ about 60 mV of vbot ripple an edge, pole with the ring above 2 GHz
Cw_dn dn vss {0.15f*cscale*wscale}
Cw_bn bn vss {0.15f*cscale*wscale}
Cw_vbot vbot vss {0.15f*cscale*wscale}

* Gain bank, fixed half of the range
Nfixvc vdd vc fixsrc vss nmos_lvt l=20n nfin=512 $ 64 fins a weight, weight 8: weak inversion so the source tracks vc down to vlo
Nfixtail fixsrc bn vss vss nmos_lvt l=40n nfin=64 $ 8 fins a weight, weight 8
Rfix fixsrc dn {190k*rscale/8} $ sets the gain: 190k a weight gives Kvco/f = 0.27 /V at code 8
Cw_fixsrc fixsrc vss {0.15f*cscale*wscale}

* Gain bank, binary units
xgain3 vdd vss vc vpivot dn bn gain3 ring_gain weight=8
xgain2 vdd vss vc vpivot dn bn gain2 ring_gain weight=4
xgain1 vdd vss vc vpivot dn bn gain1 ring_gain weight=2
xgain0 vdd vss vc vpivot dn bn gain0 ring_gain weight=1

* Ring core, nodes swing from vbot to vdd
Nnp1 rp2 rp1 vbot vss nmos_lvt l=20n nfin=192 $ 192 fins: strong enough that vbot sits near 0.28 V, headroom for Nsink
Npp1 rp2 rp1 vdd vdd pmos_lvt l=20n nfin=192 $ 192 fins, as the NMOS
Nnp2 rp3 rp2 vbot vss nmos_lvt l=20n nfin=192 $ 192 fins: strong enough that vbot sits near 0.28 V, headroom for Nsink
Npp2 rp3 rp2 vdd vdd pmos_lvt l=20n nfin=192 $ 192 fins, as the NMOS
Nnp3 rp1 rp3 vbot vss nmos_lvt l=20n nfin=192 $ 192 fins: strong enough that vbot sits near 0.28 V, headroom for Nsink
Npp3 rp1 rp3 vdd vdd pmos_lvt l=20n nfin=192 $ 192 fins, as the NMOS
Nnn1 rn2 rn1 vbot vss nmos_lvt l=20n nfin=192 $ 192 fins: strong enough that vbot sits near 0.28 V, headroom for Nsink
Npn1 rn2 rn1 vdd vdd pmos_lvt l=20n nfin=192 $ 192 fins, as the NMOS
Nnn2 rn3 rn2 vbot vss nmos_lvt l=20n nfin=192 $ 192 fins: strong enough that vbot sits near 0.28 V, headroom for Nsink
Npn2 rn3 rn2 vdd vdd pmos_lvt l=20n nfin=192 $ 192 fins, as the NMOS
Nnn3 rn1 rn3 vbot vss nmos_lvt l=20n nfin=192 $ 192 fins: strong enough that vbot sits near 0.28 V, headroom for Nsink
Npn3 rn1 rn3 vdd vdd pmos_lvt l=20n nfin=192 $ 192 fins, as the NMOS

* Cross-coupled keepers
Nknrn1 rn1 rp1 vbot vss nmos_lvt l=20n nfin=64 $ 64 fins, a third of the stage: keeps p and n apart without stalling the ring
Nkprn1 rn1 rp1 vdd vdd pmos_lvt l=20n nfin=64 $ 64 fins, as the NMOS
Nknrp1 rp1 rn1 vbot vss nmos_lvt l=20n nfin=64 $ 64 fins, a third of the stage: keeps p and n apart without stalling the ring
Nkprp1 rp1 rn1 vdd vdd pmos_lvt l=20n nfin=64 $ 64 fins, as the NMOS
Nknrn2 rn2 rp2 vbot vss nmos_lvt l=20n nfin=64 $ 64 fins, a third of the stage: keeps p and n apart without stalling the ring
Nkprn2 rn2 rp2 vdd vdd pmos_lvt l=20n nfin=64 $ 64 fins, as the NMOS
Nknrp2 rp2 rn2 vbot vss nmos_lvt l=20n nfin=64 $ 64 fins, a third of the stage: keeps p and n apart without stalling the ring
Nkprp2 rp2 rn2 vdd vdd pmos_lvt l=20n nfin=64 $ 64 fins, as the NMOS
Nknrn3 rn3 rp3 vbot vss nmos_lvt l=20n nfin=64 $ 64 fins, a third of the stage: keeps p and n apart without stalling the ring
Nkprn3 rn3 rp3 vdd vdd pmos_lvt l=20n nfin=64 $ 64 fins, as the NMOS
Nknrp3 rp3 rn3 vbot vss nmos_lvt l=20n nfin=64 $ 64 fins, a third of the stage: keeps p and n apart without stalling the ring
Nkprp3 rp3 rn3 vdd vdd pmos_lvt l=20n nfin=64 $ 64 fins, as the NMOS

* Fixed load, sets the top band
Cfixp1 rp1 vss {87.7f*cscale} $ 87.7 fF: 4 fF added, 3.1 % of the node's load at band 15 with its devices, so the bands run 3 % slower at the same current
Cfixn1 rn1 vss {87.7f*cscale} $ 87.7 fF: 4 fF added, 3.1 % of the node's load at band 15 with its devices, so the bands run 3 % slower at the same current
Cfixp2 rp2 vss {87.7f*cscale} $ 87.7 fF: 4 fF added, 3.1 % of the node's load at band 15 with its devices, so the bands run 3 % slower at the same current
Cfixn2 rn2 vss {87.7f*cscale} $ 87.7 fF: 4 fF added, 3.1 % of the node's load at band 15 with its devices, so the bands run 3 % slower at the same current
Cfixp3 rp3 vss {87.7f*cscale} $ 87.7 fF: 4 fF added, 3.1 % of the node's load at band 15 with its devices, so the bands run 3 % slower at the same current
Cfixn3 rn3 vss {87.7f*cscale} $ 87.7 fF: 4 fF added, 3.1 % of the node's load at band 15 with its devices, so the bands run 3 % slower at the same current
Cw_rp1 rp1 vss {0.15f*cscale*wscale}
Cw_rp2 rp2 vss {0.15f*cscale*wscale}
Cw_rp3 rp3 vss {0.15f*cscale*wscale}
Cw_rn1 rn1 vss {0.15f*cscale*wscale}
Cw_rn2 rn2 vss {0.15f*cscale*wscale}
Cw_rn3 rn3 vss {0.15f*cscale*wscale}

* Output buffers, restore full swing from the vbot-to-vdd ring nodes
Nbufnp1 p1 rn1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edges into a TSPC clock and 1 fF of wire
Nbufpp1 p1 rn1 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins, 4 x the NMOS: puts the threshold near the middle of the vbot-to-vdd swing
Nbufnn1 n1 rp1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edges into a TSPC clock and 1 fF of wire
Nbufpn1 n1 rp1 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins, 4 x the NMOS: puts the threshold near the middle of the vbot-to-vdd swing
Nbufnp2 p2 rn2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edges into a TSPC clock and 1 fF of wire
Nbufpp2 p2 rn2 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins, 4 x the NMOS: puts the threshold near the middle of the vbot-to-vdd swing
Nbufnn2 n2 rp2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edges into a TSPC clock and 1 fF of wire
Nbufpn2 n2 rp2 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins, 4 x the NMOS: puts the threshold near the middle of the vbot-to-vdd swing
Nbufnp3 p3 rn3 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edges into a TSPC clock and 1 fF of wire
Nbufpp3 p3 rn3 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins, 4 x the NMOS: puts the threshold near the middle of the vbot-to-vdd swing
Nbufnn3 n3 rp3 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edges into a TSPC clock and 1 fF of wire
Nbufpn3 n3 rp3 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins, 4 x the NMOS: puts the threshold near the middle of the vbot-to-vdd swing

* Output keepers
* The buffers trip below the middle of the ring swing, so p alone would fall early and rise late.
* Tying p to n splits the difference and brings the duty cycle back near 50%.
Noknn1 n1 p1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a quarter of the buffer, pulls the pair to the crossing
Nokpn1 n1 p1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, as the NMOS
Noknp1 p1 n1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a quarter of the buffer, pulls the pair to the crossing
Nokpp1 p1 n1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, as the NMOS
Noknn2 n2 p2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a quarter of the buffer, pulls the pair to the crossing
Nokpn2 n2 p2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, as the NMOS
Noknp2 p2 n2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a quarter of the buffer, pulls the pair to the crossing
Nokpp2 p2 n2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, as the NMOS
Noknn3 n3 p3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a quarter of the buffer, pulls the pair to the crossing
Nokpn3 n3 p3 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, as the NMOS
Noknp3 p3 n3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a quarter of the buffer, pulls the pair to the crossing
Nokpp3 p3 n3 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, as the NMOS

* Band decoder
* row m is high while the band code is below 4m, col k while its two LSBs are below k
Ndrow1a row1 band3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndrow1b row1 band2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndrow1c row1x band3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Ndrow1d row1 band2 row1x vdd pmos_lvt l=20n nfin=1 $ minimum, static
Ndrow3a row3 band3 row3x vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndrow3b row3x band2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndrow3c row3 band3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Ndrow3d row3 band2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Ndcol1a col1 band1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndcol1b col1 band0 vss vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndcol1c col1x band1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Ndcol1d col1 band0 col1x vdd pmos_lvt l=20n nfin=1 $ minimum, static
Ndcol3a col3 band1 col3x vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndcol3b col3x band0 vss vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndcol3c col3 band1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Ndcol3d col3 band0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Ndrow2a row2 band3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndrow2b row2 band3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Ndcol2a col2 band1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static
Ndcol2b col2 band1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Cw_row1 row1 vss {0.15f*cscale*wscale}
Cw_row2 row2 vss {0.15f*cscale*wscale}
Cw_row3 row3 vss {0.15f*cscale*wscale}
Cw_col1 col1 vss {0.15f*cscale*wscale}
Cw_col2 col2 vss {0.15f*cscale*wscale}
Cw_col3 col3 vss {0.15f*cscale*wscale}
Cw_row1x row1x vss {0.15f*cscale*wscale}
Cw_row3x row3x vss {0.15f*cscale*wscale}
Cw_col1x col1x vss {0.15f*cscale*wscale}
Cw_col3x col3x vss {0.15f*cscale*wscale}

* Band segments
* Segment j = 4m + k is on while the band code is below j, through row(m+1) and either row m or col k,
* so the row and column lines replace a full thermometer decoder. Each segment is a pair of capacitors
* in series between the p and n nodes of one stage (stages taken in turn), with the switch at the virtual
* ground between them, so one switch serves both nodes. It is biased at vbot to keep the off switch off
* while both plates swing. Each value was scaled from its measured frequency step, for steps of 6.7% at ss
* (about 6.4% at tt), so that adjacent bands overlap by more than 15% at the lowest gain code the trim uses.
* Segments 12, 14 and 15 were made smaller again on the switched reference, from the steps at ss_cold.
* Every segment was then raised by 3.1 %, with the fixed load by the same share of the whole node,
* so band 0 runs under 3 GHz at vlo at ff_hot while the ring keeps its current, and so its noise.
Cseg1p rp1 sx1 {60.95f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg1n rn1 sy1 {60.95f*cscale} $ as Cseg1p
Rseg1x sx1 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg1y sy1 vbot {10k*rscale} $ bias only
Nseg1a sx1 row1 sm1 vss nmos_lvt l=20n nfin=32 $ 32 fins: two in series, about 550 ohm at 0.42 V of gate drive
Nseg1b sm1 col1 sy1 vss nmos_lvt l=20n nfin=32 $ as the other
Rseg1m sm1 vbot {10k*rscale} $ keeps the stack node defined while both ends are off
Cw_sx1 sx1 vss {0.15f*cscale*wscale}
Cw_sy1 sy1 vss {0.15f*cscale*wscale}
Cw_sm1 sm1 vss {0.15f*cscale*wscale}
Cseg2p rp2 sx2 {57.75f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg2n rn2 sy2 {57.75f*cscale} $ as Cseg2p
Rseg2x sx2 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg2y sy2 vbot {10k*rscale} $ bias only
Nseg2a sx2 row1 sm2 vss nmos_lvt l=20n nfin=32 $ 32 fins: two in series, about 550 ohm at 0.42 V of gate drive
Nseg2b sm2 col2 sy2 vss nmos_lvt l=20n nfin=32 $ as the other
Rseg2m sm2 vbot {10k*rscale} $ keeps the stack node defined while both ends are off
Cw_sx2 sx2 vss {0.15f*cscale*wscale}
Cw_sy2 sy2 vss {0.15f*cscale*wscale}
Cw_sm2 sm2 vss {0.15f*cscale*wscale}
Cseg3p rp3 sx3 {54.9f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg3n rn3 sy3 {54.9f*cscale} $ as Cseg3p
Rseg3x sx3 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg3y sy3 vbot {10k*rscale} $ bias only
Nseg3a sx3 row1 sm3 vss nmos_lvt l=20n nfin=32 $ 32 fins: two in series, about 550 ohm at 0.42 V of gate drive
Nseg3b sm3 col3 sy3 vss nmos_lvt l=20n nfin=32 $ as the other
Rseg3m sm3 vbot {10k*rscale} $ keeps the stack node defined while both ends are off
Cw_sx3 sx3 vss {0.15f*cscale*wscale}
Cw_sy3 sy3 vss {0.15f*cscale*wscale}
Cw_sm3 sm3 vss {0.15f*cscale*wscale}
Cseg4p rp1 sx4 {54.95f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg4n rn1 sy4 {54.95f*cscale} $ as Cseg4p
Rseg4x sx4 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg4y sy4 vbot {10k*rscale} $ bias only
Nseg4 sx4 row1 sy4 vss nmos_lvt l=20n nfin=16 $ 16 fins: about 550 ohm, under 3% of the period with the segment
Cw_sx4 sx4 vss {0.15f*cscale*wscale}
Cw_sy4 sy4 vss {0.15f*cscale*wscale}
Cseg5p rp2 sx5 {47.15f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg5n rn2 sy5 {47.15f*cscale} $ as Cseg5p
Rseg5x sx5 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg5y sy5 vbot {10k*rscale} $ bias only
Nseg5a sx5 row2 sm5 vss nmos_lvt l=20n nfin=32 $ 32 fins: two in series, about 550 ohm at 0.42 V of gate drive
Nseg5b sm5 row1 sy5 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Nseg5c sm5 col1 sy5 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Rseg5m sm5 vbot {10k*rscale} $ keeps the stack node defined while both ends are off
Cw_sx5 sx5 vss {0.15f*cscale*wscale}
Cw_sy5 sy5 vss {0.15f*cscale*wscale}
Cw_sm5 sm5 vss {0.15f*cscale*wscale}
Cseg6p rp3 sx6 {45.33f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg6n rn3 sy6 {45.33f*cscale} $ as Cseg6p
Rseg6x sx6 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg6y sy6 vbot {10k*rscale} $ bias only
Nseg6a sx6 row2 sm6 vss nmos_lvt l=20n nfin=32 $ 32 fins: two in series, about 550 ohm at 0.42 V of gate drive
Nseg6b sm6 row1 sy6 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Nseg6c sm6 col2 sy6 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Rseg6m sm6 vbot {10k*rscale} $ keeps the stack node defined while both ends are off
Cw_sx6 sx6 vss {0.15f*cscale*wscale}
Cw_sy6 sy6 vss {0.15f*cscale*wscale}
Cw_sm6 sm6 vss {0.15f*cscale*wscale}
Cseg7p rp1 sx7 {42.68f*cscale} $ 3.1 % up with the load, less 2 fF moved to segment 8: the step from band 6 to 7 set the least overlap at ss
Cseg7n rn1 sy7 {42.68f*cscale} $ as Cseg7p
Rseg7x sx7 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg7y sy7 vbot {10k*rscale} $ bias only
Nseg7a sx7 row2 sm7 vss nmos_lvt l=20n nfin=32 $ 32 fins: two in series, about 550 ohm at 0.42 V of gate drive
Nseg7b sm7 row1 sy7 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Nseg7c sm7 col3 sy7 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Rseg7m sm7 vbot {10k*rscale} $ keeps the stack node defined while both ends are off
Cw_sx7 sx7 vss {0.15f*cscale*wscale}
Cw_sy7 sy7 vss {0.15f*cscale*wscale}
Cw_sm7 sm7 vss {0.15f*cscale*wscale}
Cseg8p rp2 sx8 {45.99f*cscale} $ 3.1 % up with the load, and 2 fF back from segment 7 to even the steps either side of band 7
Cseg8n rn2 sy8 {45.99f*cscale} $ as Cseg8p
Rseg8x sx8 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg8y sy8 vbot {10k*rscale} $ bias only
Nseg8 sx8 row2 sy8 vss nmos_lvt l=20n nfin=16 $ 16 fins: about 550 ohm, under 3% of the period with the segment
Cw_sx8 sx8 vss {0.15f*cscale*wscale}
Cw_sy8 sy8 vss {0.15f*cscale*wscale}
Cseg9p rp3 sx9 {36.63f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg9n rn3 sy9 {36.63f*cscale} $ as Cseg9p
Rseg9x sx9 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg9y sy9 vbot {10k*rscale} $ bias only
Nseg9a sx9 row3 sm9 vss nmos_lvt l=20n nfin=32 $ 32 fins: two in series, about 550 ohm at 0.42 V of gate drive
Nseg9b sm9 row2 sy9 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Nseg9c sm9 col1 sy9 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Rseg9m sm9 vbot {10k*rscale} $ keeps the stack node defined while both ends are off
Cw_sx9 sx9 vss {0.15f*cscale*wscale}
Cw_sy9 sy9 vss {0.15f*cscale*wscale}
Cw_sm9 sm9 vss {0.15f*cscale*wscale}
Cseg10p rp1 sx10 {33.28f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg10n rn1 sy10 {33.28f*cscale} $ as Cseg10p
Rseg10x sx10 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg10y sy10 vbot {10k*rscale} $ bias only
Nseg10a sx10 row3 sm10 vss nmos_lvt l=20n nfin=32 $ 32 fins: two in series, about 550 ohm at 0.42 V of gate drive
Nseg10b sm10 row2 sy10 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Nseg10c sm10 col2 sy10 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Rseg10m sm10 vbot {10k*rscale} $ keeps the stack node defined while both ends are off
Cw_sx10 sx10 vss {0.15f*cscale*wscale}
Cw_sy10 sy10 vss {0.15f*cscale*wscale}
Cw_sm10 sm10 vss {0.15f*cscale*wscale}
Cseg11p rp2 sx11 {32.1f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg11n rn2 sy11 {32.1f*cscale} $ as Cseg11p
Rseg11x sx11 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg11y sy11 vbot {10k*rscale} $ bias only
Nseg11a sx11 row3 sm11 vss nmos_lvt l=20n nfin=32 $ 32 fins: two in series, about 550 ohm at 0.42 V of gate drive
Nseg11b sm11 row2 sy11 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Nseg11c sm11 col3 sy11 vss nmos_lvt l=20n nfin=32 $ parallel branch, as the other
Rseg11m sm11 vbot {10k*rscale} $ keeps the stack node defined while both ends are off
Cw_sx11 sx11 vss {0.15f*cscale*wscale}
Cw_sy11 sy11 vss {0.15f*cscale*wscale}
Cw_sm11 sm11 vss {0.15f*cscale*wscale}
Cseg12p rp3 sx12 {39.59f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg12n rn3 sy12 {39.59f*cscale} $ as Cseg12p
Rseg12x sx12 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg12y sy12 vbot {10k*rscale} $ bias only
Nseg12 sx12 row3 sy12 vss nmos_lvt l=20n nfin=16 $ 16 fins: about 550 ohm, under 3% of the period with the segment
Cw_sx12 sx12 vss {0.15f*cscale*wscale}
Cw_sy12 sy12 vss {0.15f*cscale*wscale}
Cseg13p rp1 sx13 {26.62f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg13n rn1 sy13 {26.62f*cscale} $ as Cseg13p
Rseg13x sx13 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg13y sy13 vbot {10k*rscale} $ bias only
Nseg13a sx13 row3 sy13 vss nmos_lvt l=20n nfin=16 $ 16 fins: either branch alone gives 550 ohm
Nseg13b sx13 col1 sy13 vss nmos_lvt l=20n nfin=16 $ as the other
Cw_sx13 sx13 vss {0.15f*cscale*wscale}
Cw_sy13 sy13 vss {0.15f*cscale*wscale}
Cseg14p rp2 sx14 {24.02f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg14n rn2 sy14 {24.02f*cscale} $ as Cseg14p
Rseg14x sx14 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg14y sy14 vbot {10k*rscale} $ bias only
Nseg14a sx14 row3 sy14 vss nmos_lvt l=20n nfin=16 $ 16 fins: either branch alone gives 550 ohm
Nseg14b sx14 col2 sy14 vss nmos_lvt l=20n nfin=16 $ as the other
Cw_sx14 sx14 vss {0.15f*cscale*wscale}
Cw_sy14 sy14 vss {0.15f*cscale*wscale}
Cseg15p rp3 sx15 {23.3f*cscale} $ 3.1 % up with the whole load, so every band runs 3 % slower at the same current
Cseg15n rn3 sy15 {23.3f*cscale} $ as Cseg15p
Rseg15x sx15 vbot {10k*rscale} $ bias only: 7 x the reactance of the largest plate at 2 GHz, settles it in 0.7 ns
Rseg15y sy15 vbot {10k*rscale} $ bias only
Nseg15a sx15 row3 sy15 vss nmos_lvt l=20n nfin=16 $ 16 fins: either branch alone gives 550 ohm
Nseg15b sx15 col3 sy15 vss nmos_lvt l=20n nfin=16 $ as the other
Cw_sx15 sx15 vss {0.15f*cscale*wscale}
Cw_sy15 sy15 vss {0.15f*cscale*wscale}
.ends ring

* Gain unit, input muxed between vc and vpivot
.subckt ring_gain vdd vss vc vpivot dn bn bit weight=1
Nbitn bitb bit vss vss nmos_lvt l=20n nfin=1 $ minimum, static
Nbitp bitb bit vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Nmuxn vc bit gate vss nmos_lvt l=20n nfin=1 $ 1 fin: with the follower's gate, a pole near 2 GHz in the vc path
Nmuxp vc bitb gate vdd pmos_lvt l=20n nfin=1 $ 1 fin, passes the top of the vc range
Nmuxpivot vpivot bit gate vdd pmos_lvt l=20n nfin=1 $ 1 fin: vpivot sits 0.42 V above its gate
Nfollow vdd gate src vss nmos_lvt l=20n nfin={64*weight} $ 64 fins a weight: weak inversion so the source tracks vc down to vlo
Ntail src bn vss vss nmos_lvt l=40n nfin={8*weight} $ 8 fins a weight, 2 uA, scaled with the follower
Rgain src dn {190k*rscale/weight} $ as Rfix
Cw_bitb bitb vss {0.15f*cscale*wscale}
Cw_gate gate vss {0.15f*cscale*wscale}
Cw_src src vss {0.15f*cscale*wscale}
.ends ring_gain

* Switched-capacitor reference of the ring
.subckt ring_reference vdd vss en ref dn bn

* Enable and clock inverters
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 $ static logic
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static logic
Nrefbn refb ref vss vss nmos_lvt l=20n nfin=2 $ light load on ref
Nrefbp refb ref vdd vdd pmos_lvt l=20n nfin=2 $ light load on ref

* Non-overlapping phases
* empty discharges Csc while ref is low, fill joins it to x while ref is high. Each phase waits for
* the other's switch gate to fall, so x never sees a path to vss through both.
Nempty_na empty ref vss vss nmos_lvt l=20n nfin=1 $ static logic
Nempty_nb empty fill_drive vss vss nmos_lvt l=20n nfin=1 $ static logic
Nempty_pa empty_mid ref vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR
Nempty_pb empty fill_drive empty_mid vdd pmos_lvt l=20n nfin=2 $ as Nempty_pa
Nemptyb_n emptyb empty vss vss nmos_lvt l=20n nfin=2 $ drives the next inverter
Nemptyb_p emptyb empty vdd vdd pmos_lvt l=20n nfin=2 $ drives the next inverter
Nempty_drive_n empty_drive emptyb vss vss nmos_lvt l=20n nfin=8 $ drives the 64-fin switch in about 10 ps
Nempty_drive_p empty_drive emptyb vdd vdd pmos_lvt l=20n nfin=8 $ as the NMOS
Nfill_na fill refb vss vss nmos_lvt l=20n nfin=1 $ static logic
Nfill_nb fill empty_drive vss vss nmos_lvt l=20n nfin=1 $ static logic
Nfill_nc fill enb vss vss nmos_lvt l=20n nfin=1 $ no filling while en is low
Nfill_pa fill_mid1 refb vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up of the NOR
Nfill_pb fill_mid2 empty_drive fill_mid1 vdd pmos_lvt l=20n nfin=3 $ as Nfill_pa
Nfill_pc fill enb fill_mid2 vdd pmos_lvt l=20n nfin=3 $ as Nfill_pa
Nfill_driveb_n fill_driveb fill vss vss nmos_lvt l=20n nfin=4 $ drives the PMOS half of the fill switch
Nfill_driveb_p fill_driveb fill vdd vdd pmos_lvt l=20n nfin=4 $ as the NMOS
Nfill_drive_n fill_drive fill_driveb vss vss nmos_lvt l=20n nfin=8 $ drives the NMOS half of the fill switch
Nfill_drive_p fill_drive fill_driveb vdd vdd pmos_lvt l=20n nfin=8 $ as the NMOS

* Switched capacitor
* The charge Csc*x leaves x every reference cycle, so Pref carries Csc*fref*vdd/2 once x sits at mid.
Csc sc_top vss {2.0p*cscale} $ 2.0 pF: the branch runs near 250 uA times cscale times vdd in volts, as the range rows need
Nempty sc_top empty_drive vss vss nmos_lvt l=40n nfin=128 $ 128 fins: empties Csc to under 0.1 % in the low phase; 40n leaks less off
Nfill_n sc_top fill_drive x vss nmos_lvt l=40n nfin=192 $ with the PMOS, settles Csc to x in the high phase; 40n because at 20n its leakage added 4 % at ff_hot
Nfill_p sc_top fill_driveb x vdd pmos_lvt l=20n nfin=96 $ as the NMOS
Cres x vss {20p*cscale} $ 20 pF: about 30 mV of ripple a cycle, pole with the switched capacitor near 4 MHz
Noffx x enb vss vss nmos_lvt l=20n nfin=1 $ empties Cres when off

* Mid-supply reference
Nmid_top mid_top enb vdd vdd pmos_lvt l=20n nfin=384 $ 384 fins: about 20 ohm, as Nmid_bottom, so mid sits within 0.5 % of vdd/2
Rmid_top mid_top mid {1k*rscale}
Rmid_bottom mid mid_bottom {1k*rscale}
Nmid_bottom mid_bottom en vss vss nmos_lvt l=20n nfin=192 $ 192 fins: about 20 ohm against the 1k arms
Cmid mid vss {2p*cscale}

* Amplifier holding x at mid
Nampx ampa x tail vss nmos_lvt l=40n nfin=256 $ 256 fins: weak inversion, gm near 2 mS for low input noise
Nampm ampo mid tail vss nmos_lvt l=40n nfin=256 $ pair to Nampx
Namptail tail bn vss vss nmos_lvt l=40n nfin=800 $ 800 fins: about 200 uA from the tail bias
Nampd ampa ampa vdd vdd pmos_lvt l=160n nfin=50 $ near Pref's density, so ampo rests near the gate level Pref needs
Nampl ampo ampa vdd vdd pmos_lvt l=160n nfin=50 $ mirror to Nampd
Rgain ampo ampa {15k*rscale}
Campo ampo vdd {1p*cscale} $ 1 pF: filters x's sawtooth at ampo above 35 MHz, so the amplifier stays linear and its mean does not jump when the fast start ends; with the 1k bypass its pole stays 40 times above the filter's zero

* Fast start
* fast is high for about 0.55 us after en rises and shorts the gate filter, so the amplifier slews
* vgate from vdd to its level in about 0.2 us. settle then keeps the filter at 30 k until about 1 us
* after en, which settles vgate as the earlier 30 k filter did. The full filter alone would take tens
* of microseconds, and the reference current is within 0.1 % of its final value about 1 us after en.
Rtimer en timer {1meg*rscale}
Ctimer timer vss {800f*cscale}
Ntimerb_n timerb timer vss vss nmos_lvt l=20n nfin=1 $ 1 fin: small crowbar current on the slow ramp
Ntimerb_p timerb timer vdd vdd pmos_lvt l=20n nfin=1 $ as the NMOS
Ndone_n done timerb vss vss nmos_lvt l=20n nfin=1 $ static logic
Ndone_p done timerb vdd vdd pmos_lvt l=20n nfin=1 $ static logic
Nfast_pa fast_mid enb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up of the NOR
Nfast_pb fast done fast_mid vdd pmos_lvt l=20n nfin=2 $ as Nfast_pa
Nfast_na fast enb vss vss nmos_lvt l=20n nfin=1 $ static logic
Nfast_nb fast done vss vss nmos_lvt l=20n nfin=1 $ static logic
Rsettle_timer en settle_timer {1meg*rscale}
Csettle_timer settle_timer vss {1.45p*cscale} $ 1.45 pF: 1.0 us at tt, 1.3 us at ss, before the loop bench's 1.5 us pre-run ends
Nsettleb_n settleb settle_timer vss vss nmos_lvt l=20n nfin=1 $ 1 fin: small crowbar current on the slow ramp
Nsettleb_p settleb settle_timer vdd vdd pmos_lvt l=20n nfin=1 $ as the NMOS
Nsettled_n settled settleb vss vss nmos_lvt l=20n nfin=1 $ static logic
Nsettled_p settled settleb vdd vdd pmos_lvt l=20n nfin=1 $ static logic
Nsettle_pa settle_mid enb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up of the NOR
Nsettle_pb settle settled settle_mid vdd pmos_lvt l=20n nfin=2 $ as Nsettle_pa
Nsettle_na settle enb vss vss nmos_lvt l=20n nfin=1 $ static logic
Nsettle_nb settle settled vss vss nmos_lvt l=20n nfin=1 $ static logic

* Gate filter
* The loop's amplifier gain is 13 at tt and 5 at ss, so with 30 k alone the loop rang near 200 ns
* at tt and one long reference period moved the branch by 0.13 %. With Rslow the loop settles on
* one slow real pole (about 1 us at tt, 4 us at ss), and a long period moves the branch smoothly.
Rfilter ampo vfilter {30k*rscale}
Rslow vfilter vgate {1meg*rscale} $ 1 M: with Cfilter a 40 us pole, far below the loop's x pole, so the loop is overdamped at every corner
Nsettle vfilter settle vgate vss nmos_lvt l=20n nfin=2 $ about 5k: shorts Rslow while settle is high
Nbypass ampo fast vgate vss nmos_lvt l=20n nfin=8 $ about 1k at 0.45 V of gate drive, under the amplifier's output resistance
Cfilter vgate vdd {40p*cscale}
Noffgate vgate en vdd vdd pmos_sram l=20n nfin=1 $ sram Vt: an lvt switch leaked 16 nA into vgate at ff_hot, 13 mV across Rslow

* Reference and mirror
Npref x vgate vdd vdd pmos_lvt l=160n nfin=96 $ strong inversion, gm/Id near 6
Npmir dn vgate vdd vdd pmos_lvt l=160n nfin=96 $ 1:1 copy into the ring's reference branch
* Wire loads
Cw_enb enb vss {0.15f*cscale*wscale}
Cw_refb refb vss {0.15f*cscale*wscale}
Cw_empty empty vss {0.15f*cscale*wscale}
Cw_empty_mid empty_mid vss {0.15f*cscale*wscale}
Cw_emptyb emptyb vss {0.15f*cscale*wscale}
Cw_empty_drive empty_drive vss {0.15f*cscale*wscale}
Cw_fill fill vss {0.15f*cscale*wscale}
Cw_fill_mid1 fill_mid1 vss {0.15f*cscale*wscale}
Cw_fill_mid2 fill_mid2 vss {0.15f*cscale*wscale}
Cw_fill_driveb fill_driveb vss {0.15f*cscale*wscale}
Cw_fill_drive fill_drive vss {0.15f*cscale*wscale}
Cw_sc_top sc_top vss {0.15f*cscale*wscale}
Cw_x x vss {0.15f*cscale*wscale}
Cw_mid_top mid_top vss {0.15f*cscale*wscale}
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_mid_bottom mid_bottom vss {0.15f*cscale*wscale}
Cw_ampa ampa vss {0.15f*cscale*wscale}
Cw_ampo ampo vss {0.15f*cscale*wscale}
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_vgate vgate vss {0.15f*cscale*wscale}
Cw_timerb timerb vss {0.15f*cscale*wscale}
Cw_done done vss {0.15f*cscale*wscale}
Cw_fast fast vss {0.15f*cscale*wscale}
Cw_fast_mid fast_mid vss {0.15f*cscale*wscale}
Cw_settleb settleb vss {0.15f*cscale*wscale}
Cw_settled settled vss {0.15f*cscale*wscale}
Cw_settle settle vss {0.15f*cscale*wscale}
Cw_settle_mid settle_mid vss {0.15f*cscale*wscale}
Cw_vfilter vfilter vss {0.15f*cscale*wscale}
.ends ring_reference
