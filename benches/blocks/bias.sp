* Bias block bench: start-up, detector current, ring sink, ladder
.include header.spice
.include cells.spice

* Power the block and raise en at 10 ns
vdd vdd 0 {vdd}
vring vddring 0 {vdd}
ven en 0 pwl 0 0 10n 0 10.02n {vdd}

* Hold the expected Ipd/8, (vdd/2)*fref*Csc, as a voltage
vexpect expect 0 {vdd/2*250e6*50e-15*cscale}

* Drive ref with real edges from its own supply
.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
.ends bench_inverter
vclkdd clkdd 0 {vdd}
vclk refraw 0 pulse 0 {vdd} 1n 20p 20p 1.98n 4n
xrefbuf refraw ref clkdd 0 bench_inverter
cw_ref ref 0 {1f*cscale*wscale}

* Place the block
xbias vdd 0 en ref ipd ivco vlo vpivot vhi bias

* Load ipd with the pd output stack, drain held at vpivot
Npdload1 pddrain ipd load_1 0 nmos_lvt l=160n nfin=1024
Npdload2 load_1 ipd load_2 0 nmos_lvt l=160n nfin=1024
Npdload3 load_2 ipd load_3 0 nmos_lvt l=160n nfin=1024
Npdload4 load_3 ipd load_4 0 nmos_lvt l=160n nfin=1024
Npdload5 load_4 ipd load_5 0 nmos_lvt l=160n nfin=1024
Npdload6 load_5 ipd load_6 0 nmos_lvt l=160n nfin=1024
Npdload7 load_6 ipd load_7 0 nmos_lvt l=160n nfin=1024
Npdload8 load_7 ipd load_8 0 nmos_lvt l=160n nfin=1024
Npdload9 load_8 ipd load_9 0 nmos_lvt l=160n nfin=1024
Npdload10 load_9 ipd load_10 0 nmos_lvt l=160n nfin=1024
Npdload11 load_10 ipd load_11 0 nmos_lvt l=160n nfin=1024
Npdload12 load_11 ipd load_12 0 nmos_lvt l=160n nfin=1024
Npdload13 load_12 ipd load_13 0 nmos_lvt l=160n nfin=1024
Npdload14 load_13 ipd load_14 0 nmos_lvt l=160n nfin=1024
Npdload15 load_14 ipd load_15 0 nmos_lvt l=160n nfin=1024
Npdload16 load_15 ipd 0 0 nmos_lvt l=160n nfin=1024
vpddrain pddrain 0 {0.6*vdd}

* Load ivco with the ring diode
Nringdiode ivco ivco vddring vddring pmos_lvt l=40n nfin=16

* Carry the passive corner factors into the control section
vrscale rscale_level 0 {rscale}
vcscale cscale_level 0 {cscale}
vwscale wscale_level 0 {wscale}

* Add the top-level net loads
cw_ipd ipd 0 {1f*cscale*wscale}
cw_ivco ivco 0 {1f*cscale*wscale}
cw_vlo vlo 0 {1f*cscale*wscale}
cw_vpivot vpivot 0 {1f*cscale*wscale}
cw_vhi vhi 0 {1f*cscale*wscale}

.options method=trap
.control
set num_threads=1

* Find the operating point with en low
echo "bias bench: operating point"
op
let op_x = v(xbias.x)
let op_vgate = v(xbias.vgate)
let op_ipd = v(ipd)
let op_vn = v(xbias.vn)
print op_x op_vgate op_ipd op_vn
let check_operating_point = (abs(op_x) lt 1) and (abs(op_vgate) lt 1) and (abs(op_ipd) lt 1) and (abs(op_vn) lt 1)
echo "check_operating_point = $&check_operating_point"

save vdd vdd#branch vring#branch vpddrain#branch en ipd ivco vlo vpivot vhi expect
+ rscale_level cscale_level wscale_level xbias.x xbias.vg xbias.vgate xbias.fast xbias.ampa @n.xbias.nsink1[ids] @npdload1[cgg] @npdload2[cgg] @npdload3[cgg] @npdload4[cgg] @npdload5[cgg] @npdload6[cgg] @npdload7[cgg] @npdload8[cgg] @npdload9[cgg] @npdload10[cgg] @npdload11[cgg] @npdload12[cgg] @npdload13[cgg] @npdload14[cgg] @npdload15[cgg] @npdload16[cgg]
echo "bias bench: transient, en rises at 10 ns"
* The fast start lasts up to 1.03 us (ss), so the settled figures are taken from 1.3 us on
tran 10p 1.5u 0 10p
echo "bias bench: measuring the last 100 ns"

