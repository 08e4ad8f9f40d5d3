* Behavioural bias and preset ladder
.subckt bias vdd vss en ref ipd ivco vlo vpivot vhi params: ratio=8 csc=50f fref=250e6 iring=50u

* Preset ladder
Rladder1 vdd vhi {10k*rscale}
Rladder2 vhi vpivot {30k*rscale}
Rladder3 vpivot vlo {30k*rscale}
Rladder4 vlo vss {30k*rscale}

* Ring current sink
Bivco ivco vss I = {iring}*0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/(0.05*v(vdd,vss))))
+ * tanh(max(v(ivco,vss), 0)/0.05)

* Detector reference
* An ideal Ipd/8 feeds the real diode device, so a transistor detector mirrors the right current.
Bref vdd d I = {fref*csc*cscale}*0.5*v(vdd,vss)
+ * 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/(0.05*v(vdd,vss))))
Nref1 d d nref_1 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref2 nref_1 d nref_2 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref3 nref_2 d nref_3 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref4 nref_3 d nref_4 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref5 nref_4 d nref_5 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref6 nref_5 d nref_6 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref7 nref_6 d nref_7 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref8 nref_7 d nref_8 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref9 nref_8 d nref_9 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref10 nref_9 d nref_10 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref11 nref_10 d nref_11 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref12 nref_11 d nref_12 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref13 nref_12 d nref_13 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref14 nref_13 d nref_14 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref15 nref_14 d nref_15 vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Nref16 nref_15 d vss vss nmos_lvt l=160n nfin=128 $ the bias sink stack, one eighth of the pd output stack
Rfilter d ipd {10k*rscale}
Cfilter ipd vss {1p*cscale}
.ends bias
