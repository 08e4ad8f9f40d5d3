* Phase detector and sampling filter bench
.include header.spice
.include cells.spice
.options method=trap

* Power each block separately
vdd_bench vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vdd_mssf vdd_mssf 0 {vdd}

* Buffer every clock through two inverters
.subckt bench_buffer in out vdd vss
Nfirst_n mid in vss vss nmos_lvt l=20n nfin=2
Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=3
Nsecond_n out mid vss vss nmos_lvt l=20n nfin=4
Nsecond_p out mid vdd vdd pmos_lvt l=20n nfin=6
Cw_mid mid vss {0.15f*cscale*wscale}
.ends bench_buffer

* Drive the phases at N = 16: phe 0 to 3.5 ns, pht 3.53 to 3.72 ns, php 3.78 to 3.97 ns
vphe_src phe_src 0 pulse(0 {vdd} 0.5n 20p 20p 3.48n 4n)
vpht_src pht_src 0 pulse(0 {vdd} 0.03n 20p 20p 0.17n 4n)
vphtb_src phtb_src 0 pulse({vdd} 0 0.03n 20p 20p 0.17n 4n)
vphp_src php_src 0 pulse(0 {vdd} 0.28n 20p 20p 0.17n 4n)
xphe_buffer phe_src phe vdd 0 bench_buffer
xpht_buffer pht_src pht vdd 0 bench_buffer
xphtb_buffer phtb_src phtb vdd 0 bench_buffer
xphp_buffer php_src php vdd 0 bench_buffer

* Drive the reference, one edge per phe
* Cycle 0 settles at t_d = 1.75 ns, and cycles 1 to 6 sweep t_d from 0.5 to 3.0 ns. The edge of
* cycle 7 comes just before phe, of cycle 8 inside php, of cycle 10 inside pht, and cycle 9 has none.
* Cycles 11 to 13 repeat t_d = 2.5, 1.0 and 0.5 ns with other duty cycles. Cycles 14 to 37 hold t_d at
* 0.43, 1.6 and 2.74 ns for eight cycles each, which puts vc near 0.9, 0.6 and 0.3 of vdd, and cycles
* 38 to 73 keep 1.6 ns through calibration.
vref_cases ref_src ref_lock1 pwl(
+ 0n 0 2.25n 0 2.27n {vdd} 4.25n {vdd} 4.27n 0 5n 0
+ 5.02n {vdd} 7n {vdd} 7.02n 0 9.5n 0 9.52n {vdd} 11.5n {vdd}
+ 11.52n 0 14n 0 14.02n {vdd} 16n {vdd} 16.02n 0 18.5n 0
+ 18.52n {vdd} 20.5n {vdd} 20.52n 0 23n 0 23.02n {vdd} 25n {vdd}
+ 25.02n 0 27.5n 0 27.52n {vdd} 28.3n {vdd} 28.32n 0 28.485n 0
+ 28.505n {vdd} 30.485n {vdd} 30.505n 0 32.38n 0 32.4n {vdd} 34.38n {vdd}
+ 34.4n 0 44.1n 0 44.12n {vdd} 46.1n {vdd} 46.12n 0 47n 0
+ 47.02n {vdd} 48.2n {vdd} 48.22n 0 49.5n 0 49.52n {vdd} 50.7n {vdd}
+ 50.72n 0 53n 0 53.02n {vdd} 56.2n {vdd} 56.22n 0 )
vref_lock1 ref_lock1 ref_lock2 pulse(0 {vdd} 56.93n 20p 20p 1.98n 4n 8)
vref_lock2 ref_lock2 ref_lock3 pulse(0 {vdd} 90.1n 20p 20p 1.98n 4n 8)
vref_lock3 ref_lock3 ref_cal pulse(0 {vdd} 123.24n 20p 20p 1.98n 4n 8)
vref_cal ref_cal 0 pulse(0 {vdd} 154.1n 20p 20p 1.98n 4n 36)
xref_buffer ref_src ref vdd 0 bench_buffer

