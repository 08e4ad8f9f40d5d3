* Behavioural non-overlap phase generator
.subckt nocgen vdd vss div st0 st1 st2 phe php pht phtb params: skew=50p gap=40p edge=15p

* Sample the divider states
Asample [st0 st1 st2] [dst0 dst1 dst2] nocgen_adc
.model nocgen_adc adc_bridge(in_low={0.499*vdd} in_high={0.501*vdd} rise_delay=1e-15 fall_delay=1e-15)

* Delay st0 past st1
* st1 toggles a clock-to-output delay after st0 rises, so the transfer decode waits for it to avoid a glitch.
Askew dst0 dst0late nocgen_skew
.model nocgen_skew d_buffer(rise_delay={skew} fall_delay={skew})

* Decode the phases
Ainv0 dst0 dst0b nocgen_inv
Ainv1 dst1 dst1b nocgen_inv
Ainv2 dst2 dst2b nocgen_inv
Aphe [dst2b dst1] dphe nocgen_phe
Apht [dst2 dst1b dst0late] dpht nocgen_pht
Aphp [dst2 dst1b dst0b] dphp nocgen_php
Aphtb dpht dphtb nocgen_inv
.model nocgen_inv d_inverter(rise_delay=1e-15 fall_delay=1e-15)
.model nocgen_phe d_or(rise_delay={gap} fall_delay=5p)
.model nocgen_pht d_and(rise_delay={gap} fall_delay=5p)
.model nocgen_php d_and(rise_delay={skew+gap} fall_delay=5p)

* Drive the outputs
Adrive [dphe dphp dpht dphtb] [phe php pht phtb] nocgen_dac
.model nocgen_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise={edge} t_fall={edge})
.ends nocgen
