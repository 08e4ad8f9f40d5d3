* Eight-phase interpolator for the interleaved converter
.subckt phase8 vdd vss p1 p2 p3 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* Ring taps
* Every ring phase gets the same tap, so the taps add equal load and equal delay to all six.
Ntn_p1 tp1 p1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the output buffer's input stage, light load on the ring phase
Ntp_p1 tp1 p1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: balanced edges
Ntn_n2 tn2 n2 vss vss nmos_lvt l=20n nfin=2 $ as the p1 tap
Ntp_n2 tn2 n2 vdd vdd pmos_lvt l=20n nfin=3 $ as the p1 tap
Ntn_p3 tp3 p3 vss vss nmos_lvt l=20n nfin=2 $ as the p1 tap
Ntp_p3 tp3 p3 vdd vdd pmos_lvt l=20n nfin=3 $ as the p1 tap
Ntn_n1 tn1 n1 vss vss nmos_lvt l=20n nfin=2 $ as the p1 tap
Ntp_n1 tn1 n1 vdd vdd pmos_lvt l=20n nfin=3 $ as the p1 tap
Ntn_p2 tp2 p2 vss vss nmos_lvt l=20n nfin=2 $ as the p1 tap
Ntp_p2 tp2 p2 vdd vdd pmos_lvt l=20n nfin=3 $ as the p1 tap
Ntn_n3 tn3 n3 vss vss nmos_lvt l=20n nfin=2 $ as the p1 tap
Ntp_n3 tn3 n3 vdd vdd pmos_lvt l=20n nfin=3 $ as the p1 tap

* Stage averages
* At band 4 the band segments load the three ring stages unequally, and at 3 GHz the ring's
* spacing errors reach 3.2 ps. Each tap is replaced by the equal mean of itself and its two
* neighbours, one from each stage, so a stage's delay error reaches every average alike. The six
* averages are built alike, so they keep the 60-degree spacing, and are restored to full swing.
xavg1 vss tn3 tp1 tn2 ap1 phase8_mix wa=1 wb=1 wc=1
xavg2 vss tp1 tn2 tp3 an2 phase8_mix wa=1 wb=1 wc=1
xavg3 vss tn2 tp3 tn1 ap3 phase8_mix wa=1 wb=1 wc=1
xavg4 vss tp3 tn1 tp2 an1 phase8_mix wa=1 wb=1 wc=1
xavg5 vss tn1 tp2 tn3 ap2 phase8_mix wa=1 wb=1 wc=1
xavg6 vss tp2 tn3 tp1 an3 phase8_mix wa=1 wb=1 wc=1
xres1 vdd vss ap1 bp1 phase8_restore
xres2 vdd vss an2 bn2 phase8_restore
xres3 vdd vss ap3 bp3 phase8_restore
xres4 vdd vss an1 bn1 phase8_restore
xres5 vdd vss ap2 bp2 phase8_restore
xres6 vdd vss an3 bn3 phase8_restore

* Interpolators
* The restored averages carry the ring phases 0, 60, 120, 180, 240 and 300 degrees (p1, n2, p3,
* n1, p2 and n3), inverted. Each output mixes three neighbours in 32nds with the same weighted
* spread, a quarter of a 60-degree step squared, so the mixing delay is common to all eight. With
* plain 1:0, 3:1 and 1:1 pairs that delay differs by output and grows with the period, which no
* fixed trim can follow from 3 to 5 GHz. The 90 and 135 degree outputs (and their opposites) move
* 0.23 of a 32nd towards their earlier input, which takes out the 0.8 ps that they still lagged at
* 3 GHz for 0.1 ps at 5 GHz.
xmix0 vss bn3 bp1 bn2 m0 phase8_mix wa=4 wb=24 wc=4 total=18k
xmix1 vss bp1 bn2 bp3 m1 phase8_mix wa=9 wb=22 wc=1 total=18k
xmix2 vss bn2 bp3 bp3 m2 phase8_mix wa=16.23 wb=7.885 wc=7.885 total=18k
xmix3 vss bn2 bp3 bn1 m3 phase8_mix wa=1 wb=22.23 wc=8.77 total=18k
xmix4 vss bp3 bn1 bp2 m4 phase8_mix wa=4 wb=24 wc=4 total=18k
xmix5 vss bn1 bp2 bn3 m5 phase8_mix wa=9 wb=22 wc=1 total=18k
xmix6 vss bp2 bn3 bn3 m6 phase8_mix wa=16.23 wb=7.885 wc=7.885 total=18k
xmix7 vss bp2 bn3 bp1 m7 phase8_mix wa=1 wb=22.23 wc=8.77 total=18k

