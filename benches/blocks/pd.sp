* Phase detector bench: Ipd against vs, capacitance at vs, hit cases, power
.include header.spice
.include cells.spice
.options method=trap

* Power each instance separately
vdd_bench vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vdd_dc vdd_dc 0 {vdd}

* Buffer every clock through two inverters
.subckt bench_buffer in out vdd vss
Nfirst_n mid in vss vss nmos_lvt l=20n nfin=2
Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=3
Nsecond_n out mid vss vss nmos_lvt l=20n nfin=4
Nsecond_p out mid vdd vdd pmos_lvt l=20n nfin=6
Cw_mid mid vss {0.15f*cscale*wscale}
.ends bench_buffer

* Drive the phases at N = 16: pht 0.03 to 0.22 ns, php 0.28 to 0.47 ns, phe 0.5 to 4 ns
vphe_src phe_src 0 pulse(0 {vdd} 0.5n 20p 20p 3.48n 4n)
vphp_src php_src 0 pulse(0 {vdd} 0.28n 20p 20p 0.17n 4n)
xphe_buffer phe_src phe vdd 0 bench_buffer
xphp_buffer php_src php vdd 0 bench_buffer

* Drive the reference, one case a cycle
* Cycles 0, 1, 4 and 9 have their edge 1.6 ns into the window. Cycle 2 has it in php, before the
* window. Cycle 3 has none in its window, the edge falls in the next pht. Cycles 5 and 6 have it
* 30 ps inside the window's rising and falling edges, cycles 7 and 8 30 ps outside them.
vref_cases ref_src 0 pwl(
+ 0n 0 2.100n 0 2.120n {vdd} 2.400n {vdd} 2.420n 0 6.100n 0
+ 6.120n {vdd} 6.400n {vdd} 6.420n 0 8.380n 0 8.400n {vdd} 8.680n {vdd}
+ 8.700n 0 16.100n 0 16.120n {vdd} 16.400n {vdd} 16.420n 0 18.100n 0
+ 18.120n {vdd} 18.400n {vdd} 18.420n 0 20.540n 0 20.560n {vdd} 20.840n {vdd}
+ 20.860n 0 27.980n 0 28.000n {vdd} 28.280n {vdd} 28.300n 0 28.480n 0
+ 28.500n {vdd} 28.780n {vdd} 28.800n 0 36.040n 0 36.060n {vdd} 36.340n {vdd}
+ 36.360n 0 38.100n 0 38.120n {vdd} 38.400n {vdd} 38.420n 0 )
xref_buffer ref_src ref vdd 0 bench_buffer

* Hold the Ipd mirror gate as the bias does
* An ideal Ipd/8 flows into a copy of the bias sink stack, and a high-gain source holds its drain at vdd/2.
* The source is bounded at 0.6 V, because gate tunnelling at higher gate voltages feeds the drain and
* gives the operating point a false solution.
vhalf half 0 {vdd/2}
iref vdd xr {vdd/2*250e6*50e-15*cscale}
Nsink1 xr gsink sink_1 0 nmos_lvt l=160n nfin=128
Nsink2 sink_1 gsink sink_2 0 nmos_lvt l=160n nfin=128
Nsink3 sink_2 gsink sink_3 0 nmos_lvt l=160n nfin=128
Nsink4 sink_3 gsink sink_4 0 nmos_lvt l=160n nfin=128
Nsink5 sink_4 gsink sink_5 0 nmos_lvt l=160n nfin=128
Nsink6 sink_5 gsink sink_6 0 nmos_lvt l=160n nfin=128
Nsink7 sink_6 gsink sink_7 0 nmos_lvt l=160n nfin=128
Nsink8 sink_7 gsink sink_8 0 nmos_lvt l=160n nfin=128
Nsink9 sink_8 gsink sink_9 0 nmos_lvt l=160n nfin=128
Nsink10 sink_9 gsink sink_10 0 nmos_lvt l=160n nfin=128
Nsink11 sink_10 gsink sink_11 0 nmos_lvt l=160n nfin=128
Nsink12 sink_11 gsink sink_12 0 nmos_lvt l=160n nfin=128
Nsink13 sink_12 gsink sink_13 0 nmos_lvt l=160n nfin=128
Nsink14 sink_13 gsink sink_14 0 nmos_lvt l=160n nfin=128
Nsink15 sink_14 gsink sink_15 0 nmos_lvt l=160n nfin=128
Nsink16 sink_15 gsink 0 0 nmos_lvt l=160n nfin=128
bsink gsink 0 v = max(0, min(0.6, 0.3 + 50*(v(xr) - v(half))))
* Make the drain capacitance 100 pF, so the servo has one dominant pole. With 1 pF the loop rang up
* from numerical noise at ff (-40 C) and had its gate swinging between its bounds by 35 ns.
cxr xr 0 100p
rgate gsink ipd 1k

