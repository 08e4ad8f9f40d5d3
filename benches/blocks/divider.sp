Divider ratio over the band range and from any start state
.include header.spice
.include cells.spice

.param fck=4g nsel1v=0 nsel0v=1 ia=1 ib=1 ic=1 i0=0 i1=0
.csparam vh={vdd/2}
.csparam vsup={vdd}

* Supply the divider apart from the bench
Vclk vddc 0 {vdd}
Vdiv vddd 0 {vdd}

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

* Load the divider with the phase generator
xdivider vddd 0 ckp ckn nsel1 nsel0 div div4 st0 st1 st2 divider
xnocgen vddd 0 div st0 st1 st2 phe php pht phtb nocgen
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

* Set the start state of both toggles and the counter flops
* The run starts from these values (uic), since the operating point fails at ff.
.ic v(ckp1)={vdd} v(ckp)=0 v(ckn1)=0 v(ckn)={vdd}
.ic v(st0)={i0*vdd} v(st1)={i1*vdd} v(xdivider.xfirst.lat)={(1-i0)*vdd} v(xdivider.xsecond.lat)={(1-i1)*vdd}
.ic v(xdivider.xfirst.pre)={vdd} v(xdivider.xsecond.pre)={(1-i0)*vdd}
.ic v(xdivider.a)={ia*vdd} v(xdivider.ab)={(1-ia)*vdd} v(xdivider.b)={ib*vdd} v(xdivider.bb)={(1-ib)*vdd}
.ic v(div)={ic*vdd} v(st2)={(1-ic)*vdd}

.options method=trap
.control
set num_threads=1

* Cover the ring's whole range at this corner, with 5 % over its fastest band at vhi
* The band search meets less than this, so every count the calibration makes is inside it.
* ff_hot shares ff's supply, and its band 15 reaches 9.894 GHz at vhi (ring bench at ff_hot).
let ftop = 7.5e9
if vsup gt 0.72
  let ftop = 9.8e9
  if $temp gt 50
    let ftop = 10.4e9
  end
end
if vsup lt 0.68
  let ftop = 6e9
end

* List the cases, band ends at every code, then every unused counter state at 5 GHz
compose flist values 2e9 2e9 2e9 2e9 0 0 0 0 5e9 5e9 5e9 5e9 5e9 5e9 5e9 5e9 5e9 5e9 5e9 5e9
compose s1list values 0 0 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 1 1 1
compose s0list values 0 1 0 1 0 1 0 1 0 0 0 0 0 1 1 1 1 0 0 0
compose alist values 0 1 0 1 0 1 0 1 0 0 0 1 1 0 0 1 1 0 1 1
compose blist values 1 1 1 1 1 1 1 1 0 0 1 0 1 0 1 0 1 1 0 1
compose clist values 1 1 1 1 1 1 1 1 0 1 0 1 0 0 1 0 0 0 0 0
compose st0list values 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1
compose st1list values 0 0 0 0 0 0 0 0 0 0 1 1 0 0 1 1 0 0 1 1
let ncase = length(flist)
let bad = 0
let k = 0
while k < ncase
  let f = flist[k]
  if f eq 0
    let f = ftop
  end
  let s1 = s1list[k]
  let s0 = s0list[k]
  let nexp = 12 + 4 * s0 + 8 * s1 * (1 - s0)
  let a0 = alist[k]
  let b0 = blist[k]
  let c0 = clist[k]
  let t0 = st0list[k]
  let t1 = st1list[k]
  alterparam fck = $&f
  alterparam nsel1v = $&s1
  alterparam nsel0v = $&s0
  alterparam ia = $&a0
  alterparam ib = $&b0
  alterparam ic = $&c0
  alterparam i0 = $&t0
  alterparam i1 = $&t1
  reset
  let tstop = (20 + 3 * nexp) / f
  tran 2p $&tstop 0 2p uic

  * Count ckp rising edges over the last two counts
  let td1 = -1
  let td2 = -1
  let td3 = -1
  let tfrom = 16 / f
  meas tran td1 when v(div)=$&vh rise=1 td=$&tfrom
  let tfrom = td1 + 10p
  meas tran td2 when v(div)=$&vh rise=1 td=$&tfrom
  let tfrom = td2 + 10p
  meas tran td3 when v(div)=$&vh rise=1 td=$&tfrom
  let npt = length(time)
  let above = v(ckp) gt vh
  let rising = (above[1,npt-1] - above[0,npt-2]) gt 0.5
  let tnext = time[1,npt-1]
  let first = mean(rising * (tnext gt td1) * (tnext le td2)) * (npt - 1)
  let second = mean(rising * (tnext gt td2) * (tnext le td3)) * (npt - 1)
  let valid = (td1 gt 0) * (td2 gt td1) * (td3 gt td2)
  let pass = valid * (abs(first - nexp) lt 0.5) * (abs(second - nexp) lt 0.5)
  let bad = bad + 1 - pass
  let fghz = f / 1e9
  echo "divider: case $&k, $&fghz GHz, nsel $&s1$&s0, start a b c = $&a0 $&b0 $&c0, st0 st1 = $&t0 $&t1"
  set tag = case$&k
  echo {$tag}_ratio = $&first
  echo {$tag}_ratio_next = $&second
  echo {$tag}_pass = $&pass
  let k = k + 1
end
let ftop_ghz = ftop / 1e9
echo ftop_ghz = $&ftop_ghz
echo failed_cases = $&bad
let check_ratio = bad eq 0
echo check_ratio = $&check_ratio
.endc
.end