* Output buffers
xbuf0 vdd vss m0 ph0 phase8_buf
xbuf1 vdd vss m1 ph1 phase8_buf
xbuf2 vdd vss m2 ph2 phase8_buf
xbuf3 vdd vss m3 ph3 phase8_buf
xbuf4 vdd vss m4 ph4 phase8_buf
xbuf5 vdd vss m5 ph5 phase8_buf
xbuf6 vdd vss m6 ph6 phase8_buf
xbuf7 vdd vss m7 ph7 phase8_buf

* Wire loads
Cw_tp1 tp1 vss {0.15f*cscale*wscale}
Cw_tn2 tn2 vss {0.15f*cscale*wscale}
Cw_tp3 tp3 vss {0.15f*cscale*wscale}
Cw_tn1 tn1 vss {0.15f*cscale*wscale}
Cw_tp2 tp2 vss {0.15f*cscale*wscale}
Cw_tn3 tn3 vss {0.15f*cscale*wscale}
Cw_bp1 bp1 vss {0.15f*cscale*wscale}
Cw_bn2 bn2 vss {0.15f*cscale*wscale}
Cw_bp3 bp3 vss {0.15f*cscale*wscale}
Cw_bn1 bn1 vss {0.15f*cscale*wscale}
Cw_bp2 bp2 vss {0.15f*cscale*wscale}
Cw_bn3 bn3 vss {0.15f*cscale*wscale}
.ends phase8

* Interpolator, three weighted resistors onto one capacitor
* Resistors mix linearly, where tied inverters fight while their inputs differ.
.subckt phase8_mix vss a b c y wa=1 wb=1 wc=1 total=12k
Ra a y {total*(wa+wb+wc)/wa*rscale} $ weight wa of the total: 12k for an average and 18k for an interpolator give about 190 and 290 ps with Cmix, slow against the 33 to 55 ps steps
Rb b y {total*(wa+wb+wc)/wb*rscale} $ weight wb
Rc c y {total*(wa+wb+wc)/wc*rscale} $ weight wc
Cmix y vss {14f*cscale} $ 14 fF: sets the mixing time constant with the resistors and the buffer's coupling
Cw_y y vss {0.15f*cscale*wscale}
.ends phase8_mix

* Output buffer, self-biased first stage
* The mixed node swings about 0.2 V around the taps' mean, so the first inverter is coupled through
* Cin and biased at its own threshold by Rfb. The duty cycle then does not follow its threshold.
.subckt phase8_buf vdd vss a y
Cin a g {20f*cscale} $ 20 fF: many times the gate, so little of the swing is lost
Rfb g s1 {100k*rscale} $ 100k: bias only, settles the coupling in about 0.5 ns with the stage's gain
Nn1 s1 g vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small gate behind Cin
Np1 s1 g vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: balanced edges
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same ratio and threshold as the first stage
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: balanced edges
Nn3 y s2 vss vss nmos_lvt l=20n nfin=6 $ 6 fins: 10 fF of wire and the 2 fF switch driver in about 15 ps
Np3 y s2 vdd vdd pmos_lvt l=20n nfin=7 $ 7 fins: 7 rather than 8, so the driver trips with the stages before it and the duty error stays under 1.1 % at ss
Cw_g g vss {0.15f*cscale*wscale}
Cw_s1 s1 vss {0.15f*cscale*wscale}
Cw_s2 s2 vss {0.15f*cscale*wscale}
.ends phase8_buf

* Restoring buffer between the averages and the interpolators
.subckt phase8_restore vdd vss a y
Cin a g {20f*cscale} $ 20 fF: many times the gate, so little of the swing is lost
Rfb g s1 {100k*rscale} $ 100k: bias only, as in the output buffer
Nn1 s1 g vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small gate behind Cin
Np1 s1 g vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: balanced edges
Nn2 y s1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives about 9k of interpolator resistors, as the taps did
Np2 y s1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: balanced edges
Cw_g g vss {0.15f*cscale*wscale}
Cw_s1 s1 vss {0.15f*cscale*wscale}
.ends phase8_restore