* Step calsel through 00, 01, 10 and 11, eight cycles each from cycle 38
* calsel = 10 during the low lock puts vhi on the open preset switch, its worst leakage.
vcal cal 0 pwl(0 0 153.5n 0 153.52n {vdd} 281.5n {vdd} 281.52n 0)
vcalsel1 calsel1 0 pwl(0 0 117.5n 0 117.52n {vdd} 153n {vdd} 153.02n 0 217.5n 0 217.52n {vdd} 281.5n {vdd} 281.52n 0)
vcalsel0 calsel0 0 pwl(0 0 185.5n 0 185.52n {vdd} 217.5n {vdd} 217.52n 0 249.5n 0 249.52n {vdd} 281.5n {vdd} 281.52n 0)

* Divide vdd into the presets
Rladder_top vdd vhi {10k*rscale}
Rladder_high vhi vpivot {30k*rscale}
Rladder_low vpivot vlo {30k*rscale}
Rladder_bottom vlo 0 {30k*rscale}

* Hold the Ipd mirror gate as the bias does
* An ideal Ipd/8 flows into a copy of the bias sink stack, and a servo holds its drain at vdd/2. The
* servo stands in for the bias amplifier, since the bias block itself takes microseconds to settle.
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
* Filter the servo at 1 us, so the gate holds its operating point through the run and the
* detector's switching does not move Ipd.
bsink gsink_raw 0 v = max(0, min(0.6, 0.3 + 50*(v(xr) - v(half))))
rservo gsink_raw gsink 1meg
cservo gsink 0 1p
cxr xr 0 1p
rgate gsink ipd 1k

* Place the blocks under test
xpd vdd_pd 0 ref phe php ipd vs hit pd
xmssf vdd_mssf 0 vs vc pht phtb cal calsel1 calsel0 vlo vpivot vhi mssf

* Load the long nets
Cw_vs vs 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}
Cw_ipd ipd 0 {1f*cscale*wscale}

* Place the ring's vc input as the ring has it
* The fixed follower is copied from the ring, and the four gain units are its own ring_gain cells,
* all switched by one code bit that the control section sets to code 0 or 15. The followers' bias
* nodes dn and bn are copies of the ring's diodes on ideal currents.
vgain_select gain_select 0 0
bgain_bits gain_bits 0 v = v(vdd)*v(gain_select)
Nring_fixvc vdd vc ring_fixsrc 0 nmos_lvt l=20n nfin=512 $ as the ring's Nfixvc
Nring_fixtail ring_fixsrc ring_bn 0 0 nmos_lvt l=40n nfin=64 $ as the ring's Nfixtail
Rring_fix ring_fixsrc ring_dn {190k*rscale/8}
xring_gain3 vdd 0 vc vpivot ring_dn ring_bn gain_bits ring_gain weight=8
xring_gain2 vdd 0 vc vpivot ring_dn ring_bn gain_bits ring_gain weight=4
xring_gain1 vdd 0 vc vpivot ring_dn ring_bn gain_bits ring_gain weight=2
xring_gain0 vdd 0 vc vpivot ring_dn ring_bn gain_bits ring_gain weight=1
* The reference branch carries Csc*fref*vdd/2 with the ring's 2 pF, and the tail bias 2/14 of a 50 uA Ivco.
iring_dn vdd ring_dn {2p*cscale*250e6*vdd/2}
Nring_dn ring_dn ring_dn 0 0 nmos_lvt l=40n nfin=192 $ as the ring's Ndn
Cring_dn ring_dn 0 {600f*cscale}
iring_bn vdd ring_bn 7.2u
Nring_bn ring_bn ring_bn 0 0 nmos_lvt l=40n nfin=28 $ as the ring's Nbn
Cw_fixsrc ring_fixsrc 0 {0.15f*cscale*wscale}
Cw_gain_bits gain_bits 0 {0.15f*cscale*wscale}

* Start vc at vpivot
* Only leakage sets vc while the transfer and preset switches are off, and with the gain units on vc
* ngspice finds no operating point at ff.
.ic v(vc)={0.6*vdd}

.control
set num_threads=1
save v(vs) v(vc) v(ref) v(phe) v(pht) v(php) v(vdd) v(ipd) v(vlo) v(vpivot) v(vhi)
save v(xpd.tail) @n.xpd.nout1[ids] i(vdd_pd) i(vdd_mssf)
save v(xmssf.gn) v(xmssf.gp)
save v(xring_gain0.gate) v(xring_gain3.gate)

