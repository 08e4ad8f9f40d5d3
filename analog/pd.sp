* Dynamic phase detector
.subckt pd vdd vss ref phe php ipd vs

* Sink Ipd
Nmirror tail ipd vss vss nmos_lvt l=40n nfin=512 $ 8x the bias diode; 40n for output resistance

* Steer the current to vs or vdd
Nrun vs qb x vss nmos_lvt l=20n nfin=24 $ 12 mV drop at vs = 0.14 V (ss)
Nevaluate x phe tail vss nmos_lvt l=20n nfin=24 $ same as Nrun
Ndump vdd pheb tail vss nmos_lvt l=20n nfin=12 $ half the run stack: same tail voltage
Nstop vdd q tail vss nmos_lvt l=20n nfin=12 $ as Ndump

* Invert phe
Nphe_n pheb phe vss vss nmos_lvt l=20n nfin=2 $ drives 12 fins
Nphe_p pheb phe vdd vdd pmos_lvt l=20n nfin=3 $ drives 12 fins

* Precharge vs
Nprecharge vs phpb vdd vdd pmos_lvt l=20n nfin=128 $ 200 fF from 0.08 V to within 1 mV in 170 ps at ss
Nphp_n phpb php vss vss nmos_lvt l=20n nfin=10 $ drives 128 fins
Nphp_p phpb php vdd vdd pmos_lvt l=20n nfin=16 $ drives 128 fins

* Arm while ref is low and the latch is clear
Narm_q arm_mid q vdd vdd pmos_lvt l=20n nfin=2 $ small logic
Narm_ref arm ref arm_mid vdd pmos_lvt l=20n nfin=2 $ small logic
Nclear arm q vss vss nmos_lvt l=20n nfin=1 $ no fight: the pull-up is off once q is set

* Latch the reference edge
* An edge in php loses to Nreset and sets the latch as php falls, because arm stays high.
Nset_ref qb ref set_mid vss nmos_lvt l=20n nfin=3 $ beats Nkeep_p, loses to Nreset
Nset_arm set_mid arm vss vss nmos_lvt l=20n nfin=3 $ as Nset_ref
Nreset qb phpb vdd vdd pmos_lvt l=20n nfin=4 $ beats the set stack while php is high
Nq_n q qb vss vss nmos_lvt l=20n nfin=2 $ drives Nstop and keepers
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=2 $ drives Nstop and keepers
Nkeep_n qb q vss vss nmos_lvt l=40n nfin=1 $ weak keeper
Nkeep_p qb q vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, loses to the set stack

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
.ends pd
