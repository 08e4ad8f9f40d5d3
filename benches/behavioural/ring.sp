* Behavioural ring oscillator
.subckt ring vdd vss vc vpivot ivco band3 band2 band1 band0 gain3 gain2 gain1 gain0 p1 p2 p3 n1 n2 n3 en ref
+ params: fmin=2.29e9 fmax=5.98e9 kr=0.287 edge=15p

* Decode codes
Bband band vss V = 8*u(v(band3,vss)-v(vdd,vss)/2) + 4*u(v(band2,vss)-v(vdd,vss)/2)
+ + 2*u(v(band1,vss)-v(vdd,vss)/2) + u(v(band0,vss)-v(vdd,vss)/2)
Bgain gain vss V = 8*u(v(gain3,vss)-v(vdd,vss)/2) + 4*u(v(gain2,vss)-v(vdd,vss)/2)
+ + 2*u(v(gain1,vss)-v(vdd,vss)/2) + u(v(gain0,vss)-v(vdd,vss)/2)

* Frequency in GHz
* The band steps are geometric from fmin to fmax, and the gain at code 8 is kr per volt of vc.
Bfreq freq vss V = 1e-9*{fmin}*pow({fmax}/{fmin}, v(band,vss)/15)
+ * max(0.1, 1 + {kr}*(0.5 + v(gain,vss)/16)*(v(vc,vss) - v(vpivot,vss)))

* Quadrature oscillator
* The x and y nodes hold cos and sin of the phase on 1 pF each, and the amplitude is pulled to 1 V.
Cx x vss 1p
Cy y vss 1p
Bx vss x I = 1p*(-6.283185307e9*v(freq,vss)*v(y,vss) + 2e9*(1 - v(x,vss)**2 - v(y,vss)**2)*v(x,vss))
By vss y I = 1p*(6.283185307e9*v(freq,vss)*v(x,vss) + 2e9*(1 - v(x,vss)**2 - v(y,vss)**2)*v(y,vss))

* Start from 1 mV on x
* The zero state is an equilibrium that the operating point finds, so x is held 1 mV off it there.
.ic v(x)=1m

* Phases 60 degrees apart
Bs1 s1 vss V = v(y,vss)/max(0.05, sqrt(v(x,vss)**2 + v(y,vss)**2))
Bs2 s2 vss V = (0.5*v(y,vss) - 0.8660254*v(x,vss))/max(0.05, sqrt(v(x,vss)**2 + v(y,vss)**2))
Bs3 s3 vss V = (-0.5*v(y,vss) - 0.8660254*v(x,vss))/max(0.05, sqrt(v(x,vss)**2 + v(y,vss)**2))

* Square the phases
* The tanh slope scales with the frequency, so each 10-90% edge lasts edge at every band.
Bslope slope vss V = 2.197/(6.283185307e9*{edge}*max(0.1, v(freq,vss)))
Bp1 p1 vss V = 0.5*v(vdd,vss)*(1 + tanh(v(slope,vss)*v(s1,vss)))
Bp2 p2 vss V = 0.5*v(vdd,vss)*(1 + tanh(v(slope,vss)*v(s2,vss)))
Bp3 p3 vss V = 0.5*v(vdd,vss)*(1 + tanh(v(slope,vss)*v(s3,vss)))
Bn1 n1 vss V = 0.5*v(vdd,vss)*(1 - tanh(v(slope,vss)*v(s1,vss)))
Bn2 n2 vss V = 0.5*v(vdd,vss)*(1 - tanh(v(slope,vss)*v(s2,vss)))
Bn3 n3 vss V = 0.5*v(vdd,vss)*(1 - tanh(v(slope,vss)*v(s3,vss)))

* Bias current load
* This stands in for the diode-connected mirror device, so the bias sink sees a plausible drain voltage.
Rivco vdd ivco {6k*rscale}
.ends ring