* Run the deck at the lowest and the highest gain code
set worst_transfer_mv = 0
set worst_precharge_mv = 0
set worst_hold_mv = 0
set worst_preset_mv = 0
set worst_transfer_end_ps = 0
set all_transfer_settle = 1
set all_precharge_settle = 1
set all_hold = 1
set all_presets = 1
set all_transfer_timing = 1
foreach code 0 15
set tag = "gain$code"
let select = $code/15
alter vgain_select dc = $&select
echo "pd_mssf: transient at gain code $code, 74 cycles"
tran 1p 296.5n 0 2p


let vddv = v(vdd)[0]
let half = vddv/2

* Give transfer and precharge the narrowest phase that the phase generator gives at this corner
* These are pht and php at N = 20 from the phase generator deck, less a few picoseconds. ss and
* ss_cold, and ff and ff_hot, share a supply, so the header's temperature tells them apart: cold
* slow devices give 129 ps and hot fast devices 147 ps (nocgen deck at ss_cold and ff_hot).
let temp_c = $temp
let settle = 138p
if vddv lt 0.68
  let settle = 117p
  if temp_c lt 50
    let settle = 125p
  end
end
if vddv gt 0.72
  let settle = 150p
  if temp_c gt 50
    let settle = 143p
  end
end
let settle_ps = settle*1e12
echo "{$tag}_temperature_c = $&temp_c"
echo "{$tag}_settle_ps = $&settle_ps"

* Sample vs before each transfer
echo "pd_mssf: sampling vs"
let vs_pre = vector(14)
let vc_pre = vector(14)
let tpht_rise = vector(14)
let k = 0
while k < 14
  let n = k + 2
  let t = -1
  meas tran t when v(pht)=$&half rise=$&n
  let tpht_rise[k] = t
  meas tran sample find v(vs) at=$&t
  let vs_pre[k] = sample
  meas tran sample find v(vc) at=$&t
  let vc_pre[k] = sample
  let k = k + 1
end

* Measure the delay of ref after phe
echo "pd_mssf: t_d sweep"
let td = vector(6)
let vs_sweep = vector(6)
let k = 0
while k < 6
  let n = k + 2
  meas tran tphe when v(phe)=$&half rise=$&n
  meas tran tref when v(ref)=$&half rise=$&n
  let td[k] = tref - tphe
  let vs_sweep[k] = vs_pre[k+1]
  let cycle = k + 1
  let value = td[k]*1e12
  echo "{$tag}_td_ps_$&cycle = $&value"
  let value = vs_sweep[k]
  echo "{$tag}_vs_before_transfer_v_$&cycle = $&value"
  let k = k + 1
end

* Fit a line and the local gains
let tdm = mean(td)
let vsm = mean(vs_sweep)
let slope = mean((td - tdm)*(vs_sweep - vsm))/mean((td - tdm)*(td - tdm))
let fit_error = vs_sweep - (vsm + slope*(td - tdm))
let linearity_mv = 1e3*vecmax(abs(fit_error))
let slope_v_per_ns = -slope*1e-9
let kpd = -slope*4n/(2*pi)
echo "{$tag}_slope_v_per_ns = $&slope_v_per_ns"
echo "{$tag}_kpd_v_per_rad = $&kpd"
echo "{$tag}_linearity_mv = $&linearity_mv"
let k = 0
while k < 5
  let local = -(vs_sweep[k+1] - vs_sweep[k])/(td[k+1] - td[k])*4n/(2*pi)
  let cycle = k + 1
  echo "{$tag}_kpd_local_v_per_rad_$&cycle = $&local"
  let k = k + 1
end

* Check edges outside the evaluate window
let vs_before = vs_pre[7]
let vs_php_edge = vs_pre[8]
let vs_never = vs_pre[9]
let vs_pht_edge = vs_pre[10]
echo "{$tag}_vs_ref_before_phe_v = $&vs_before"
echo "{$tag}_vs_ref_in_php_v = $&vs_php_edge"
echo "{$tag}_vs_ref_never_v = $&vs_never"
echo "{$tag}_vs_ref_in_pht_v = $&vs_pht_edge"
let disarm_mv = 1e3*(vs_pre[11] - vs_pre[5])
let duty30_mv = 1e3*(vs_pre[12] - vs_pre[2])
let duty80_mv = 1e3*(vs_pre[13] - vs_pre[1])
echo "{$tag}_after_pht_edge_error_mv = $&disarm_mv"
echo "{$tag}_duty30_error_mv = $&duty30_mv"
echo "{$tag}_duty80_error_mv = $&duty80_mv"

