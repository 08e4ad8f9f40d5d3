* Behavioural dynamic phase detector
.subckt pd vdd vss ref phe php ipd vs hit params: ratio=8 csc=50f fref=250e6 gpre=20m

* Latch the reference edge
* The precharge phase resets the latch, so only the rising edge of ref ends the discharge.
Asample [ref php phe] [dref dphp dphe] pd_adc
.model pd_adc adc_bridge(in_low={0.499*vdd} in_high={0.501*vdd} rise_delay=1e-15 fall_delay=1e-15)
Ahigh dhigh pd_tie
.model pd_tie d_pullup(load=0)
Alatch dhigh dref null dphp dlatch dlatchb pd_latch
.model pd_latch d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1e-15 fall_delay=1e-15 ic=0)
Adrive [dlatch] [latch] pd_dac
.model pd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=5p t_fall=5p)

* Mark an edge inside the window and capture it at php
* The mark clears 30 ps after php rises, so the capture flop takes it first.
Aopen [dphe dlatchb] dopen pd_and
.model pd_and d_and(rise_delay=1e-15 fall_delay=1e-15)
Aclear dphp dclear pd_delay
.model pd_delay d_buffer(rise_delay=30p fall_delay=30p)
Amark dopen dref null dclear dmark null pd_mark
.model pd_mark d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1e-15 fall_delay=1e-15 ic=0)
Acapture dmark dphp null null dhit null pd_capture
.model pd_capture d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1e-15 fall_delay=1e-15 ic=0)
Ahit [dhit] [hit] pd_hit
.model pd_hit dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* Sink Ipd in the evaluate phase
* Ipd = ratio*(vdd/2)*fref*Csc from the supply, and it fades out below 50 mV as a saturated mirror would.
Bsink vs vss I = {ratio*fref*csc*cscale}*0.5*v(vdd,vss)
+ * 0.5*(1 + tanh((v(phe,vss) - 0.5*v(vdd,vss))/(0.05*v(vdd,vss))))
+ * (1 - v(latch,vss)) * tanh(max(v(vs,vss), 0)/0.05)

* Precharge to vdd
Bcharge vdd vs I = {gpre}*(v(vdd,vss) - v(vs,vss))
+ * 0.5*(1 + tanh((v(php,vss) - 0.5*v(vdd,vss))/(0.05*v(vdd,vss))))
.ends pd
