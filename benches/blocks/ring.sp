* Ring oscillator at band 8, gain 8, vc at vpivot, on the real bias
.include header.spice
.include cells.spice

* Supply
Vdd vdd 0 {vdd}

* Reference through 1k
* An inverter pair here stopped the operating point at ff on its middle node.
Vref refs 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rref refs ref {1k*rscale}
Cw_ref ref 0 {1f*cscale*wscale}

* Bias as in the top level
xbias vdd 0 vdd ref ipd ivco vlo vpivot vhi bias
Cw_ipd ipd 0 {1f*cscale*wscale}
Cw_ivco ivco 0 {1f*cscale*wscale}
Cw_vlo vlo 0 {0.15f*cscale*wscale}
Cw_vpivot vpivot 0 {0.15f*cscale*wscale}
Cw_vhi vhi 0 {0.15f*cscale*wscale}

* Control voltage at 0.6 vdd through 1k onto the slave capacitor
Vvc vcsource 0 {0.6*vdd}
Rvc vcsource vc {1k*rscale}
Chold vc 0 {100f*cscale}
Cw_vc vc 0 {1f*cscale*wscale}

* Band 8, gain 8
* The ring's reference is held off and an ideal source gives its branch current, Csc*fref*vdd/2,
* because the switched reference takes about 1 us to settle from zero. The ring bench runs the real one.
xring vdd 0 vc vpivot ivco vdd 0 0 0 vdd 0 0 0 p1 p2 p3 n1 n2 n3 0 ref ring
Ibranch vdd xring.dn {250u*cscale*vdd}

* Divider input on p1, its balance load on n1
xfirst vdd 0 p1 st0 divider_tspc
xsecond vdd 0 st0 st1 divider_tspc
Cbal n1 0 {0.37f*cscale}
Cw_st0 st0 0 {0.15f*cscale*wscale}
Cw_st1 st1 0 {0.15f*cscale*wscale}

* Buffer input on p2, the same gate load on n2
Nbufn a0 p2 0 0 nmos_lvt l=20n nfin=2 $ as the buffer's input stage
Nbufp a0 p2 vdd vdd pmos_lvt l=20n nfin=3 $ as the buffer's input stage
Ndumn b0 n2 0 0 nmos_lvt l=20n nfin=2 $ gate area of the buffer's dummy
Ndump b0 n2 vdd vdd pmos_lvt l=20n nfin=3 $ gate area of the buffer's dummy
Cw_a0 a0 0 {0.15f*cscale*wscale}
Cw_b0 b0 0 {0.15f*cscale*wscale}

* Phase wires
Cw_p1 p1 0 {1f*cscale*wscale}
Cw_p2 p2 0 {1f*cscale*wscale}
Cw_p3 p3 0 {1f*cscale*wscale}
Cw_n1 n1 0 {1f*cscale*wscale}
Cw_n2 n2 0 {1f*cscale*wscale}
Cw_n3 n3 0 {1f*cscale*wscale}

* Start every node from zero, because the operating point of the ring with the bias fails
* The bias starts itself, and the ring from 1 mV between the sides of stage 1. With uic, ngspice
* keeps an .ic only on a node with a capacitor of its own, as rp1 has.
.ic v(xring.rp1)=1m

* Steps of 4.5 ps stalled Newton at ff during start-up
.options method=trap abstol=1e-9 rshunt=1e12
.control
set num_threads=1
tran 1p 8n 0 2p uic

* Measure four cycles after 5.5 ns, an even count because the divider loads alternate cycles
let supply=v(vdd)[0]
let half=supply/2
meas tran t0 when v(p1)=$&half rise=1 td=5.5n
meas tran t4 when v(p1)=$&half rise=5 td=5.5n
meas tran p1max max v(p1) from=5.5n to=8n
meas tran p1min min v(p1) from=5.5n to=8n
meas tran vpivot avg v(vpivot) from=5.5n to=8n
meas tran ivco avg v(ivco) from=5.5n to=8n
let freq_ghz=4/(t4-t0)/1e9
let swing_out=(p1max-p1min)/supply

* Judge against the search's reach: band 8 at vpivot must lie between 3 and 6 GHz
let check_oscillates=swing_out gt 0.9
let check_frequency=(freq_ghz gt 3.0) and (freq_ghz lt 6.0)
echo "freq_ghz = $&freq_ghz"
echo "swing_out = $&swing_out"
echo "vpivot = $&vpivot"
echo "ivco = $&ivco"
echo "check_oscillates = $&check_oscillates"
echo "check_frequency = $&check_frequency"
.endc
.end