* Measure the settled currents and taps
let ipd_out = -i(vpddrain)
let ivco_sink = -i(vring)
let supply = -i(vdd)
meas tran ipd_ref_ua avg @n.xbias.nsink1[ids] from=1.4u to=1.5u
meas tran expect_ua avg v(expect) from=1.4u to=1.5u
meas tran ipd_mirror_ua avg ipd_out from=1.4u to=1.5u
meas tran ivco_ua avg ivco_sink from=1.4u to=1.5u
meas tran supply_ua avg supply from=1.4u to=1.5u
meas tran ripple_pp_na pp ipd_out from=1.496u to=1.5u
meas tran vdd_v avg v(vdd) from=1.4u to=1.5u
meas tran vlo_v avg v(vlo) from=1.4u to=1.5u
meas tran vpivot_v avg v(vpivot) from=1.4u to=1.5u
meas tran vhi_v avg v(vhi) from=1.4u to=1.5u
meas tran ipd_v avg v(ipd) from=1.4u to=1.5u
meas tran x_v avg v(xbias.x) from=1.4u to=1.5u
meas tran vg_v avg v(xbias.vg) from=1.4u to=1.5u
meas tran vgate_v avg v(xbias.vgate) from=1.4u to=1.5u
meas tran vgate_pp pp v(xbias.vgate) from=1.496u to=1.5u
meas tran x_pp pp v(xbias.x) from=1.496u to=1.5u

* Measure how far each slow node still moves from 1.3 to 1.4 us
meas tran x_early avg v(xbias.x) from=1.296u to=1.3u
meas tran x_late avg v(xbias.x) from=1.396u to=1.4u
meas tran vg_early avg v(xbias.vg) from=1.296u to=1.3u
meas tran vg_late avg v(xbias.vg) from=1.396u to=1.4u
meas tran vgate_early avg v(xbias.vgate) from=1.296u to=1.3u
meas tran vgate_late avg v(xbias.vgate) from=1.396u to=1.4u
meas tran ipd_early avg v(ipd) from=1.296u to=1.3u
meas tran ipd_late avg v(ipd) from=1.396u to=1.4u
meas tran iout_early avg ipd_out from=1.296u to=1.3u
meas tran iout_late avg ipd_out from=1.396u to=1.4u

* Measure the off state before the en edge
meas tran off_supply avg supply from=2n to=9n
meas tran off_ipd_v avg v(ipd) from=2n to=9n
meas tran off_ivco_v avg v(ivco) from=2n to=9n
meas tran off_vpivot_v avg v(vpivot) from=2n to=9n

* Time start-up (ivco at 90%), the fast start and Ipd settling (within 1% and 0.1%) from the en edge
let ivco_late = ivco_sink gt 0.9 * ivco_ua
let ivco_early = time * (1 - ivco_late) * (time lt 1.3u)
let startup_ns = (vecmax(ivco_early) - 10n) * 1e9
let fast_on = v(xbias.fast) gt 0.5 * vdd_v
let fast_ns = (vecmax(time * fast_on) - 10n) * 1e9
let ipd_off = abs(ipd_out / ipd_mirror_ua - 1) gt 0.01
let settle_ns = (vecmax(time * ipd_off) - 10n) * 1e9
let ipd_off_fine = abs(ipd_out / ipd_mirror_ua - 1) gt 0.001
let settle_fine_ns = (vecmax(time * ipd_off_fine) - 10n) * 1e9

* Time the ring current's settling within 0.1% from the en edge
let ivco_off_fine = abs(ivco_sink / ivco_ua - 1) gt 0.001
let ivco_settle_ns = (vecmax(time * ivco_off_fine) - 10n) * 1e9

