* Output buffer with duty-cycle corrector
.subckt outbuf vdd vss inp inn dccen out outb

* Input stage
Nin0 a0 inp vss vss nmos_lvt l=20n nfin=2       $ 2 fins: light load on the ring phase
Nip0 a0 inp vdd vdd pmos_lvt l=20n nfin=3       $ 3 fins: matches the NMOS edge

* Dummy load on inn
* Only inp is used, so that out and outb come from one trimmed edge and stay complementary.
* The dummy is a copy of the input inverter into an unused node, so inn sees the same gate and
* Miller load as inp, and every device has a DC path. Gate-only dummies with drain tied to source
* left the model's internal nodes singular in the whole loop.
Ndn a0d inn vss vss nmos_lvt l=20n nfin=2       $ same as Nin0
Ndp a0d inn vdd vdd pmos_lvt l=20n nfin=3       $ same as Nip0

* Trim stage on the falling edge
Nt1p a1 a0 vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins: fixed rising edge
Nt1n a1 a0 s1 vss nmos_lvt l=20n nfin=2         $ 2 fins: switch above the starved source
Nt1s s1 vctl vss vss nmos_lvt l=40n nfin=1      $ 1 fin, 40 nm: sets the trim slope at vctl near 0.4 V
Rb1 s1 vss {80k*rscale}                         $ floor current, keeps the edge alive at low vctl

Ni2n a2 a1 vss vss nmos_lvt l=20n nfin=6        $ 6 fins: same load on a1 as I4 puts on a3
Ni2p a2 a1 vdd vdd pmos_lvt l=20n nfin=8        $ 8 fins: balanced edges

* Trim stage on the rising edge
Nt3p a3 a2 s3 vdd pmos_lvt l=20n nfin=2         $ 2 fins: switch below the starved source
Nt3s s3 vctl vdd vdd pmos_lvt l=20n nfin=4      $ 4 fins: centres the trim with Nt1s near 0.4 V
Rb3 s3 vdd {50k*rscale}                         $ floor current, keeps the edge alive at high vctl
Nt3n a3 a2 vss vss nmos_lvt l=20n nfin=2        $ 2 fins: fixed falling edge

* Restore the trimmed edge
Ni4n x a3 vss vss nmos_lvt l=20n nfin=6         $ 6 fins: drives the split, about 3 fF
Ni4p x a3 vdd vdd pmos_lvt l=20n nfin=8         $ 8 fins: balanced edges

* Split into out and outb
* The pass gate stands in for the inverter on the other side, so the two drivers switch together.
Ngn y vdd x vss nmos_lvt l=20n nfin=6           $ 6 fins: delay matched to Nsn/Nsp
Ngp y vss x vdd pmos_lvt l=20n nfin=8           $ 8 fins: delay matched to Nsn/Nsp
Nsn yb x vss vss nmos_lvt l=20n nfin=6          $ 6 fins: drives 1.8 fF of driver gate
Nsp yb x vdd vdd pmos_lvt l=20n nfin=8          $ 8 fins: balanced edges

* Output drivers
Nqn out y vss vss nmos_lvt l=20n nfin=16        $ 16 fins: 30 fF in about 20 ps
Nqp out y vdd vdd pmos_lvt l=20n nfin=20        $ 20 fins: matches the NMOS edge
Nqbn outb yb vss vss nmos_lvt l=20n nfin=16     $ same as Nqn
Nqbp outb yb vdd vdd pmos_lvt l=20n nfin=20     $ same as Nqp

* Duty-cycle corrector
xdcc vdd vss out outb dccen vctl outbuf_dcc

* Wire loads
Cw_a0 a0 vss {0.15f*cscale*wscale}
Cw_a0d a0d vss {0.15f*cscale*wscale}
Cw_a1 a1 vss {0.15f*cscale*wscale}
Cw_s1 s1 vss {0.15f*cscale*wscale}
Cw_a2 a2 vss {0.15f*cscale*wscale}
Cw_a3 a3 vss {0.15f*cscale*wscale}
Cw_s3 s3 vss {0.15f*cscale*wscale}
Cw_x x vss {0.15f*cscale*wscale}
Cw_y y vss {0.15f*cscale*wscale}
Cw_yb yb vss {0.15f*cscale*wscale}
Cw_vctl vctl vss {0.15f*cscale*wscale}
.ends outbuf