* Measure the mirror on the no-edge ramp
echo "pd_mssf: mirror"
let level = vector(3)
let level[0] = 0.6
let level[1] = 0.42
let level[2] = 0.25
let k = 0
while k < 3
  let upper = level[k] + 0.02
  let lower = level[k] - 0.02
  let centre = level[k]
  meas tran tupper when v(vs)=$&upper fall=1 td=36.5n
  meas tran tlower when v(vs)=$&lower fall=1 td=36.5n
  meas tran tcentre when v(vs)=$&centre fall=1 td=36.5n
  meas tran ids find @n.xpd.nout1[ids] at=$&tcentre
  let c_eff = 1e15*ids*(tlower - tupper)/0.04
  let ids_ua = 1e6*ids
  let mv = 1e3*centre
  echo "{$tag}_mirror_current_ua_at_vs_mv_$&mv = $&ids_ua"
  echo "{$tag}_c1_eff_ff_at_vs_mv_$&mv = $&c_eff"
  let k = k + 1
end
meas tran ids_min min @n.xpd.nout1[ids] from=4.5n to=28.5n
meas tran ids_max max @n.xpd.nout1[ids] from=4.5n to=28.5n
meas tran ipd_min min v(ipd) from=4.5n to=28.5n
meas tran ipd_max max v(ipd) from=4.5n to=28.5n
let ids_min_ua = 1e6*ids_min
let ids_max_ua = 1e6*ids_max
let ipd_ripple_mv = 1e3*(ipd_max - ipd_min)
echo "{$tag}_mirror_current_min_ua = $&ids_min_ua"
echo "{$tag}_mirror_current_max_ua = $&ids_max_ua"
echo "{$tag}_ipd_gate_ripple_mv = $&ipd_ripple_mv"

* Measure the precharge and transfer residuals
echo "pd_mssf: settling"
meas tran tphp when v(php)=$&half rise=11
meas tran tphp_end when v(php)=$&half fall=11
let t = tphp + settle
meas tran vs_settle find v(vs) at=$&t
let precharge_mv = 1e3*(vddv - vs_settle)
echo "{$tag}_precharge_residual_mv = $&precharge_mv"
meas tran vs_end find v(vs) at=$&tphp_end
let precharge_end_mv = 1e3*(vddv - vs_end)
echo "{$tag}_precharge_residual_end_mv = $&precharge_end_mv"
meas tran tphe10 when v(phe)=$&half rise=11
let t = tphe10 - 5p
meas tran vs_start find v(vs) at=$&t
let kick_mv = 1e3*(vs_start - vddv)
echo "{$tag}_vs_at_phe_minus_vdd_mv = $&kick_mv"
let transfer_worst_mv = 0
let k = 7
while k < 10
  let t = tpht_rise[k] + settle
  meas tran vs_t find v(vs) at=$&t
  meas tran vc_t find v(vc) at=$&t
  let residual_mv = 1e3*abs(vs_t - vc_t)
  let step_v = vs_pre[k] - vc_pre[k]
  echo "{$tag}_transfer_step_v_$&k = $&step_v"
  echo "{$tag}_transfer_residual_mv_$&k = $&residual_mv"
  let transfer_worst_mv = transfer_worst_mv + (residual_mv - transfer_worst_mv)*(residual_mv gt transfer_worst_mv)
  let k = k + 1
end
let check_transfer_settle = transfer_worst_mv lt 1
let check_precharge_settle = abs(precharge_mv) lt 1

* Measure the charge shared by one transfer
let n = 3
meas tran tpht_fall when v(pht)=$&half fall=$&n
let t = tpht_fall + 60p
meas tran vc_after find v(vc) at=$&t
let vc_step_mv = 1e3*(vc_after - vc_pre[1])
let share = (vc_after - vc_pre[1])/(vs_pre[1] - vc_pre[1])
echo "{$tag}_vc_step_one_transfer_mv = $&vc_step_mv"
echo "{$tag}_filter_share = $&share"

