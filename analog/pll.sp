* Sampling clock multiplier, top level
.subckt pll vdd vss ref en nsel1 nsel0 band3 band2 band1 band0 gain3 gain2 gain1 gain0
+ cal calsel1 calsel0 dccen clk_out clk_outb div div4 vc hit ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* Reference-timed bias and presets
xbias vdd vss en ref ipd ivco vlo vpivot vhi bias

* Detector and sampling filter
xpd vdd vss ref phe php ipd vs hit pd
xmssf vdd vss vs vc pht phtb cal calsel1 calsel0 vlo vpivot vhi mssf

* Oscillator
xring vdd vss vc vpivot ivco band3 band2 band1 band0 gain3 gain2 gain1 gain0 p1 p2 p3 n1 n2 n3 en ref ring

* Divider and phase decoder
xdivider vdd vss p1 n1 nsel1 nsel0 div div4 st0 st1 st2 divider
xnocgen vdd vss div st0 st1 st2 phe php pht phtb nocgen

* Output buffer with duty-cycle corrector
xoutbuf vdd vss p2 n2 dccen clk_out clk_outb outbuf

* Eight sampling phases for the interleaved converter
xphase8 vdd vss p1 p2 p3 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phase8

* Long-net wire loads
cw_p1 p1 vss {1f*cscale*wscale}
cw_p2 p2 vss {1f*cscale*wscale}
cw_p3 p3 vss {1f*cscale*wscale}
cw_n1 n1 vss {1f*cscale*wscale}
cw_n2 n2 vss {1f*cscale*wscale}
cw_n3 n3 vss {1f*cscale*wscale}
cw_vc vc vss {1f*cscale*wscale}
cw_vs vs vss {1f*cscale*wscale}
cw_ipd ipd vss {1f*cscale*wscale}
cw_ivco ivco vss {1f*cscale*wscale}
cw_div div vss {2f*cscale*wscale}
cw_div4 div4 vss {2f*cscale*wscale}
cw_clk_out clk_out vss {10f*cscale*wscale}
cw_clk_outb clk_outb vss {10f*cscale*wscale}
cw_ph0 ph0 vss {10f*cscale*wscale}
cw_ph1 ph1 vss {10f*cscale*wscale}
cw_ph2 ph2 vss {10f*cscale*wscale}
cw_ph3 ph3 vss {10f*cscale*wscale}
cw_ph4 ph4 vss {10f*cscale*wscale}
cw_ph5 ph5 vss {10f*cscale*wscale}
cw_ph6 ph6 vss {10f*cscale*wscale}
cw_ph7 ph7 vss {10f*cscale*wscale}

* Local-net wire loads
cw_vlo vlo vss {0.15f*cscale*wscale}
cw_vpivot vpivot vss {0.15f*cscale*wscale}
cw_vhi vhi vss {0.15f*cscale*wscale}
cw_phe phe vss {0.15f*cscale*wscale}
cw_php php vss {0.15f*cscale*wscale}
cw_pht pht vss {0.15f*cscale*wscale}
cw_phtb phtb vss {0.15f*cscale*wscale}
cw_st0 st0 vss {0.15f*cscale*wscale}
cw_st1 st1 vss {0.15f*cscale*wscale}
cw_st2 st2 vss {0.15f*cscale*wscale}
.ends pll
