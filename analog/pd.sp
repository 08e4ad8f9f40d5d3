* Dynamic phase detector
.subckt pd vdd vss ref phe php ipd vs hit

* Sink Ipd
Nout1 tail ipd nout_1 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout2 nout_1 ipd nout_2 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout3 nout_2 ipd nout_3 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout4 nout_3 ipd nout_4 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout5 nout_4 ipd nout_5 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout6 nout_5 ipd nout_6 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout7 nout_6 ipd nout_7 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout8 nout_7 ipd nout_8 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout9 nout_8 ipd nout_9 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout10 nout_9 ipd nout_10 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout11 nout_10 ipd nout_11 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout12 nout_11 ipd nout_12 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout13 nout_12 ipd nout_13 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout14 nout_13 ipd nout_14 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout15 nout_14 ipd nout_15 vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density
Nout16 nout_15 ipd vss vss nmos_lvt l=160n nfin=1024 $ 8 x the bias sink stack in fins, same L and density

* Steer the current to vs or vdd
Nrun vs qb x vss nmos_lvt l=20n nfin=96 $ 96 fins: about 6 mV drop with Nevaluate at vs = 0.14 V at ss, for stack headroom
Nevaluate x phe tail vss nmos_lvt l=20n nfin=96 $ same as Nrun
Ndump vdd pheb tail vss nmos_lvt l=20n nfin=48 $ one device for the run pair's two; it holds the tail near 0.45 V while the window is shut, not at vs
Nstop vdd q tail vss nmos_lvt l=20n nfin=48 $ as Ndump

* Invert phe
Nphe_n pheb phe vss vss nmos_lvt l=20n nfin=8 $ drives 48 fins
Nphe_p pheb phe vdd vdd pmos_lvt l=20n nfin=12 $ drives 48 fins

* Precharge vs
Nprecharge vs phpb vdd vdd pmos_rvt l=20n nfin=256 $ rvt: a fifth of the lvt leakage into vs at 125 C; 256 fins settle 200 fF in 117 ps at ss
Nphp_n phpb php vss vss nmos_lvt l=20n nfin=14 $ drives 256 fins
Nphp_p phpb php vdd vdd pmos_lvt l=20n nfin=22 $ drives 256 fins

* Arm while ref is low and the latch is clear
Narm_q arm_mid q vdd vdd pmos_lvt l=20n nfin=2 $ small logic
Narm_ref arm ref arm_mid vdd pmos_lvt l=20n nfin=2 $ small logic
Nclear arm q vss vss nmos_lvt l=20n nfin=1 $ no fight: the pull-up is off once q is set

* Latch the reference edge
* An edge in php loses to Nreset and sets the latch as php falls, because arm stays high.
Nset_ref qb ref set_mid vss nmos_lvt l=20n nfin=3 $ beats Nkeep_p, loses to Nreset
Nset_arm set_mid arm vss vss nmos_lvt l=20n nfin=3 $ as Nset_ref
Nreset qb phpb vdd vdd pmos_lvt l=20n nfin=4 $ beats the set stack while php is high
Nq_n q qb vss vss nmos_lvt l=20n nfin=4 $ drives Nstop and keepers
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=4 $ drives Nstop and keepers
Nkeep_n qb q vss vss nmos_lvt l=40n nfin=1 $ weak keeper
Nkeep_p qb q vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, loses to the set stack

* Open the window once ref is low in phe
* An edge that came before the window leaves ref high as phe rises, so it cannot open it.
Nrefb_n refb ref vss vss nmos_lvt l=20n nfin=1 $ small logic
Nrefb_p refb ref vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nopen_phe openb phe open_mid vss nmos_lvt l=20n nfin=2 $ beats Nokeep_p
Nopen_ref open_mid refb vss vss nmos_lvt l=20n nfin=2 $ as Nopen_phe
Nopen_reset openb late_b vdd vdd pmos_lvt l=20n nfin=2 $ beats Nokeep_n in the precharge
Nopen_n open openb vss vss nmos_lvt l=20n nfin=1 $ small logic
Nopen_p open openb vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nokeep_n openb open vss vss nmos_lvt l=40n nfin=1 $ weak keeper
Nokeep_p openb open vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper

* Mark an edge inside the window
Nwin_ref wb ref win_a vss nmos_lvt l=20n nfin=4 $ sets wb within 10 ps of the edge
Nwin_open win_a open win_b vss nmos_lvt l=20n nfin=4 $ as Nwin_ref
Nwin_phe win_b phe vss vss nmos_lvt l=20n nfin=4 $ as Nwin_ref
Nwin_reset wb late_b vdd vdd pmos_lvt l=20n nfin=4 $ beats Nwkeep_n in the precharge
Nw_n w wb vss vss nmos_lvt l=20n nfin=1 $ small logic
Nw_p w wb vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nwkeep_n wb w vss vss nmos_lvt l=40n nfin=1 $ weak keeper
Nwkeep_p wb w vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, loses to the window stack