* Place the detector on a sampling capacitor
xpd vdd_pd 0 ref phe php ipd vs hit pd
c1 vs 0 {200f*cscale}
cw_vs vs 0 {1f*cscale*wscale}
cw_ipd ipd 0 {1f*cscale*wscale}
cw_hit hit 0 {1f*cscale*wscale}

* Carry the passive corner factors into the control section
vcscale cscale_level 0 {cscale}
vwscale wscale_level 0 {wscale}

* Place a second detector in evaluate with vs forced
* php clears its latch in the first nanosecond, then vs steps through 0.14 V and 0.3, 0.6 and 0.9 of vdd.
vphp_dc php_dc 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vvs_dc vs_dc 0 pwl(0 {0.6*vdd} 10n {0.6*vdd} 10.02n {0.3*vdd} 20n {0.3*vdd} 20.02n 0.14 30n 0.14 30.02n {0.9*vdd})
xpd_dc vdd_dc 0 0 vdd php_dc ipd vs_dc hit_dc pd
cw_hit_dc hit_dc 0 {1f*cscale*wscale}

.control
set num_threads=1

* Find the operating point
echo "pd bench: operating point"
op
let op_tail = v(xpd_dc.tail)
let op_ipd = v(ipd)
print op_tail op_ipd
let check_operating_point = (abs(op_tail) lt 1) and (abs(op_ipd) lt 1)
echo "check_operating_point = $&check_operating_point"

save v(vs) v(ref) v(phe) v(php) v(hit) v(vdd) v(ipd) v(xr) v(xpd_dc.tail) v(xpd_dc.nout_1) v(xpd.tail)
+ cscale_level wscale_level i(vvs_dc) i(vdd_pd) @n.xpd.nout1[ids] @n.xpd_dc.nout1[ids] @n.xpd_dc.nout1[vdssat] @nsink1[ids]
echo "pd bench: transient, 11 cycles"
tran 1p 44n 0 1p

let vddv = v(vdd)[0]
let half = vddv/2

* Measure Ipd against vs
echo "pd bench: Ipd against vs"
let ivs = -i(vvs_dc)
meas tran iref_a avg @nsink1[ids] from=8n to=10n
meas tran ipd_pivot avg ivs from=8n to=10n
meas tran ipd_lo avg ivs from=18n to=20n
meas tran ipd_014 avg ivs from=28n to=30n
meas tran ipd_hi avg ivs from=38n to=40n
meas tran tail_014 avg v(xpd_dc.tail) from=28n to=30n
meas tran mid_014 avg v(xpd_dc.nout_1) from=28n to=30n
meas tran vdssat_014 avg @n.xpd_dc.nout1[vdssat] from=28n to=30n
meas tran tail_pivot avg v(xpd_dc.tail) from=8n to=10n
meas tran xr_v avg v(xr) from=8n to=10n
let iref_ua = 1e6*iref_a
let ipd_pivot_ua = 1e6*ipd_pivot
let ipd_vlo_ua = 1e6*ipd_lo
let ipd_vhi_ua = 1e6*ipd_hi
let ipd_014_ua = 1e6*ipd_014
let ratio = ipd_pivot/iref_a
let ratio_error_pct = 100*(ratio/8 - 1)
let flat_vlo_pct = 100*(ipd_lo/ipd_pivot - 1)
let flat_vhi_pct = 100*(ipd_hi/ipd_pivot - 1)
let drop_014_pct = 100*(ipd_014/ipd_pivot - 1)
let tail_014_mv = 1e3*tail_014
let tail_pivot_mv = 1e3*tail_pivot
let top_sat_margin_014_mv = 1e3*(tail_014 - mid_014 - vdssat_014)
let sink_drain_mv = 1e3*xr_v
print iref_ua ipd_pivot_ua ipd_vlo_ua ipd_vhi_ua ipd_014_ua ratio ratio_error_pct
print flat_vlo_pct flat_vhi_pct drop_014_pct tail_pivot_mv sink_drain_mv tail_014_mv top_sat_margin_014_mv