* Measure switch charge and hold droop at lock
echo "pd_mssf: lock levels"
let lock_cycle = vector(3)
let lock_cycle[0] = 20
let lock_cycle[1] = 28
let lock_cycle[2] = 36
let hold_worst_mv = 0
let offset_sum = 0
let leak_sum = 0
let j = 0
while j < 3
  let n = lock_cycle[j] + 2
  let m = n + 1
  meas tran tr when v(pht)=$&half rise=$&n
  meas tran tf when v(pht)=$&half fall=$&n
  meas tran tnext when v(pht)=$&half rise=$&m
  let t = tr - 2p
  meas tran vs_lock find v(vs) at=$&t
  meas tran vc_lock find v(vc) at=$&t
  let t = tf - 5p
  meas tran vc_on find v(vc) at=$&t
  let t = tf + 100p
  meas tran vc_off find v(vc) at=$&t
  let t = tnext - 2p
  meas tran vc_hold find v(vc) at=$&t
  let injection_mv = 1e3*(vc_off - vc_on)
  let leak = (vc_hold - vc_off)/(tnext - tf - 102p)
  let droop_mv = 1e3*leak*4n
  let hold_mv = abs(injection_mv) + abs(droop_mv)
  let error_mv = 1e3*(vs_lock - vc_lock)
  let n = lock_cycle[j]
  echo "{$tag}_lock_vc_v_$&n = $&vc_lock"
  echo "{$tag}_lock_vs_minus_vc_mv_$&n = $&error_mv"
  echo "{$tag}_lock_vc_injection_mv_$&n = $&injection_mv"
  echo "{$tag}_lock_vc_hold_droop_mv_$&n = $&droop_mv"
  echo "{$tag}_lock_vc_hold_total_mv_$&n = $&hold_mv"
  let hold_worst_mv = hold_worst_mv + (hold_mv - hold_worst_mv)*(hold_mv gt hold_worst_mv)
  let offset_sum = offset_sum + injection_mv
  let leak_sum = leak_sum + leak
  let j = j + 1
end

* Report the filter figures for the model
let offset_mv = offset_sum/3
let leak_v_per_s = leak_sum/3
echo "{$tag}_filter_offset_mv = $&offset_mv"
echo "{$tag}_filter_leak_v_per_s = $&leak_v_per_s"
echo "{$tag}_hold_worst_mv = $&hold_worst_mv"
let check_hold = hold_worst_mv lt 0.3

* Check the calibration presets
echo "pd_mssf: presets"
meas tran vc00 find v(vc) at=185.4n
meas tran vlo00 find v(vlo) at=185.4n
meas tran vc01 find v(vc) at=217.4n
meas tran vpivot01 find v(vpivot) at=217.4n
meas tran vc10 find v(vc) at=249.4n
meas tran vhi10 find v(vhi) at=249.4n
meas tran vc11 find v(vc) at=281.4n
meas tran vpivot11 find v(vpivot) at=281.4n
let err00 = 1e3*(vc00 - vlo00)
let err01 = 1e3*(vc01 - vpivot01)
let err10 = 1e3*(vc10 - vhi10)
let err11 = 1e3*(vc11 - vpivot11)
echo "{$tag}_preset00_vc_v = $&vc00"
echo "{$tag}_preset00_error_mv = $&err00"
echo "{$tag}_preset01_vc_v = $&vc01"
echo "{$tag}_preset01_error_mv = $&err01"
echo "{$tag}_preset10_vc_v = $&vc10"
echo "{$tag}_preset10_error_mv = $&err10"
echo "{$tag}_preset11_vc_v = $&vc11"
echo "{$tag}_preset11_error_mv = $&err11"
let target = vpivot01 - 1m
meas tran t01 when v(vc)=$&target rise=1 td=185.5n
let target = vhi10 - 1m
meas tran t10 when v(vc)=$&target rise=1 td=217.5n
let target = vpivot11 + 1m
meas tran t11 when v(vc)=$&target fall=1 td=249.5n
let settle01 = 1e9*(t01 - 185.51n)
let settle10 = 1e9*(t10 - 217.51n)
let settle11 = 1e9*(t11 - 249.51n)
echo "{$tag}_preset_settle_00_to_01_ns = $&settle01"
echo "{$tag}_preset_settle_01_to_10_ns = $&settle10"
echo "{$tag}_preset_settle_10_to_11_ns = $&settle11"
meas tran vc_cal_max max v(vc) from=245.5n to=249.5n
meas tran vc_cal_min min v(vc) from=245.5n to=249.5n
let cal_ripple_mv = 1e3*(vc_cal_max - vc_cal_min)
echo "{$tag}_vc_ripple_in_cal_mv = $&cal_ripple_mv"
let errors = vector(4)
let errors[0] = abs(err00)
let errors[1] = abs(err01)
let errors[2] = abs(err10)
let errors[3] = abs(err11)
let preset_worst_mv = vecmax(errors)
let check_presets = preset_worst_mv lt 1