* Delay the window reset
* The capture latch closes on php itself, three gates before wb is cleared.
Nclk_n clkb php vss vss nmos_lvt l=20n nfin=1 $ small logic
Nclk_p clkb php vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nlate_n late clkb vss vss nmos_lvt l=20n nfin=1 $ small logic
Nlate_p late clkb vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nlateb_n late_b late vss vss nmos_lvt l=20n nfin=1 $ small logic
Nlateb_p late_b late vdd vdd pmos_lvt l=20n nfin=1 $ small logic

* Capture the mark at php and hold it for a period
* The master follows w while php is low, and the slave passes it on while php is high.
Nmpass_n m_in clkb w vss nmos_lvt l=20n nfin=1 $ small logic
Nmpass_p m_in php w vdd pmos_lvt l=20n nfin=1 $ small logic
Nm_n m_out m_in vss vss nmos_lvt l=20n nfin=1 $ small logic
Nm_p m_out m_in vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nmback_n m_back m_out vss vss nmos_lvt l=20n nfin=1 $ small logic
Nmback_p m_back m_out vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nmhold_n m_in php m_back vss nmos_lvt l=20n nfin=1 $ small logic
Nmhold_p m_in clkb m_back vdd pmos_lvt l=20n nfin=1 $ small logic
Nspass_n s_in php m_out vss nmos_lvt l=20n nfin=1 $ small logic
Nspass_p s_in clkb m_out vdd pmos_lvt l=20n nfin=1 $ small logic
Ns_n s_out s_in vss vss nmos_lvt l=20n nfin=1 $ small logic
Ns_p s_out s_in vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nsback_n s_back s_out vss vss nmos_lvt l=20n nfin=1 $ small logic
Nsback_p s_back s_out vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nshold_n s_in clkb s_back vss nmos_lvt l=20n nfin=1 $ small logic
Nshold_p s_in php s_back vdd pmos_lvt l=20n nfin=1 $ small logic

* Drive hit
Nhitb_n hitb s_out vss vss nmos_lvt l=20n nfin=1 $ small logic
Nhitb_p hitb s_out vdd vdd pmos_lvt l=20n nfin=1 $ small logic
Nhit_n hit hitb vss vss nmos_lvt l=20n nfin=2 $ drives the synchroniser and its wire
Nhit_p hit hitb vdd vdd pmos_lvt l=20n nfin=2 $ drives the synchroniser and its wire

* Load local wires
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_x x vss {0.15f*cscale*wscale}
Cw_pheb pheb vss {0.15f*cscale*wscale}
Cw_phpb phpb vss {0.15f*cscale*wscale}
Cw_arm_mid arm_mid vss {0.15f*cscale*wscale}
Cw_arm arm vss {0.15f*cscale*wscale}
Cw_set_mid set_mid vss {0.15f*cscale*wscale}
Cw_qb qb vss {0.15f*cscale*wscale}
Cw_q q vss {0.15f*cscale*wscale}
Cw_wb wb vss {0.15f*cscale*wscale}
Cw_win_a win_a vss {0.15f*cscale*wscale}
Cw_win_b win_b vss {0.15f*cscale*wscale}
Cw_w w vss {0.15f*cscale*wscale}
Cw_clkb clkb vss {0.15f*cscale*wscale}
Cw_late late vss {0.15f*cscale*wscale}
Cw_late_b late_b vss {0.15f*cscale*wscale}
Cw_m_in m_in vss {0.15f*cscale*wscale}
Cw_m_out m_out vss {0.15f*cscale*wscale}
Cw_m_back m_back vss {0.15f*cscale*wscale}
Cw_s_in s_in vss {0.15f*cscale*wscale}
Cw_s_out s_out vss {0.15f*cscale*wscale}
Cw_s_back s_back vss {0.15f*cscale*wscale}
Cw_hitb hitb vss {0.15f*cscale*wscale}
Cw_hit hit vss {0.15f*cscale*wscale}
Cw_refb refb vss {0.15f*cscale*wscale}
Cw_openb openb vss {0.15f*cscale*wscale}
Cw_open_mid open_mid vss {0.15f*cscale*wscale}
Cw_open open vss {0.15f*cscale*wscale}
Cw_nout_1 nout_1 vss {0.15f*cscale*wscale}
Cw_nout_2 nout_2 vss {0.15f*cscale*wscale}
Cw_nout_3 nout_3 vss {0.15f*cscale*wscale}
Cw_nout_4 nout_4 vss {0.15f*cscale*wscale}
Cw_nout_5 nout_5 vss {0.15f*cscale*wscale}
Cw_nout_6 nout_6 vss {0.15f*cscale*wscale}
Cw_nout_7 nout_7 vss {0.15f*cscale*wscale}
Cw_nout_8 nout_8 vss {0.15f*cscale*wscale}
Cw_nout_9 nout_9 vss {0.15f*cscale*wscale}
Cw_nout_10 nout_10 vss {0.15f*cscale*wscale}
Cw_nout_11 nout_11 vss {0.15f*cscale*wscale}
Cw_nout_12 nout_12 vss {0.15f*cscale*wscale}
Cw_nout_13 nout_13 vss {0.15f*cscale*wscale}
Cw_nout_14 nout_14 vss {0.15f*cscale*wscale}
Cw_nout_15 nout_15 vss {0.15f*cscale*wscale}
.ends pd