* Duty-cycle corrector, senses out and outb and drives the trim control
.subckt outbuf_dcc vdd vss out outb dccen vctl

* Duty sense filters
* Two short sections filter the 4 GHz ripple with less phase lag in the loop than one long section.
Rsa1 out fa {12k*rscale}
Csa1 fa vss {40f*cscale}
Rsa2 fa sa {8k*rscale}
Csa2 sa vss {10f*cscale}
Rsb1 outb fb {12k*rscale}
Csb1 fb vss {40f*cscale}
Rsb2 fb sb {8k*rscale}
Csb2 sb vss {10f*cscale}

* Integrator bias
Rbias vdd nb {55k*rscale}
Nbias nb nb rbn vss nmos_lvt l=40n nfin=8        $ 8 fins, 40 nm: reference for Ntail and Nload
Rbiass rbn vss {21k*rscale}

* Integrator input pair
* Offset sets the residual duty error, so the pair is large and the mirror is degenerated.
Nia m sa tail vss nmos_lvt l=40n nfin=512       $ 512 fins: sigma Vos 1.9 mV with delvtrand
Nib d1 sb tail vss nmos_lvt l=40n nfin=512       $ same as Nia
Ntail tail nb rtn vss nmos_lvt l=40n nfin=8      $ same as Nbias: about 5.5 uA
Rtails rtn vss {21k*rscale}

* Degenerated mirror load
Nma d1 d1 ra vdd pmos_lvt l=40n nfin=256         $ 256 fins with 70 mV across Rma: 0.76 mV of input offset sigma at ss
Rma ra vdd {25k*rscale}
Nmb m d1 rb vdd pmos_lvt l=40n nfin=256          $ same as Nma
Rmb rb vdd {25k*rscale}

* Miller integrator
* The output stage is four mirror halves and its load two tails, so m rests at d1.
* Any other rest point would reach the pair's drains and add offset through DIBL.
Ncs vctl m rc vdd pmos_lvt l=40n nfin=1024       $ four times Nma: high gm keeps the Miller zero away
Rcsd rc vdd {6.25k*rscale}
Nload vctl nb rln vss nmos_lvt l=40n nfin=16     $ twice Ntail
Rloads rln vss {10.5k*rscale}
Cint m mz {1.2p*cscale}
Rzero mz vctl {9k*rscale}                        $ about 1/gm of Ncs: cancels the Miller zero

* Hold at mid
* With dccen low, m is tied to the diode and vctl to the divider, so the integrator starts from zero error.
* The uncorrected duty error still steers the pair, so Nholdm must carry half the tail current with little drop.
Nholdm m dccen d1 vdd pmos_lvt l=20n nfin=48      $ 48 fins: a few mV at 2.8 uA
Nholdc vctl dccen vmid vdd pmos_lvt l=20n nfin=16 $ 16 fins: holds vctl within a few mV
Rmidu vdd vmid {30k*rscale}                      $ low impedance, since the output stage imbalance flows here
Rmidl vmid vss {40k*rscale}

* Wire loads
Cw_fa fa vss {0.15f*cscale*wscale}
Cw_fb fb vss {0.15f*cscale*wscale}
Cw_sa sa vss {0.15f*cscale*wscale}
Cw_sb sb vss {0.15f*cscale*wscale}
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_nb nb vss {0.15f*cscale*wscale}
Cw_rbn rbn vss {0.15f*cscale*wscale}
Cw_rtn rtn vss {0.15f*cscale*wscale}
Cw_rln rln vss {0.15f*cscale*wscale}
Cw_mz mz vss {0.15f*cscale*wscale}
Cw_vmid vmid vss {0.15f*cscale*wscale}
Cw_rc rc vss {0.15f*cscale*wscale}
Cw_d1 d1 vss {0.15f*cscale*wscale}
Cw_ra ra vss {0.15f*cscale*wscale}
Cw_rb rb vss {0.15f*cscale*wscale}
Cw_m m vss {0.15f*cscale*wscale}
.ends outbuf_dcc
