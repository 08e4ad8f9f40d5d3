Divider and phase generator at 3, 4 and 5 GHz
.include header.spice
.include cells.spice

.param fck=4g nsel1v=0 nsel0v=1 ia=1 ib=1 ic=1
.csparam vh={vdd/2}
.csparam vsup={vdd}

* Supply each block apart
Vdiv vddd 0 {vdd}
Vnoc vddn 0 {vdd}
Vclk vddc 0 {vdd}

* Drive a differential ring clock with real edges through 50 ohm and two inverters
* The 100 fF at each source rounds the pulse corners, where ASAP7 at ff otherwise stalls the time step.
Vp cks_p 0 pulse(0 {vdd} 100p 18p 18p {0.5/fck-18p} {1/fck})
Rsp cks_p cks_pr 50
Csp cks_pr 0 100f
Vn cks_n 0 pulse({vdd} 0 100p 18p 18p {0.5/fck-18p} {1/fck})
Rsn cks_n cks_nr 50
Csn cks_nr 0 100f
xbp1 cks_pr ckp1 vddc 0 bench_inv
xbp2 ckp1 ckp vddc 0 bench_inv
xbn1 cks_nr ckn1 vddc 0 bench_inv
xbn2 ckn1 ckn vddc 0 bench_inv
Cw_ckp ckp 0 {1f*cscale*wscale}
Cw_ckn ckn 0 {1f*cscale*wscale}
Cw_ckp1 ckp1 0 {0.3f*cscale*wscale}
Cw_ckn1 ckn1 0 {0.3f*cscale*wscale}

* Select the ratio
Vs1 nsel1 0 {nsel1v*vdd}
Vs0 nsel0 0 {nsel0v*vdd}

* Connect the blocks under test
xdivider vddd 0 ckp ckn nsel1 nsel0 div div4 st0 st1 st2 divider
xnocgen vddn 0 div st0 st1 st2 phe php pht phtb nocgen

* Load as at the top level, plus the next stages
Cw_st0 st0 0 {0.15f*cscale*wscale}
Cw_st1 st1 0 {0.15f*cscale*wscale}
Cw_st2 st2 0 {0.15f*cscale*wscale}
Cw_div div 0 {2f*cscale*wscale}
Cw_div4 div4 0 {2f*cscale*wscale}
xldiv div ldiv vddc 0 bench_inv
xldiv4 div4 ldiv4 vddc 0 bench_inv
Cl_phe phe 0 {2f*cscale+0.15f*cscale*wscale}
Cl_php php 0 {3f*cscale+0.15f*cscale*wscale}
Cl_pht pht 0 {1.5f*cscale+0.15f*cscale*wscale}
Cl_phtb phtb 0 {1.5f*cscale+0.15f*cscale*wscale}

.subckt bench_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
.ends bench_inv

* Start two st1 periods before a count
* The operating point holds these nodes, since the clock sits at a rail and leaves the TSPC stages
* without a DC path (the divider alone has no operating point at ff).
.ic v(ckp1)={vdd} v(ckp)=0 v(ckn1)=0 v(ckn)={vdd}
.ic v(st0)=0 v(st1)=0 v(xdivider.xfirst.lat)={vdd} v(xdivider.xsecond.lat)={vdd}
.ic v(xdivider.xfirst.pre)={vdd} v(xdivider.xsecond.pre)={vdd}
.ic v(xdivider.a)={ia*vdd} v(xdivider.ab)={(1-ia)*vdd} v(xdivider.b)={ib*vdd} v(xdivider.bb)={(1-ib)*vdd}
.ic v(div)={ic*vdd} v(st2)={(1-ic)*vdd}