* Take the filter pole from its parts and the gate capacitance of the load
meas tran gate1 avg @npdload1[cgg] from=1.4u to=1.5u
meas tran gate2 avg @npdload2[cgg] from=1.4u to=1.5u
meas tran gate3 avg @npdload3[cgg] from=1.4u to=1.5u
meas tran gate4 avg @npdload4[cgg] from=1.4u to=1.5u
meas tran gate5 avg @npdload5[cgg] from=1.4u to=1.5u
meas tran gate6 avg @npdload6[cgg] from=1.4u to=1.5u
meas tran gate7 avg @npdload7[cgg] from=1.4u to=1.5u
meas tran gate8 avg @npdload8[cgg] from=1.4u to=1.5u
meas tran gate9 avg @npdload9[cgg] from=1.4u to=1.5u
meas tran gate10 avg @npdload10[cgg] from=1.4u to=1.5u
meas tran gate11 avg @npdload11[cgg] from=1.4u to=1.5u
meas tran gate12 avg @npdload12[cgg] from=1.4u to=1.5u
meas tran gate13 avg @npdload13[cgg] from=1.4u to=1.5u
meas tran gate14 avg @npdload14[cgg] from=1.4u to=1.5u
meas tran gate15 avg @npdload15[cgg] from=1.4u to=1.5u
meas tran gate16 avg @npdload16[cgg] from=1.4u to=1.5u
meas tran rscale avg v(rscale_level) from=1.4u to=1.5u
meas tran cscale avg v(cscale_level) from=1.4u to=1.5u
meas tran wscale avg v(wscale_level) from=1.4u to=1.5u
let load_gate_pf = (gate1 + gate2 + gate3 + gate4 + gate5 + gate6 + gate7 + gate8 + gate9 + gate10 + gate11 + gate12 + gate13 + gate14 + gate15 + gate16) * 1e12
let filter_r = @r.xbias.rfilter[resistance]
let filter_c_pf = @c.xbias.cfilter[capacitance] * 1e12 + 1e-3*cscale*wscale + load_gate_pf
let filter_pole_mhz = 1 / (2*pi*filter_r*filter_c_pf*1e-12) / 1e6

* Extrapolate Ipd to the end of the filter's settling
* The filter's time constant is microseconds, so the mean at 1.4 to 1.5 us is not yet the final
* current. The last two samples of the drift window are taken as one exponential of that time constant.
let filter_decay = exp(-100n / (filter_r*filter_c_pf*1e-12))
let ipd_final = iout_late + (iout_late - iout_early) * filter_decay / (1 - filter_decay)
let ipd_off_final = abs(ipd_out / ipd_final - 1) gt 0.01
let settle_final_ns = (vecmax(time * ipd_off_final) - 10n) * 1e9
let final_gap_pct = (ipd_mirror_ua / ipd_final - 1) * 100

* Print the figures
let ipd_ref_ua = ipd_ref_ua * 1e6
let expect_ua = expect_ua * 1e6
let ref_error_pct = (ipd_ref_ua / expect_ua - 1) * 100
let mirror_ua = ipd_mirror_ua * 1e6
let mirror_ratio = mirror_ua / ipd_ref_ua
let ratio_error_pct = (mirror_ratio / 8 - 1) * 100
let ripple_pct = ripple_pp_na / ipd_mirror_ua * 100
let ripple_pp_na = ripple_pp_na * 1e9
let ivco_ua = ivco_ua * 1e6
let power_uw = supply_ua * vdd_v * 1e6
let off_supply_na = off_supply * 1e9
let vlo_ratio = vlo_v / vdd_v
let vpivot_ratio = vpivot_v / vdd_v
let vhi_ratio = vhi_v / vdd_v
let vgate_ripple_mv = vgate_pp * 1e3
let x_ripple_mv = x_pp * 1e3
let x_drift_mv = (x_late - x_early) * 1e3
let vg_drift_mv = (vg_late - vg_early) * 1e3
let vgate_drift_mv = (vgate_late - vgate_early) * 1e3
let ipd_drift_mv = (ipd_late - ipd_early) * 1e3
let ipd_drift_pct = (iout_late / iout_early - 1) * 100
print ipd_ref_ua expect_ua ref_error_pct mirror_ua mirror_ratio ratio_error_pct ripple_pp_na ripple_pct
print ivco_ua power_uw startup_ns ivco_settle_ns fast_ns settle_ns settle_fine_ns
print settle_final_ns final_gap_pct
print vlo_v vpivot_v vhi_v vlo_ratio vpivot_ratio vhi_ratio
print ipd_v x_v vg_v vgate_v vgate_ripple_mv x_ripple_mv
print x_drift_mv vg_drift_mv vgate_drift_mv ipd_drift_mv ipd_drift_pct
print load_gate_pf filter_c_pf filter_pole_mhz
print off_supply_na off_ipd_v off_ivco_v off_vpivot_v

* Judge the pass conditions
let check_ratio = abs(ratio_error_pct) lt 1
let check_reference = abs(ref_error_pct) lt 1
let check_settling = (settle_ns lt 750) and (settle_final_ns lt 750)
let check_drift = abs(ipd_drift_pct) lt 0.1
let check_filter_pole = filter_pole_mhz le 1
let check_presets = (abs(vlo_ratio - 0.3) lt 0.003) and (abs(vpivot_ratio - 0.6) lt 0.003) and (abs(vhi_ratio - 0.9) lt 0.003)
echo "check_ratio = $&check_ratio"
echo "check_reference = $&check_reference"
echo "check_settling = $&check_settling"
echo "check_drift = $&check_drift"
echo "check_filter_pole = $&check_filter_pole"
echo "check_presets = $&check_presets"
.endc
.end
