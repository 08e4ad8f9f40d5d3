* Eight-phase interpolator on the ring at the loop's lock points
* No includes: signoff supplies the models and cells, and tools/run_deck.sh adds its own.

.param b3=0 b2=1 b1=0 b0=0 g3=0 g2=1 g1=0 g0=1 vcl=0.5047 ns1=0 ns0=0

* Supplies, the interpolator's apart
Vdd vdd 0 {vdd}
Vp8 vp8 0 {vdd}

* Reference through 1k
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

* Control voltage at the lock point through 1k onto the slave capacitor
Vvc vcsource 0 {vcl}
Rvc vcsource vc {1k*rscale}
Chold vc 0 {100f*cscale}
Cw_vc vc 0 {1f*cscale*wscale}

* Band and gain pins at the lock point
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Vg3 gain3 0 {g3*vdd}
Vg2 gain2 0 {g2*vdd}
Vg1 gain1 0 {g1*vdd}
Vg0 gain0 0 {g0*vdd}
* The ring's reference is held off and an ideal source gives its branch current, as in the ring deck
xring vdd 0 vc vpivot ivco band3 band2 band1 band0 gain3 gain2 gain1 gain0 p1 p2 p3 n1 n2 n3 0 ref ring
Ibranch vdd xring.dn {250u*cscale*vdd}

* Divider on p1 and n1 at the lock point's ratio
Vs1 nsel1 0 {ns1*vdd}
Vs0 nsel0 0 {ns0*vdd}
xdivider vdd 0 p1 n1 nsel1 nsel0 div div4 st0 st1 st2 divider
Cw_div div 0 {2f*cscale*wscale}
Cw_div4 div4 0 {2f*cscale*wscale}
Cw_st0 st0 0 {0.15f*cscale*wscale}
Cw_st1 st1 0 {0.15f*cscale*wscale}
Cw_st2 st2 0 {0.15f*cscale*wscale}

* Output buffer on p2 and n2
* The corrector is held, since only its input stage loads the ring.
Vdccen dccen 0 0
xoutbuf vdd 0 p2 n2 dccen clk_out clk_outb outbuf
Cw_clk_out clk_out 0 {10f*cscale*wscale}
Cw_clk_outb clk_outb 0 {10f*cscale*wscale}
Cl_clk_out clk_out 0 {20f*cscale}
Cl_clk_outb clk_outb 0 {20f*cscale}

* Interpolator on all six phases
xdut vp8 0 p1 p2 p3 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phase8

* Output wires and the sub-converters' switch drivers
Cw_ph0 ph0 0 {10f*cscale*wscale}
Cw_ph1 ph1 0 {10f*cscale*wscale}
Cw_ph2 ph2 0 {10f*cscale*wscale}
Cw_ph3 ph3 0 {10f*cscale*wscale}
Cw_ph4 ph4 0 {10f*cscale*wscale}
Cw_ph5 ph5 0 {10f*cscale*wscale}
Cw_ph6 ph6 0 {10f*cscale*wscale}
Cw_ph7 ph7 0 {10f*cscale*wscale}
Cl_ph0 ph0 0 {2f*cscale}
Cl_ph1 ph1 0 {2f*cscale}
Cl_ph2 ph2 0 {2f*cscale}
Cl_ph3 ph3 0 {2f*cscale}
Cl_ph4 ph4 0 {2f*cscale}
Cl_ph5 ph5 0 {2f*cscale}
Cl_ph6 ph6 0 {2f*cscale}
Cl_ph7 ph7 0 {2f*cscale}

* Phase wires
Cw_p1 p1 0 {1f*cscale*wscale}
Cw_p2 p2 0 {1f*cscale*wscale}
Cw_p3 p3 0 {1f*cscale*wscale}
Cw_n1 n1 0 {1f*cscale*wscale}
Cw_n2 n2 0 {1f*cscale*wscale}
Cw_n3 n3 0 {1f*cscale*wscale}

* Start every node from zero, as the ring deck does, with 1 mV between the sides of stage 1
.ic v(xring.rp1)=1m

.options method=trap abstol=1e-9 rshunt=1e12
.control
set num_threads=1

* Lock points of the model bench at tt: N, band, gain, vc
set names = ( f3 f4 f5 )
let ratio = vector(3)
let bandcode = vector(3)
let gaincode = vector(3)
let vclock = vector(3)
let ratio[0] = 12
let ratio[1] = 16
let ratio[2] = 20
let bandcode[0] = 4
let bandcode[1] = 9
let bandcode[2] = 12
let gaincode[0] = 5
let gaincode[1] = 4
let gaincode[2] = 5
let vclock[0] = 0.5047
let vclock[1] = 0.3770
let vclock[2] = 0.5081

