* Behavioural divider by 12, 16 or 20
.subckt divider vdd vss ckp ckn nsel1 nsel0 div div4 st0 st1 st2 params: tclk=20p edge=15p

* Sample the clock and the ratio
* The bridge takes the first time point past mid-supply, so its edges carry up to one time step of error.
Asample [ckp nsel1 nsel0] [dck dsel1 dsel0] divider_adc
.model divider_adc adc_bridge(in_low={0.499*vdd} in_high={0.501*vdd} rise_delay=1e-15 fall_delay=1e-15)

* Divide by 2 twice
Ahigh dhigh divider_tie
.model divider_tie d_pullup(load=0)
Ast0 dhigh dck null null dst0 dst0b divider_tff
Ast1 dhigh dst0 null null dst1 dst1b divider_tff
.model divider_tff d_tff(clk_delay={tclk} set_delay={tclk} reset_delay={tclk} rise_delay=1e-15 fall_delay=1e-15 ic=0)

* Count 3, 4 or 5 periods of st1
* Each counter makes a one-period terminal flag and a count start two periods long, both on st1 rising edges.
Aflag3 dst1 dflag3 divider_flag3
Aflag4 dst1 dflag4 divider_flag4
Aflag5 dst1 dflag5 divider_flag5
Astart3 dst1 dstart3 divider_start3
Astart4 dst1 dstart4 divider_start4
Astart5 dst1 dstart5 divider_start5
.model divider_flag3 d_fdiv(div_factor=3 high_cycles=1 i_count=0 rise_delay=1e-15 fall_delay=1e-15)
.model divider_flag4 d_fdiv(div_factor=4 high_cycles=1 i_count=0 rise_delay=1e-15 fall_delay=1e-15)
.model divider_flag5 d_fdiv(div_factor=5 high_cycles=1 i_count=0 rise_delay=1e-15 fall_delay=1e-15)
.model divider_start3 d_fdiv(div_factor=3 high_cycles=2 i_count=2 rise_delay=1e-15 fall_delay=1e-15)
.model divider_start4 d_fdiv(div_factor=4 high_cycles=2 i_count=3 rise_delay=1e-15 fall_delay=1e-15)
.model divider_start5 d_fdiv(div_factor=5 high_cycles=2 i_count=4 rise_delay=1e-15 fall_delay=1e-15)

* Select the ratio
Ainv1 dsel1 dsel1b divider_inv
Ainv0 dsel0 dsel0b divider_inv
Asel12 [dsel1b dsel0b] dsel12 divider_and
Asel20 [dsel1 dsel0b] dsel20 divider_and
Asel16 [dsel12 dsel20] dsel16 divider_nor
Aflagm3 [dsel12 dflag3] dflagm3 divider_and
Aflagm4 [dsel16 dflag4] dflagm4 divider_and
Aflagm5 [dsel20 dflag5] dflagm5 divider_and
Astartm3 [dsel12 dstart3] dstartm3 divider_and
Astartm4 [dsel16 dstart4] dstartm4 divider_and
Astartm5 [dsel20 dstart5] dstartm5 divider_and
Aflag [dflagm3 dflagm4 dflagm5] dst2 divider_or
Astart [dstartm3 dstartm4 dstartm5] ddiv divider_or
.model divider_inv d_inverter(rise_delay=1e-15 fall_delay=1e-15)
.model divider_and d_and(rise_delay=1e-15 fall_delay=1e-15)
.model divider_nor d_nor(rise_delay=1e-15 fall_delay=1e-15)
.model divider_or d_or(rise_delay=1e-15 fall_delay=1e-15)

* Drive the outputs
Adrive [dst0 dst1 dst2 ddiv dst1] [st0 st1 st2 div div4] divider_dac
.model divider_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise={edge} t_fall={edge})

* Clock input load
* A fixed 0.5 fF stands in for the gates of the first TSPC stage.
Cckp ckp vss {0.5f*cscale}
Cckn ckn vss {0.5f*cscale}
.ends divider