* Time the end of a transfer from the falling pht
* The phase generator deck gives pht's fall from the divider edge, and the two add up to the
* transfer delay from the divider edge.
echo "pd_mssf: transfer timing"
let t_pht = -1
let t_gn = -1
let t_gp = -1
meas tran t_pht when v(pht)=$&half fall=22
meas tran t_gn when v(xmssf.gn)=$&half fall=1 td=$&t_pht
meas tran t_gp when v(xmssf.gp)=$&half rise=1 td=$&t_pht
let t_end = t_gn + (t_gp - t_gn)*(t_gp gt t_gn)
let after_ps = 1e12*(t_end - t_pht)
echo "{$tag}_transfer_end_after_pht_ps = $&after_ps"
let check_transfer_timing = (t_pht gt 0) and (t_gn gt t_pht) and (t_gp gt t_pht) and (after_ps lt 100)

* Average the supply power over the sweep and at lock
meas tran i_pd avg i(vdd_pd) from=4.5n to=28.5n
meas tran i_mssf avg i(vdd_mssf) from=4.5n to=28.5n
let p_pd = -1e6*vddv*i_pd
let p_mssf = -1e6*vddv*i_mssf
echo "{$tag}_power_pd_uw = $&p_pd"
echo "{$tag}_power_mssf_uw = $&p_mssf"
meas tran i_pd_lock avg i(vdd_pd) from=94.5n to=118.5n
meas tran i_mssf_lock avg i(vdd_mssf) from=94.5n to=118.5n
let p_pd_lock = -1e6*vddv*i_pd_lock
let p_mssf_lock = -1e6*vddv*i_mssf_lock
echo "{$tag}_power_pd_lock_uw = $&p_pd_lock"
echo "{$tag}_power_mssf_lock_uw = $&p_mssf_lock"

* Keep the worse of the two loads
let value = $worst_transfer_mv + (transfer_worst_mv - $worst_transfer_mv)*(transfer_worst_mv gt $worst_transfer_mv)
set worst_transfer_mv = "$&value"
let value = $worst_precharge_mv + (abs(precharge_mv) - $worst_precharge_mv)*(abs(precharge_mv) gt $worst_precharge_mv)
set worst_precharge_mv = "$&value"
let value = $worst_hold_mv + (hold_worst_mv - $worst_hold_mv)*(hold_worst_mv gt $worst_hold_mv)
set worst_hold_mv = "$&value"
let value = $worst_preset_mv + (preset_worst_mv - $worst_preset_mv)*(preset_worst_mv gt $worst_preset_mv)
set worst_preset_mv = "$&value"
let value = $worst_transfer_end_ps + (after_ps - $worst_transfer_end_ps)*(after_ps gt $worst_transfer_end_ps)
set worst_transfer_end_ps = "$&value"
let value = $all_transfer_settle and check_transfer_settle
set all_transfer_settle = "$&value"
let value = $all_precharge_settle and check_precharge_settle
set all_precharge_settle = "$&value"
let value = $all_hold and check_hold
set all_hold = "$&value"
let value = $all_presets and check_presets
set all_presets = "$&value"
let value = $all_transfer_timing and check_transfer_timing
set all_transfer_timing = "$&value"
end

* Judge the worse load
echo "transfer_residual_worst_mv = $worst_transfer_mv"
echo "precharge_residual_worst_mv = $worst_precharge_mv"
echo "hold_worst_both_mv = $worst_hold_mv"
echo "preset_error_worst_mv = $worst_preset_mv"
echo "transfer_end_after_pht_worst_ps = $worst_transfer_end_ps"
echo "check_transfer_settle = $all_transfer_settle"
echo "check_precharge_settle = $all_precharge_settle"
echo "check_hold = $all_hold"
echo "check_presets = $all_presets"
echo "check_transfer_timing = $all_transfer_timing"
echo "pd_mssf: done"
.endc
.end