.options method=trap
.control
set num_threads=1
compose nlist values 12 16 20
compose flist values 3e9 4e9 5e9
compose s1list values 0 0 1
compose s0list values 0 1 0
compose alist values 0 1 0
let k = 0
while k < 3
  let nexp = nlist[k]
  let f = flist[k]
  let s1 = s1list[k]
  let s0 = s0list[k]
  let a0 = alist[k]
  set tag = n$&nexp
  alterparam fck = $&f
  alterparam nsel1v = $&s1
  alterparam nsel0v = $&s0
  alterparam ia = $&a0
  reset
  echo "nocgen: N = $&nexp at $&f Hz"
  let tstop = (8 + 3.3 * nexp) / f
  tran 1p $&tstop 0 1p
  let tck = 1 / f

  * Clear the results, since a failed meas keeps its old value
  let td0 = -1
  let td1 = -1
  let td2 = -1
  let te1 = -1
  let tef = -1
  let ttr = -1
  let ttf = -1
  let tpr = -1
  let tpf = -1
  let te2 = -1
  let tckr = -1
  let pht_max = -1
  let phtb_min = -1

  * Skip the first count, then count ckp rising edges over the next one
  * The phases are taken from 0.4 ring cycles before div, since phe can rise first.
  meas tran td0 when v(div)=$&vh rise=1
  let tfrom = td0 + 10p
  meas tran td1 when v(div)=$&vh rise=1 td=$&tfrom
  let tfrom = td1 + 10p
  meas tran td2 when v(div)=$&vh rise=1 td=$&tfrom
  let npt = length(time)
  let above = v(ckp) gt vh
  let rising = (above[1,npt-1] - above[0,npt-2]) gt 0.5
  let inside = (time[1,npt-1] gt td1) * (time[1,npt-1] le td2)
  let ratio = mean(rising * inside) * (npt - 1)

  * Find the phase edges within that count
  let tfrom = td1 - 0.4 * tck
  meas tran te1 when v(phe)=$&vh rise=1 td=$&tfrom
  meas tran tef when v(phe)=$&vh fall=1 td=$&te1
  meas tran ttr when v(pht)=$&vh rise=1 td=$&tef
  meas tran ttf when v(pht)=$&vh fall=1 td=$&ttr
  meas tran tpr when v(php)=$&vh rise=1 td=$&ttf
  meas tran tpf when v(php)=$&vh fall=1 td=$&tpr
  meas tran te2 when v(phe)=$&vh rise=1 td=$&tpf
  let tfrom = te2 - tck
  meas tran tckr when v(ckp)=$&vh rise=1 td=$&tfrom

  * Count phase edges and measure runts around the count start
  let ephe = mean(((v(phe)[1,npt-1] gt vh) - (v(phe)[0,npt-2] gt vh) gt 0.5) * inside) * (npt - 1)
  let epht = mean(((v(pht)[1,npt-1] gt vh) - (v(pht)[0,npt-2] gt vh) gt 0.5) * inside) * (npt - 1)
  let ephtb = mean(((v(phtb)[0,npt-2] gt vh) - (v(phtb)[1,npt-1] gt vh) gt 0.5) * inside) * (npt - 1)
  let ephp = mean(((v(php)[1,npt-1] gt vh) - (v(php)[0,npt-2] gt vh) gt 0.5) * inside) * (npt - 1)
  let tfrom = tpf - 30p
  let tto = te2 + 100p
  meas tran pht_max max v(pht) from=$&tfrom to=$&tto
  meas tran phtb_min min v(phtb) from=$&tfrom to=$&tto

  * Average the supply currents over the whole count
  meas tran idiv avg i(Vdiv) from=$&td1 to=$&td2
  meas tran inoc avg i(Vnoc) from=$&td1 to=$&td2

  * Report the figures
  let valid = (td2 gt 0) * (te1 gt 0) * (tef gt 0) * (ttr gt 0) * (ttf gt 0) * (tpr gt 0) * (tpf gt 0) * (te2 gt 0) * (tckr gt 0) * (pht_max gt -1) * (phtb_min gt -1)
  let phe_ns = (tef - te1) * 1e9
  let phe_cycles = (tef - te1) / tck
  let pht_ps = (ttf - ttr) * 1e12
  let php_ps = (tpf - tpr) * 1e12
  let gap_phe_pht_ps = (ttr - tef) * 1e12
  let gap_pht_php_ps = (tpr - ttf) * 1e12
  let gap_php_phe_ps = (te2 - tpf) * 1e12
  let delay_ckp_phe_ps = (te2 - tckr) * 1e12
  let pdiv_uw = -idiv * vsup * 1e6
  let pnoc_uw = -inoc * vsup * 1e6
  echo {$tag}_valid = $&valid
  echo {$tag}_ratio = $&ratio
  echo {$tag}_phe_edges = $&ephe
  echo {$tag}_pht_edges = $&epht
  echo {$tag}_phtb_edges = $&ephtb
  echo {$tag}_php_edges = $&ephp
  let runt_pht_mv = pht_max * 1000
  let runt_phtb_mv = (vsup - phtb_min) * 1000
  echo {$tag}_runt_pht_mv = $&runt_pht_mv
  echo {$tag}_runt_phtb_mv = $&runt_phtb_mv
  echo {$tag}_phe_ns = $&phe_ns
  echo {$tag}_phe_cycles = $&phe_cycles
  echo {$tag}_pht_ps = $&pht_ps
  echo {$tag}_php_ps = $&php_ps
  echo {$tag}_gap_phe_pht_ps = $&gap_phe_pht_ps
  echo {$tag}_gap_pht_php_ps = $&gap_pht_php_ps
  echo {$tag}_gap_php_phe_ps = $&gap_php_phe_ps
  echo {$tag}_delay_ckp_phe_ps = $&delay_ckp_phe_ps
  let open_from_div_ps = (te1 - td1) * 1e12
  let close_from_div_ps = (tef - td1) * 1e12
  let pht_end_from_div_ps = (ttf - td1) * 1e12
  echo {$tag}_phe_open_from_div_ps = $&open_from_div_ps
  echo {$tag}_phe_close_from_div_ps = $&close_from_div_ps
  echo {$tag}_pht_end_from_div_ps = $&pht_end_from_div_ps
  echo {$tag}_divider_uw = $&pdiv_uw
  echo {$tag}_nocgen_uw = $&pnoc_uw

  * Judge the count, the window and the gaps
  let gaps = vector(3)
  let gaps[0] = gap_phe_pht_ps
  let gaps[1] = gap_pht_php_ps
  let gaps[2] = gap_php_phe_ps
  let gap_min_ps = vecmin(gaps)
  echo {$tag}_gap_min_ps = $&gap_min_ps
  let check_count = valid * (abs(ratio - nexp) lt 0.5)
  let check_edges = (abs(ephe - 1) lt 0.5) * (abs(epht - 1) lt 0.5) * (abs(ephtb - 1) lt 0.5) * (abs(ephp - 1) lt 0.5) * (runt_pht_mv lt 0.1 * vsup * 1000) * (runt_phtb_mv lt 0.1 * vsup * 1000)
  let check_window = valid * (phe_ns ge 3.2)
  let check_gaps = valid * (gap_min_ps ge 30)
  echo check_{$tag}_count = $&check_count
  echo check_{$tag}_edges = $&check_edges
  echo check_{$tag}_window = $&check_window
  echo check_{$tag}_gaps = $&check_gaps
  let k = k + 1
end
.endc
.end