foreach k 1 2 3
  set case = $names[$k]
  let i = $k - 1
  let band = bandcode[i]
  let gain = gaincode[i]
  let vcv = vclock[i]
  let n = ratio[i]
  let bit3 = floor(band/8)
  let bit2 = floor(band/4) - 2*bit3
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  let bit3 = floor(gain/8)
  let bit2 = floor(gain/4) - 2*bit3
  let bit1 = floor(gain/2) - 2*floor(gain/4)
  let bit0 = gain - 2*floor(gain/2)
  alterparam g3 = $&bit3
  alterparam g2 = $&bit2
  alterparam g1 = $&bit1
  alterparam g0 = $&bit0
  alterparam vcl = $&vcv
  let s1 = n eq 20
  let s0 = n eq 16
  alterparam ns1 = $&s1
  alterparam ns0 = $&s0
  reset
  echo "phase8: N = $&n, band $&band, gain $&gain, vc $&vcv V"
  tran 1p 13n 0 1p uic

  * Mean edge time of each output over 8 cycles from 9 ns
  * Cycle counts are even, because the divider loads alternate ring cycles.
  let half = v(vdd)[0]/2
  meas tran tstart when v(ph0)=$&half rise=1 td=9n
  meas tran tstop when v(ph0)=$&half rise=9 td=9n
  let period = (tstop - tstart)/8
  let tref = tstart - period/16
  let mean = vector(9)
  let duty = vector(8)
  foreach j 0 1 2 3 4 5 6 7
    let sum = 0
    let high = 0
    let cycle = 0
    foreach c 1 2 3 4 5 6 7 8
      meas tran trise when v(ph$j)=$&half rise=$c td=$&tref
      meas tran tfall when v(ph$j)=$&half fall=1 td=$&trise
      let sum = sum + trise - cycle*period
      let high = high + tfall - trise
      let cycle = cycle + 1
    end
    let mean[$j] = sum/8
    let duty[$j] = 100*high/8/period
  end
  let mean[8] = mean[0] + period
  let spacing = 1e12*(mean[1,8] - mean[0,7] - period/8)
  let spacing_err = vecmax(abs(spacing))
  let duty_err = vecmax(abs(duty - 50))
  let freq = 1e-9/period

  * Report the ring's own spacing errors, measured in the same way
  set ringnodes = ( p1 n2 p3 n1 p2 n3 )
  let ringmean = vector(7)
  meas tran tring when v(p1)=$&half rise=1 td=$&tstart
  let tref = tring - period/12
  foreach j 1 2 3 4 5 6
    let sum = 0
    let cycle = 0
    foreach c 1 2 3 4 5 6 7 8
      meas tran trise when v($ringnodes[$j])=$&half rise=$c td=$&tref
      let sum = sum + trise - cycle*period
      let cycle = cycle + 1
    end
    let ringmean[$j - 1] = sum/8
  end
  let ringmean[6] = ringmean[0] + period
  let ringspacing = 1e12*(ringmean[1,6] - ringmean[0,5] - period/6)
  echo "phase8: ring spacing errors in ps $&ringspacing"

  * Power of the interpolator's own supply
  meas tran ip8 avg i(vp8) from=$&tstart to=$&tstop
  let power = -1e6*ip8*v(vp8)[0]
  echo "phase8: spacing errors in ps $&spacing"
  echo "phase8: duty cycles in % $&duty"
  echo "freq_ghz_$case = $&freq"
  echo "spacing_err_ps_$case = $&spacing_err"
  echo "duty_err_pct_$case = $&duty_err"
  echo "power_uw_$case = $&power"

  * Judge against the converter's limits and the lock point's frequency
  * The codes are the lock points at tt, so the frequency check holds at tt alone.
  let target = n/4
  let check_freq = abs(freq - target) lt 0.05*target
  let check_spacing = spacing_err le 1.0
  let check_duty = duty_err le 2.0
  let check_power = power lt 1000
  echo "check_freq_$case = $&check_freq"
  echo "check_spacing_$case = $&check_spacing"
  echo "check_duty_$case = $&check_duty"
  echo "check_power_$case = $&check_power"
  destroy all
end
.endc
.end
