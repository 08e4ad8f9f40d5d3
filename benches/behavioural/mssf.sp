* Behavioural master-slave sampling filter
.subckt mssf vdd vss vs vc pht phtb cal calsel1 calsel0 vlo vpivot vhi params: c1=200f c2=100f ron=200

* Master and slave capacitors
* C1 holds the detector's mirror drain as well, so with a transistor detector C1 reads a little high.
C1 vs vss {c1*cscale}
C2 vc vss {c2*cscale}
Rhold1 vs vss 1e12
Rhold2 vc vss 1e12

* Transfer gate
Btransfer vs vc I = (v(vs,vss) - v(vc,vss))/{ron}
+ * 0.5*(1 + tanh((v(pht,vss) - 0.5*v(vdd,vss))/(0.05*v(vdd,vss))))
+ * 0.5*(1 - tanh((v(cal,vss) - 0.5*v(vdd,vss))/(0.05*v(vdd,vss))))

* Preset select in calibration
Bsel1 sel1 vss V = u(v(calsel1,vss) - 0.5*v(vdd,vss))
Bsel0 sel0 vss V = u(v(calsel0,vss) - 0.5*v(vdd,vss))
Bpreset preset vss V = (1 - v(sel1,vss))*(1 - v(sel0,vss))*v(vlo,vss) + v(sel1,vss)*(1 - v(sel0,vss))*v(vhi,vss)
+ + v(sel0,vss)*v(vpivot,vss)
Bforce vss vc I = (v(preset,vss) - v(vc,vss))/{ron}
+ * 0.5*(1 + tanh((v(cal,vss) - 0.5*v(vdd,vss))/(0.05*v(vdd,vss))))
.ends mssf
