* Ring oscillator at one band, gain code and vc
.include header.spice
.include cells.spice

* Operating point, tools/ring_sweep.py rewrites this line
.param band=8 gain=8 vcfrac=0.6

* Supplies, the loads on their own rail so the ring power stands alone
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vss vss 0 0

* Bias stand-in: Ivco sink, vpivot from a ladder tap, vc from a source
Iivco ivco vss 50u
Vtap tap vss {0.6*vdd}
Rtap tap vpivot {20k*rscale}
Vvc vc vss {vcfrac*vdd}

* Codes
Vband3 band3 vss {vdd*(floor(band/8)-2*floor(band/16))}
Vband2 band2 vss {vdd*(floor(band/4)-2*floor(band/8))}
Vband1 band1 vss {vdd*(floor(band/2)-2*floor(band/4))}
Vband0 band0 vss {vdd*(band-2*floor(band/2))}
Vgain3 gain3 vss {vdd*(floor(gain/8)-2*floor(gain/16))}
Vgain2 gain2 vss {vdd*(floor(gain/4)-2*floor(gain/8))}
Vgain1 gain1 vss {vdd*(floor(gain/2)-2*floor(gain/4))}
Vgain0 gain0 vss {vdd*(gain-2*floor(gain/2))}

xring vdd vss vc vpivot ivco band3 band2 band1 band0 gain3 gain2 gain1 gain0 p1 p2 p3 n1 n2 n3 ring

* Divider first stage on p1, the same stage as an equal load on n1
xload1 vload vss p1 div1 divider_tspc
xload2 vload vss n1 div2 divider_tspc

* Output buffer input stage on p2, the same gate load on n2
Nop2n out2 p2 vss vss nmos_lvt l=20n nfin=2
Nop2p out2 p2 vload vload pmos_lvt l=20n nfin=3
Non2n outb2 n2 vss vss nmos_lvt l=20n nfin=2
Non2p outb2 n2 vload vload pmos_lvt l=20n nfin=3

* Wires
Cw_p1 p1 vss {1f*cscale*wscale}
Cw_p2 p2 vss {1f*cscale*wscale}
Cw_p3 p3 vss {1f*cscale*wscale}
Cw_n1 n1 vss {1f*cscale*wscale}
Cw_n2 n2 vss {1f*cscale*wscale}
Cw_n3 n3 vss {1f*cscale*wscale}
Cw_vc vc vss {1f*cscale*wscale}
Cw_ivco ivco vss {1f*cscale*wscale}
Cw_vpivot vpivot vss {0.15f*cscale*wscale}
Cw_div1 div1 vss {0.15f*cscale*wscale}
Cw_div2 div2 vss {0.15f*cscale*wscale}
Cw_out2 out2 vss {2f*cscale*wscale}
Cw_outb2 outb2 vss {2f*cscale*wscale}

* Kick one ring node so the run does not wait on the balanced start
* An .ic here upsets the operating point at some bands, so a short charge pulse is used
Ikick vss xring.rp1 pulse(0 200u 10p 10p 10p 40p)

.options method=trap
.control
set num_threads=1
tran 2p 4.4n 0 2p
let supply=v(vdd)[0]
let half=supply/2
meas tran t0 when v(p1)=$&half rise=1 td=1.2n
meas tran t4 when v(p1)=$&half rise=5 td=1.2n
let freq_ghz=4/(t4-t0)/1e9
meas tran idd avg i(vdd) from=t0 to=t4
let power_mw=-idd*supply*1e3
meas tran p1max max v(p1) from=t0 to=t4
meas tran p1min min v(p1) from=t0 to=t4
meas tran ringmax max v(xring.rp1) from=t0 to=t4
meas tran ringmin min v(xring.rp1) from=t0 to=t4
meas tran vbot avg v(xring.vbot) from=t0 to=t4
let swing_out=(p1max-p1min)/supply
let swing_ring=(ringmax-ringmin)/supply
echo "freq_ghz = $&freq_ghz"
echo "power_mw = $&power_mw"
echo "swing_out = $&swing_out"
echo "swing_ring = $&swing_ring"
.endc
.end
