Operating point of the whole loop
.include header.spice
.include cells.spice
* The top level is not a cell, so it comes from the tree. The path assumes a run folder two levels
* below build/, as tools/run_deck.sh makes.
.include ../../../analog/pll.sp

* Power the loop
vdd vdd 0 {vdd}

* Tie the codes: N = 16, band 8, gain 8, vc held at vpivot
vnsel1 nsel1 0 0
vnsel0 nsel0 0 {vdd}
vband3 band3 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vgain3 gain3 0 {vdd}
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
vcal cal 0 {vdd}
vcalsel1 calsel1 0 0
vcalsel0 calsel0 0 {vdd}
ven en 0 {vdd}
vdccen dccen 0 {vdd}

* Hold the reference low through a real source impedance
vref ref_src 0 0
rref ref_src ref 50
cw_ref ref 0 {1f*cscale*wscale}

* Place the loop
xpll vdd 0 ref en nsel1 nsel0 band3 band2 band1 band0 gain3 gain2 gain1 gain0
+ cal calsel1 calsel0 dccen clk_out clk_outb div div4 vc hit ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pll

* Load the outputs as the converter and the logic do
cl_clk_out clk_out 0 {20f*cscale}
cl_clk_outb clk_outb 0 {20f*cscale}
cw_hit hit 0 {2f*cscale*wscale}
cl_ph0 ph0 0 {2f*cscale}
cl_ph1 ph1 0 {2f*cscale}
cl_ph2 ph2 0 {2f*cscale}
cl_ph3 ph3 0 {2f*cscale}
cl_ph4 ph4 0 {2f*cscale}
cl_ph5 ph5 0 {2f*cscale}
cl_ph6 ph6 0 {2f*cscale}
cl_ph7 ph7 0 {2f*cscale}

.control
set num_threads=1
echo "pll_op: operating point"
op

* Report the bias and control nodes
let vddv = v(vdd)
let vc_v = v(vc)
let vs_v = v(xpll.vs)
let vlo_v = v(xpll.vlo)
let vpivot_v = v(xpll.vpivot)
let vhi_v = v(xpll.vhi)
let ipd_v = v(xpll.ipd)
let ivco_v = v(xpll.ivco)
let power_uw = -1e6*vddv*i(vdd)
echo "vc_v = $&vc_v"
echo "vs_v = $&vs_v"
echo "vlo_v = $&vlo_v"
echo "vpivot_v = $&vpivot_v"
echo "vhi_v = $&vhi_v"
echo "ipd_gate_v = $&ipd_v"
echo "ivco_gate_v = $&ivco_v"
echo "op_power_uw = $&power_uw"

* Judge the solution
* vc must sit on vpivot, since cal holds it there, and every reported node inside the rails.
let inside = (vc_v gt 0) and (vc_v lt vddv) and (vs_v gt -0.01) and (vs_v lt vddv + 0.01)
let inside = inside and (vlo_v gt 0) and (vlo_v lt vpivot_v) and (vpivot_v lt vhi_v) and (vhi_v lt vddv)
let check_op = inside and (power_uw gt 0)
let check_vc_preset = abs(vc_v - vpivot_v) lt 1m
echo "check_op = $&check_op"
echo "check_vc_preset = $&check_vc_preset"
echo "pll_op: done"
.endc
.end
