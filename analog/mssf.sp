* Master-slave sampling filter
.subckt mssf vdd vss vs vc pht phtb cal calsel1 calsel0 vlo vpivot vhi

* Hold the charge
C1 vs vss {186f*cscale} $ 200 fF less the pd, transfer gate and wire at vs = 0.42 V, less 7 fF for the larger pd and gate
C2 vc vss {96f*cscale} $ half of C1 less the transfer gate and dummies; with the ring's input the share is 0.64 at gain code 0 and 0.61 at 15, a pole of 40 and 38 MHz

* Share charge in pht
Ntransfer_n vs gn vc vss nmos_lvt l=20n nfin=40 $ carries the steps that end below 0.45 V; its source never falls below vlo, so it hardly leaks
Ntransfer_p vs gp vc vdd pmos_sram l=20n nfin=56 $ sram Vt: a twentieth of the lvt leakage at 125 C for two thirds of its drive
* The dummies' sources reach vc through a strap resistor instead of being tied to their drains,
* because BSIM-CMG leaves the internal node of a tied device without a DC path.
Ndummy_n vc gp dummy_strap vss nmos_lvt l=20n nfin=24 $ about half size, trimmed for the least step on vc
Ndummy_p vc gn dummy_strap vdd pmos_sram l=20n nfin=35 $ above half: part of its charge comes through Ntransfer_p
Rdummy_strap dummy_strap vc {100*rscale} $ 100 ohm: well below the dummies' channels, so they act as tied

* Enable the transfer unless cal
* The enable is decoded from phtb alone, so pht is not connected.
* gn falls before gp rises, so Ndummy_n turns on after Ntransfer_n is off and takes its charge from vc only.
Ncal_n calb cal vss vss nmos_lvt l=20n nfin=1 $ static
Ncal_p calb cal vdd vdd pmos_lvt l=20n nfin=1 $ static
Ngate_n1 gn phtb vss vss nmos_lvt l=20n nfin=6 $ drives the NMOS half and gp
Ngate_n2 gn cal vss vss nmos_lvt l=20n nfin=6 $ as Ngate_n1
Ngate_p1 gate_mid cal vdd vdd pmos_lvt l=20n nfin=12 $ stacked, so wider
Ngate_p2 gn phtb gate_mid vdd pmos_lvt l=20n nfin=12 $ as Ngate_p1
Ngp_n gp gn vss vss nmos_lvt l=20n nfin=8 $ drives the 56-fin PMOS half
Ngp_p gp gn vdd vdd pmos_lvt l=20n nfin=12 $ drives the PMOS half

* Select the preset
Nsel1_n sel1b calsel1 vss vss nmos_lvt l=20n nfin=1 $ static
Nsel1_p sel1b calsel1 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nsel0_n sel0b calsel0 vss vss nmos_lvt l=20n nfin=1 $ static
Nsel0_p sel0b calsel0 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nlo vlo sel1b outer vss nmos_lvt l=20n nfin=4 $ small next to the ladder resistance
Nhi vhi sel1b outer vdd pmos_lvt l=20n nfin=4 $ small next to the ladder resistance
Nouter_n outer sel0b preset vss nmos_lvt l=20n nfin=4 $ passes vlo
Nouter_p outer calsel0 preset vdd pmos_lvt l=20n nfin=4 $ passes vhi
Npivot vpivot sel0b preset vdd pmos_lvt l=20n nfin=4 $ small next to the ladder resistance

* Switch the preset onto vc
Npreset_n preset cal vc vss nmos_lvt l=20n nfin=4 $ off at a negative gate-source voltage, so it hardly leaks
Npreset_p preset calb vc vdd pmos_sram l=40n nfin=4 $ sram Vt: an eighth of the lvt leakage at 125 C; 4 fins, since 3 settled the presets slower than 2 lvt fins at ss_cold

