* Reference-timed bias and preset ladder
.subckt bias vdd vss en ref ipd ivco vlo vpivot vhi

* Enable inverter
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static logic
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static logic

* Beta multiplier
Nbeta1 vn vn vss vss nmos_lvt l=40n nfin=5 $ 1 uA a fin, near weak inversion
Nbeta2 vp vn bsrc vss nmos_lvt l=40n nfin=40 $ 8 x Nbeta1 puts about 72 mV on Rbeta
Rbeta bsrc vss {14.7k*rscale}
Nbetap1 vn vp vdd vdd pmos_lvt l=40n nfin=5 $ matches Nbetap2
Nbetap2 vp vp vdd vdd pmos_lvt l=40n nfin=5 $ 1 uA a fin

* Off state
Noffp vp en vdd vdd pmos_lvt l=20n nfin=1 $ only holds a gate
Noffn vn enb vss vss nmos_lvt l=20n nfin=1 $ only holds a gate

* Start-up
Rstart ltop kick {1meg*rscale}
Nstartoff kick vn vss vss nmos_lvt l=20n nfin=2 $ pulls kick to 10 mV against Rstart once vn is up
Nstartkick ltop kick vn vss nmos_lvt l=20n nfin=1 $ a few uA into vn is enough to start

* Ring current sink
Nivco ivco vn vss vss nmos_lvt l=40n nfin=50 $ 10 x Nbeta1 gives 50 uA

* Preset ladder
Nladder ltop enb vdd vdd pmos_lvt l=20n nfin=16 $ about 0.5k, taken out of Rladder1
Rladder1 ltop vhi {13.5k*rscale}
Rladder2 vhi vpivot {42k*rscale}
Rladder3 vpivot vmid {14k*rscale}
Rladder4 vmid vlo {28k*rscale}
Rladder5 vlo vss {42k*rscale}

* Switched-capacitor reference
* Csc is drawn 1% small because the switch and wire capacitance on sctop is
* charged and emptied with it.
Nsource x vg vdd vdd pmos_lvt l=40n nfin=5 $ 0.9 uA a fin, the density of Nampd
Cres x vss {4p*cscale}
Ncharge sctop ref x vdd pmos_lvt l=20n nfin=8 $ settles Csc to x in the 2 ns low phase at -40 C
Ndump sctop ref vss vss nmos_lvt l=20n nfin=2 $ full gate drive, empties Csc in 2 ns
Csc sctop vss {49.5f*cscale}

* Amplifier holding x at vdd/2
* Rgain holds the gain near 7 and Cgain sets its pole, so that the loop
* through Cres stays stable and the fref ripple on vg stays near 2 mV.
Nampx ampa x ampt vss nmos_lvt l=20n nfin=4 $ low vgs keeps the tail saturated
Nampm vg vmid ampt vss nmos_lvt l=20n nfin=4 $ pair to Nampx
Nampd ampa ampa vdd vdd pmos_lvt l=40n nfin=1 $ 0.9 uA a fin, the density of Nsource
Nampl vg ampa vdd vdd pmos_lvt l=40n nfin=1 $ mirror to Nampd
Namptail ampt vn vss vss nmos_lvt l=40n nfin=2 $ 1.8 uA from Nbeta1
Rgain vg ampa {400k*rscale}
Cgain vg vdd {20f*cscale}
Noffvg vg en vdd vdd pmos_lvt l=20n nfin=1 $ only holds a gate
Noffx x enb vss vss nmos_lvt l=20n nfin=1 $ empties Cres when off

* Detector reference mirror
Nmirror mirror vg vdd vdd pmos_lvt l=40n nfin=5 $ copy of Nsource
Nshift d ampt mirror vdd pmos_lvt l=20n nfin=16 $ 16 fins put the mirror drain within 25 mV of x
Nref d d vss vss nmos_lvt l=40n nfin=64 $ one eighth of the pd output device, same L
Rfilter d ipd {500*rscale}
Cfilter ipd vss {10p*cscale}
Noffipd ipd enb vss vss nmos_lvt l=20n nfin=1 $ empties Cfilter when off

* Wire loads
Cw_enb enb vss {0.15f*cscale*wscale}
Cw_vn vn vss {0.15f*cscale*wscale}
Cw_vp vp vss {0.15f*cscale*wscale}
Cw_bsrc bsrc vss {0.15f*cscale*wscale}
Cw_kick kick vss {0.15f*cscale*wscale}
Cw_ltop ltop vss {0.15f*cscale*wscale}
Cw_vmid vmid vss {0.15f*cscale*wscale}
Cw_x x vss {0.15f*cscale*wscale}
Cw_sctop sctop vss {0.15f*cscale*wscale}
Cw_ampa ampa vss {0.15f*cscale*wscale}
Cw_ampt ampt vss {0.15f*cscale*wscale}
Cw_vg vg vss {0.15f*cscale*wscale}
Cw_d d vss {0.15f*cscale*wscale}
Cw_mirror mirror vss {0.15f*cscale*wscale}
.ends bias