* Measure the capacitance at vs on the full discharge of cycle 3
echo "pd bench: capacitance at vs"
meas tran tupper when v(vs)=0.55 fall=1 td=12.5n
meas tran tlower when v(vs)=0.35 fall=1 td=12.5n
let tmid = (tupper + tlower)/2
meas tran ids_mid find @n.xpd.nout1[ids] at=$&tmid
meas tran cscale find v(cscale_level) at=1n
meas tran wscale find v(wscale_level) at=1n
let c_total_ff = 1e15*ids_mid*(tlower - tupper)/0.2
let c_pd_ff = c_total_ff - 200*cscale - cscale*wscale
print c_total_ff c_pd_ff

* Check hit for each case over the whole period after it is captured
echo "pd bench: hit cases"
let expect = vector(10)
let expect[0] = 1
let expect[1] = 1
let expect[2] = 0
let expect[3] = 0
let expect[4] = 1
let expect[5] = 1
let expect[6] = 1
let expect[7] = 0
let expect[8] = 0
let expect[9] = 1
let hit_pass = 1
let k = 0
while k < 9
  let from = 4n*(k+1) + 0.45n
  let to = 4n*(k+2) + 0.25n
  meas tran hit_min min v(hit) from=$&from to=$&to
  meas tran hit_max max v(hit) from=$&from to=$&to
  let low = hit_min/vddv
  let high = hit_max/vddv
  if expect[k] > 0.5
    let good = low gt 0.9
  else
    let good = high lt 0.1
  end
  let hit_pass = hit_pass*good
  let wanted = expect[k]
  echo "hit_case_$&k: expected $&wanted, min $&low, max $&high of vdd, pass $&good"
  let k = k + 1
end

* Measure the margin cases at the pins
meas tran phe_rise5 when v(phe)=$&half rise=6
meas tran ref_rise5 when v(ref)=$&half rise=6
meas tran phe_fall6 when v(phe)=$&half fall=7
meas tran ref_rise6 when v(ref)=$&half rise=7
meas tran phe_rise7 when v(phe)=$&half rise=8
meas tran ref_rise7 when v(ref)=$&half rise=8
meas tran phe_fall8 when v(phe)=$&half fall=9
meas tran ref_rise8 when v(ref)=$&half rise=9
let inside_rise_ps = 1e12*(ref_rise5 - phe_rise5)
let inside_fall_ps = 1e12*(phe_fall6 - ref_rise6)
let outside_rise_ps = 1e12*(phe_rise7 - ref_rise7)
let outside_fall_ps = 1e12*(ref_rise8 - phe_fall8)
print inside_rise_ps inside_fall_ps outside_rise_ps outside_fall_ps

* Average the supply power over two locked cycles
meas tran i_pd avg i(vdd_pd) from=4n to=12n
let power_pd_uw = -1e6*vddv*i_pd
print power_pd_uw

* Judge the pass conditions
let check_flatness = (abs(flat_vlo_pct) le 2) and (abs(flat_vhi_pct) le 2)
let check_ratio = abs(ratio_error_pct) lt 1
* The stack saturates as a whole, so its current at 0.14 V is judged, not the top device's own vdssat.
let check_saturation = drop_014_pct gt -5
let check_hit_cases = hit_pass
echo "check_flatness = $&check_flatness"
echo "check_ratio = $&check_ratio"
echo "check_saturation = $&check_saturation"
echo "check_hit_cases = $&check_hit_cases"
echo "pd bench: done"
.endc
.end