* Boost an NMOS beside the gate during pht
* The boosted gate sits near vs + 0.8 vdd, so its gate-source voltage stays near 0.5 V at ss at every
* level, also around vdd/2, where the transmission gate above is weakest.
Nboost_n1 boost phtb vss vss nmos_lvt l=20n nfin=6 $ as Ngate_n1
Nboost_n2 boost cal vss vss nmos_lvt l=20n nfin=6 $ as Ngate_n2
Nboost_p1 boost_mid cal vdd vdd pmos_lvt l=20n nfin=24 $ stacked, and boost drives Ntop_kick and the boostb inverter
Nboost_p2 boost phtb boost_mid vdd pmos_lvt l=20n nfin=24 $ as Nboost_p1
* A stronger boostb inverter (8 + 12 fins) stopped ngspice with a timestep too small at ff.
Nboostb_n boostb boost vss vss nmos_lvt l=20n nfin=4 $ drives Npull and Ckick
Nboostb_p boostb boost vdd vdd pmos_lvt l=20n nfin=6 $ drives Npull and Ckick
Nrelease1_n release1 boostb vss vss nmos_lvt l=20n nfin=1 $ delay only
Nrelease1_p release1 boostb vdd vdd pmos_lvt l=20n nfin=1 $ delay only
Nrelease2_n release release1 vss vss nmos_lvt l=20n nfin=2 $ drives Nbottom_off
Nrelease2_p release release1 vdd vdd pmos_lvt l=20n nfin=3 $ drives Nbottom_off

* Charge the boost capacitor while the gate is off
* The PMOS wells sit on top, since top rises to vs + vdd during pht.
Cboost top bottom {24f*cscale} $ 24 fF, about six times the boosted gate's load
Ncharge top gate_boost vdd top pmos_lvt l=20n nfin=2 $ recharges top within the hold
Nbottom_off bottom release vss vss nmos_lvt l=20n nfin=4 $ grounds the bottom plate two gate delays after the gate falls

* Lift the gate onto top during pht
Ntop gate_boost top_gate top top pmos_lvt l=20n nfin=24 $ lifts the 40-fin gate within about 15 ps of boost
Ntop_kick top_gate boost bottom vss nmos_lvt l=20n nfin=4 $ pulls Ntop on at the start of pht
Ntop_down top_gate gate_boost bottom vss nmos_lvt l=20n nfin=1 $ holds Ntop on; one fin, so Ckick can lift top_gate at the end
Ntop_up top_gate gate_boost top top pmos_lvt l=20n nfin=2 $ holds Ntop off while the gate is low
Nbottom vs gate_boost bottom vss nmos_lvt l=20n nfin=16 $ lifts the bottom plate to vs within the rise of the gate
* Ckick lifts top_gate as boostb rises, so Ntop is off before Npull pulls the gate down and the
* boost capacitor is not drained through the bottom plate into vs.
Ckick boostb top_gate {2f*cscale} $ about twice the gate load of Ntop

* Pull the gate down at the end of pht
* The cascode holds Npull below vdd, but itself sees up to 0.92 V from drain to source at ff.
Npull_cascode gate_boost vdd pull_mid vss nmos_lvt l=20n nfin=8 $ 8 fins: the gate is below 0.1 V 49 ps after pht falls at ss, 27 ps at ff
Npull pull_mid boostb vss vss nmos_lvt l=20n nfin=8 $ as Npull_cascode

* Join C1 to C2 through the boosted NMOS
Ntransfer_boost vs gate_boost vc vss nmos_lvt l=20n nfin=40 $ 40 fins: about 240 ohm at ss at every level, 140 ohm with the gate above

* Cancel the boosted NMOS's switch charge
* Both devices turn over with boostb and sit on vc through a strap, as the dummies above. The PMOS
* releases holes into vc, more at high vc, where the boosted NMOS leaves more electrons.
Ncancel_n vc boostb cancel_strap vss nmos_lvt l=20n nfin=8 $ trimmed with Ncancel_p for the least step at ss over 0.3 to 0.9 vdd
Ncancel_p vc boostb cancel_strap vdd pmos_lvt l=20n nfin=26 $ trimmed with Ncancel_n
Rcancel_strap cancel_strap vc {100*rscale} $ as Rdummy_strap

* Load local wires
Cw_calb calb vss {0.15f*cscale*wscale}
Cw_gp gp vss {0.15f*cscale*wscale}
Cw_gn gn vss {0.15f*cscale*wscale}
Cw_gate_mid gate_mid vss {0.15f*cscale*wscale}
Cw_sel1b sel1b vss {0.15f*cscale*wscale}
Cw_sel0b sel0b vss {0.15f*cscale*wscale}
Cw_outer outer vss {0.15f*cscale*wscale}
Cw_preset preset vss {0.15f*cscale*wscale}
Cw_boost boost vss {0.15f*cscale*wscale}
Cw_boostb boostb vss {0.15f*cscale*wscale}
Cw_gate_boost gate_boost vss {0.3f*cscale*wscale}
Cw_top top vss {0.3f*cscale*wscale}
Cw_bottom bottom vss {0.3f*cscale*wscale}
Cw_top_gate top_gate vss {0.15f*cscale*wscale}
.ends mssf
