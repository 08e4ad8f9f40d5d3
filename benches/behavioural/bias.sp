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
Nref d d vss vss nmos_lvt l=40n nfin=64 $ one eighth of the pd output device
Rfilter d ipd {10k*rscale}
Cfilter ipd vss {1p*cscale}
.ends bias
