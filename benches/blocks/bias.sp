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

* Load ipd with the pd output device, drain held at 0.4 V
Npdout pddrain ipd 0 0 nmos_lvt l=40n nfin=512
vpddrain pddrain 0 0.4

* Load ivco with the ring diode
Nringdiode ivco ivco vddring vddring pmos_lvt l=40n nfin=16

* Add the top-level net loads
cw_ipd ipd 0 {1f*cscale*wscale}
cw_ivco ivco 0 {1f*cscale*wscale}
cw_vlo vlo 0 {1f*cscale*wscale}
cw_vpivot vpivot 0 {1f*cscale*wscale}
cw_vhi vhi 0 {1f*cscale*wscale}

.options method=trap
.control
set num_threads=1
save vdd vdd#branch vring#branch vpddrain#branch en ipd ivco vlo vpivot vhi expect
+ xbias.x xbias.vg xbias.d @n.xbias.nref[ids]
echo "bias bench: transient, en rises at 10 ns"
tran 2p 2u 0 2p
echo "bias bench: measuring the last 100 ns"

* Measure the settled currents and taps
let ipd_out = -i(vpddrain)
let ivco_sink = -i(vring)
let supply = -i(vdd) - i(vring)
meas tran ipd_ref_ua avg @n.xbias.nref[ids] from=1.9u to=2u
meas tran expect_ua avg v(expect) from=1.9u to=2u
meas tran ipd_mirror_ua avg ipd_out from=1.9u to=2u
meas tran ivco_ua avg ivco_sink from=1.9u to=2u
meas tran supply_ua avg supply from=1.9u to=2u
meas tran ripple_pp_na pp ipd_out from=1.996u to=2u
meas tran vdd_v avg v(vdd) from=1.9u to=2u
meas tran vlo_v avg v(vlo) from=1.9u to=2u
meas tran vpivot_v avg v(vpivot) from=1.9u to=2u
meas tran vhi_v avg v(vhi) from=1.9u to=2u
meas tran ipd_v avg v(ipd) from=1.9u to=2u
meas tran x_v avg v(xbias.x) from=1.9u to=2u
meas tran vg_v avg v(xbias.vg) from=1.9u to=2u
meas tran d_v avg v(xbias.d) from=1.9u to=2u

* Measure the off state before the en edge
meas tran off_supply avg supply from=2n to=9n
meas tran off_ipd_v avg v(ipd) from=2n to=9n
meas tran off_ivco_v avg v(ivco) from=2n to=9n
meas tran off_vpivot_v avg v(vpivot) from=2n to=9n

* Time start-up (ivco at 90%) and Ipd settling (within 1%) from the en edge
let ivco_late = ivco_sink gt 0.9 * ivco_ua
let ivco_early = time * (1 - ivco_late) * (time lt 1u)
let startup_ns = (vecmax(ivco_early) - 10n) * 1e9
let ipd_off = abs(ipd_out / ipd_mirror_ua - 1) gt 0.01
let settle_ns = (vecmax(time * ipd_off) - 10n) * 1e9

* Print the figures
let ipd_ref_ua = ipd_ref_ua * 1e6
let expect_ua = expect_ua * 1e6
let ref_error_pct = (ipd_ref_ua / expect_ua - 1) * 100
let mirror_ua = ipd_mirror_ua * 1e6
let mirror_ratio = mirror_ua / ipd_ref_ua
let ripple_pct = ripple_pp_na / ipd_mirror_ua * 100
let ripple_pp_na = ripple_pp_na * 1e9
let ivco_ua = ivco_ua * 1e6
let power_uw = supply_ua * vdd_v * 1e6
let off_supply_na = off_supply * 1e9
let vlo_ratio = vlo_v / vdd_v
let vpivot_ratio = vpivot_v / vdd_v
let vhi_ratio = vhi_v / vdd_v
print ipd_ref_ua expect_ua ref_error_pct mirror_ua mirror_ratio ripple_pp_na ripple_pct
print ivco_ua power_uw startup_ns settle_ns
print vlo_v vpivot_v vhi_v vlo_ratio vpivot_ratio vhi_ratio
print ipd_v x_v vg_v d_v
print off_supply_na off_ipd_v off_ivco_v off_vpivot_v
.endc
.end
