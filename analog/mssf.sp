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

* Load local wires
Cw_calb calb vss {0.15f*cscale*wscale}
Cw_gp gp vss {0.15f*cscale*wscale}
Cw_gn gn vss {0.15f*cscale*wscale}
Cw_gate_mid gate_mid vss {0.15f*cscale*wscale}
Cw_sel1b sel1b vss {0.15f*cscale*wscale}
Cw_sel0b sel0b vss {0.15f*cscale*wscale}
Cw_outer outer vss {0.15f*cscale*wscale}
Cw_preset preset vss {0.15f*cscale*wscale}
.ends mssf
