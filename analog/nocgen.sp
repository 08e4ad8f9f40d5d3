* Evaluate, transfer and precharge phase generator
.subckt nocgen vdd vss div st0 st1 st2 phe php pht phtb

* Decode the window, cycles 2 and 3
* Decode with div, the complement of st2 from the same divider flop, so st2 is left unused.
Nzn1 win div vss vss nmos_lvt l=20n nfin=1 $ minimum: changes once a period
Nzn2 win st1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nzp1 xz div vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: two-stack pull-up
Nzp2 win st1 xz vdd pmos_lvt l=20n nfin=2 $ 2 fins, as Nzp1

* Delay st0
* The delay sets every gap and must exceed the st0-to-st1 skew by 30 ps at ff.
* A load inverter's gates set it, so it spreads with the devices and not with cscale. The load is a
* working inverter, not devices with drain tied to source, because those leave no DC path.
Ndn1 st0d1 st0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin into the load gates sets the delay
Ndp1 st0d1 st0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin, as Ndn1
Nloadn st0d1b st0d1 vss vss nmos_lvt l=40n nfin=14 $ load gate, about 1 fF
Nloadp st0d1b st0d1 vdd vdd pmos_lvt l=40n nfin=14 $ load gate, evens rise and fall
Ndn2 st0d st0d1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sharp edge into the phase gates
Ndp2 st0d st0d1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, as Ndn2

* Decode transfer in cycle 2
Ntn1 phtb st0d xt1 vss nmos_lvt l=20n nfin=2 $ 2 fins: three-stack drives 1.5 fF and the inverter
Ntn2 xt1 st0 xt2 vss nmos_lvt l=20n nfin=2 $ 2 fins, as Ntn1
Ntn3 xt2 win vss vss nmos_lvt l=20n nfin=2 $ 2 fins, as Ntn1
Ntp1 phtb st0d vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin each: parallel pull-up
Ntp2 phtb st0 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: ends pht promptly
Ntp3 phtb win vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nton pht phtb vss vss nmos_lvt l=20n nfin=3 $ 3 fins: 1.5 fF gate load, fast fall
Ntop pht phtb vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: balanced edges

* Decode precharge in cycle 3
Npn1 php st1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin each: parallel pull-down of 3 fF
Npn2 php div vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Npn3 php st0 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: ends php promptly at the count start
Npn4 php st0d vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Npp1 xp1 st1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins each: four-stack rise into 3 fF
Npp2 xp2 div xp1 vdd pmos_lvt l=20n nfin=4 $ 4 fins
Npp3 xp3 st0 xp2 vdd pmos_lvt l=20n nfin=4 $ 4 fins
Npp4 php st0d xp3 vdd pmos_lvt l=20n nfin=4 $ 4 fins: last input next to the output

* Hold evaluate from st0d to the window
* Set phe only with st0d, which rises after st1 at the count start, so the edge follows st0.
Nen1 pheb st0d xe1 vss nmos_lvt l=20n nfin=2 $ 2 fins: sets the timing edge
Nen2 pheb phe xe1 vss nmos_lvt l=20n nfin=1 $ 1 fin: holds only
Nen3 xe1 st1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: in series with Nen1
Nen4 xe1 div vss vss nmos_lvt l=20n nfin=2 $ 2 fins, as Nen3
Nep1 xe2 st1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: clears phe promptly when the window opens
Nep2 pheb div xe2 vdd pmos_lvt l=20n nfin=3 $ 3 fins, as Nep1
Nep3 xe3 st0d vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds only
Nep4 pheb phe xe3 vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds only
Neon phe pheb vss vss nmos_lvt l=20n nfin=3 $ 3 fins: 2 fF of switch gates, fast fall
Neop phe pheb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: fast rise on the timing edge

* Load local wires
Cw_win win vss {0.15f*cscale*wscale}
Cw_xz xz vss {0.15f*cscale*wscale}
Cw_st0d1 st0d1 vss {0.15f*cscale*wscale}
Cw_st0d1b st0d1b vss {0.15f*cscale*wscale}
Cw_st0d st0d vss {0.15f*cscale*wscale}
Cw_xt1 xt1 vss {0.15f*cscale*wscale}
Cw_xt2 xt2 vss {0.15f*cscale*wscale}
Cw_xp1 xp1 vss {0.15f*cscale*wscale}
Cw_xp2 xp2 vss {0.15f*cscale*wscale}
Cw_xp3 xp3 vss {0.15f*cscale*wscale}
Cw_pheb pheb vss {0.15f*cscale*wscale}
Cw_xe1 xe1 vss {0.15f*cscale*wscale}
Cw_xe2 xe2 vss {0.15f*cscale*wscale}
Cw_xe3 xe3 vss {0.15f*cscale*wscale}
.ends nocgen
