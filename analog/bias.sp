* Reference-timed bias and preset ladder
.subckt bias vdd vss en ref ipd ivco vlo vpivot vhi

* Enable inverter
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static logic
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static logic

* Beta multiplier
* The cell runs 80 uA a branch, far above what its mirrors need, because a 5-fin cell had a second,
* low-current operating point on some mismatch draws and put its noise on the ring. The threshold
* spread of its mirrors falls with the square root of their fins, and its relative current noise with
* its size.
Nbeta1 vn vn vss vss nmos_lvt l=40n nfin=80 $ 1 uA a fin, near weak inversion
Nbeta2 vp vn bsrc vss nmos_lvt l=40n nfin=640 $ 8 x Nbeta1 puts about 72 mV on Rbeta
Rbeta bsrc vss {918.75*rscale} $ 14.7k/16, for 16 times the current
Nbetap1 vn vp vdd vdd pmos_lvt l=40n nfin=80 $ matches Nbetap2
Nbetap2 vp vp vdd vdd pmos_lvt l=40n nfin=80 $ 1 uA a fin

* Off state
Noffp vp en vdd vdd pmos_lvt l=20n nfin=1 $ only holds a gate
Noffn vn enb vss vss nmos_lvt l=20n nfin=1 $ only holds a gate

* Start-up
* A copy of the branch current into Rsense is compared with the threshold of an inverter, so the
* kick stays on in any state below about a third of the design current, whatever vn is there.
* The inverter runs from ltop, so the kick is off while en is low.
Nstartsense sense vp vdd vdd pmos_lvt l=40n nfin=16 $ a fifth of Nbetap2: 16 uA puts 1.2 V on Rsense unclamped
Rsense sense vss {75k*rscale} $ 75k: the inverter flips at 20 to 40 % of the design current over the corners
Nkick_p kick sense ltop vdd pmos_lvt l=20n nfin=1 $ only drives a gate
Nkick_n kick sense vss vss nmos_lvt l=20n nfin=1 $ only drives a gate
Nstartkick ltop kick vn vss nmos_lvt l=20n nfin=16 $ 16 fins: a few uA a fin into vn, for the 80 uA cell

* Ring current sink
Nivco ivco vn vss vss nmos_lvt l=40n nfin=50 $ 0.625 x Nbeta1 gives 50 uA

* Preset ladder
Nladder ltop enb vdd vdd pmos_lvt l=20n nfin=16 $ about 0.5k, taken out of Rladder1
Rladder1 ltop vhi {13.5k*rscale}
Rladder2 vhi vpivot {42k*rscale}
Rladder3 vpivot vmid {14k*rscale}
Rladder4 vmid vlo {28k*rscale}
Rladder5 vlo vss {42k*rscale}

* Fast-start timers
* pre is high for about 0.33 us after en rises and clamps the reservoir to vdd/2, which Csc alone
* would fill in microseconds. fast is high for about 0.75 us (0.55 us at ff_hot, 1.0 us at ss) and
* bypasses the ipd and vmid filters, which alone take microseconds. At ff_hot the loop still rings
* at 0.48 us, so fast cannot be shorter. The first inverter of each sees a slow ramp,
* so it is 1 fin.
Rearly en early {1meg*rscale}
Cearly early vss {480f*cscale}
Nearly_n earlyb early vss vss nmos_lvt l=20n nfin=1 $ 1 fin: small crowbar current on the slow ramp
Nearly_p earlyb early vdd vdd pmos_lvt l=20n nfin=1 $ as Nearly_n
Nclamped_n clamped earlyb vss vss nmos_lvt l=20n nfin=1 $ static logic
Nclamped_p clamped earlyb vdd vdd pmos_lvt l=20n nfin=1 $ static logic
Npre_pa pre_mid enb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up of the NOR
Npre_pb pre clamped pre_mid vdd pmos_lvt l=20n nfin=2 $ as Npre_pa
Npre_na pre enb vss vss nmos_lvt l=20n nfin=1 $ static logic
Npre_nb pre clamped vss vss nmos_lvt l=20n nfin=1 $ static logic
Npreb_n preb pre vss vss nmos_lvt l=20n nfin=4 $ drives the 96-fin clamp switch
Npreb_p preb pre vdd vdd pmos_lvt l=20n nfin=4 $ drives the 96-fin clamp switch
Rlate en late {1meg*rscale}
Clate late vss {1.15p*cscale}
Nlate_n lateb late vss vss nmos_lvt l=20n nfin=1 $ 1 fin: small crowbar current on the slow ramp
Nlate_p lateb late vdd vdd pmos_lvt l=20n nfin=1 $ as Nlate_n
Nsettled_n settled lateb vss vss nmos_lvt l=20n nfin=1 $ static logic
Nsettled_p settled lateb vdd vdd pmos_lvt l=20n nfin=1 $ static logic
Nfast_pa fast_mid enb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up of the NOR
Nfast_pb fast settled fast_mid vdd pmos_lvt l=20n nfin=2 $ as Nfast_pa
Nfast_na fast enb vss vss nmos_lvt l=20n nfin=1 $ static logic
Nfast_nb fast settled vss vss nmos_lvt l=20n nfin=1 $ static logic

* Switched-capacitor reference
* Csc is charged to vdd while ref is low and shares its charge with Cres while ref is high, so
* the sink stack carries Csc*fref*(vdd - x) once the amplifier holds x at vdd/2. Csc is drawn
* 1.6 fF small because the switch and wire capacitance on sctop swings with it. Ncharge_en stops
* the pumping while en is low, when it would draw 5 uA into Noffx.
Ncharge_en charge_top enb vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: in series with Ncharge, keeps its settling
Ncharge sctop ref charge_top vdd pmos_sram l=20n nfin=8 $ sram Vt: its leakage into x while ref is high put +0.8 % on the reference at ff_hot
Ndump sctop ref x vss nmos_slvt l=20n nfin=24 $ slvt: only 0.35 V of gate drive, settles Csc to x in 2 ns at ss_cold
Csc sctop vss {48.4f*cscale}
Cres x vss {40p*cscale} $ the dominant pole of the full-gain loop
Noffx x enb vss vss nmos_lvt l=20n nfin=1 $ empties Cres when off

* Clamp the reservoir to vdd/2 in the fast start
* Each clamp resistor has a switch at both ends. Once pre falls, the inner ends are parked at the
* far rail, so the off switches on x see their gate beyond their source by vdd - x. An off 20n
* switch with its gate at its source leaks about 4.7 nA a fin (pmos_lvt) at ss, which on x would add
* to the reference current. The switches on x have their sources near vdd/2, so they open before
* the park devices close.
Nclamp_ps clamp_supply preb vdd vdd pmos_lvt l=20n nfin=96 $ 96 fins: about 1% of Rclamp, as Nclamp_p
Rclamp_top clamp_supply clamp_top {1.25k*rscale} $ fills the 40 pF reservoir within pre at ss_cold
Nclamp_p x preb clamp_top vdd pmos_lvt l=20n nfin=96 $ 96 fins: about 1% of Rclamp, so x lands within a few mV of vdd/2
Npark_top clamp_top preb vss vss nmos_lvt l=20n nfin=1 $ only holds a node
Nclamp_n x pre clamp_bottom vss nmos_lvt l=20n nfin=48 $ 48 fins: as Nclamp_p
Rclamp_bottom clamp_bottom clamp_ground {1.25k*rscale}
Nclamp_ns clamp_ground pre vss vss nmos_lvt l=20n nfin=96 $ 96 fins: with 48 the clamp left x 5 mV above vdd/2
Npark_bottom clamp_bottom pre vdd vdd pmos_lvt l=20n nfin=1 $ only holds a node

* Ipd reference sink
* Same stack and current density as the pd output stack, one eighth of its fins. Its drain is x,
* held at vdd/2, inside the range of the detector's tail at the lock points.
Nsink1 x vgate nsink_1 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink2 nsink_1 vgate nsink_2 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink3 nsink_2 vgate nsink_3 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink4 nsink_3 vgate nsink_4 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink5 nsink_4 vgate nsink_5 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink6 nsink_5 vgate nsink_6 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink7 nsink_6 vgate nsink_7 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink8 nsink_7 vgate nsink_8 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink9 nsink_8 vgate nsink_9 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink10 nsink_9 vgate nsink_10 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink11 nsink_10 vgate nsink_11 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink12 nsink_11 vgate nsink_12 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink13 nsink_12 vgate nsink_13 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink14 nsink_13 vgate nsink_14 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink15 nsink_14 vgate nsink_15 vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack
Nsink16 nsink_15 vgate vss vss nmos_lvt l=160n nfin=128 $ 16 x 128 fins at 4.4 uA: gm/Id near 20, 1.4% sigma with the pd stack

* Gate drive
* Nsource feeds the diode, whose gate carries the sink and, through the filter, the detector. The
* loop sets vgate by the sink stack alone, so the diode need not match it. It is one device and
* carries about 16 times the sink current, so vgate stays a low-impedance node with the 60 pF
* filter on it in the fast start, and Nsource can charge that filter in about 0.1 us.
Ndiode vgate vgate vss vss nmos_lvt l=160n nfin=128 $ one device: about 70 uA at the sink's vgate, 1.6 mS
Nsource vgate vg ampvdd vdd pmos_lvt l=80n nfin=108 $ passes the diode current near vg = ampa; a quarter of the old stack's gate
Noffgate vgate enb vss vss nmos_lvt l=20n nfin=1 $ only holds a gate

* Filter vmid for the amplifier
* The ladder's noise at vmid reaches the sink as that noise times omega Cres inside the reference
* loop's bandwidth. The filter's pole is near 160 kHz, and the ladder's 35 k charges it through the
* bypass in about 40 ns.
Rvmid vmid vmidf {1meg*rscale}
Cvmid vmidf vss {1p*cscale}
Nbypass_vmid vmid fast vmidf vss nmos_slvt l=20n nfin=16 $ slvt: strong at vmid in the cold corners

* Amplifier holding x at vdd/2
* Its DC gain from x is about 25 to 35, because the tail follows the beta multiplier while the
* reference follows Csc, fref and vdd, and vg must sit up to 45 mV off ampa (ff_hot) for Nsource
* to pass the diode current. x then stays within 1.6 mV of vmid. The loop crosses at 4 to 11 MHz
* with 50 to 80 degrees of margin. Its input is x also during pre, so the clamped loop already
* charges the filter there.
Nampx vg x ampt vss nmos_lvt l=160n nfin=400 $ 160n: ro for the gain, and 2.1 mV or less offset sigma for the pair
Nampm ampa vmidf ampt vss nmos_lvt l=160n nfin=400 $ pair to Nampx
Nampd1 ampa ampa nampd_1 vdd pmos_lvt l=80n nfin=24 $ 8 x 24 fins: low gm/Id keeps the load offset near 1 mV
Nampd2 nampd_1 ampa nampd_2 vdd pmos_lvt l=80n nfin=24 $ 8 x 24 fins: low gm/Id keeps the load offset near 1 mV
Nampd3 nampd_2 ampa nampd_3 vdd pmos_lvt l=80n nfin=24 $ 8 x 24 fins: low gm/Id keeps the load offset near 1 mV
Nampd4 nampd_3 ampa nampd_4 vdd pmos_lvt l=80n nfin=24 $ 8 x 24 fins: low gm/Id keeps the load offset near 1 mV
Nampd5 nampd_4 ampa nampd_5 vdd pmos_lvt l=80n nfin=24 $ 8 x 24 fins: low gm/Id keeps the load offset near 1 mV
Nampd6 nampd_5 ampa nampd_6 vdd pmos_lvt l=80n nfin=24 $ 8 x 24 fins: low gm/Id keeps the load offset near 1 mV
Nampd7 nampd_6 ampa nampd_7 vdd pmos_lvt l=80n nfin=24 $ 8 x 24 fins: low gm/Id keeps the load offset near 1 mV
Nampd8 nampd_7 ampa ampvdd vdd pmos_lvt l=80n nfin=24 $ 8 x 24 fins: low gm/Id keeps the load offset near 1 mV
Nampl1 vg ampa nampl_1 vdd pmos_lvt l=80n nfin=24 $ mirror to Nampd
Nampl2 nampl_1 ampa nampl_2 vdd pmos_lvt l=80n nfin=24 $ mirror to Nampd
Nampl3 nampl_2 ampa nampl_3 vdd pmos_lvt l=80n nfin=24 $ mirror to Nampd
Nampl4 nampl_3 ampa nampl_4 vdd pmos_lvt l=80n nfin=24 $ mirror to Nampd
Nampl5 nampl_4 ampa nampl_5 vdd pmos_lvt l=80n nfin=24 $ mirror to Nampd
Nampl6 nampl_5 ampa nampl_6 vdd pmos_lvt l=80n nfin=24 $ mirror to Nampd
Nampl7 nampl_6 ampa nampl_7 vdd pmos_lvt l=80n nfin=24 $ mirror to Nampd
Nampl8 nampl_7 ampa ampvdd vdd pmos_lvt l=80n nfin=24 $ mirror to Nampd
Namptail ampt vn vss vss nmos_lvt l=40n nfin=4 $ 3.6 uA from Nbeta1; low vgs keeps it saturated
Rgain vg ampa {2.4meg*rscale} $ gain 25 to 35 with the 160n pair
Noffvg vg enb vss vss nmos_lvt l=20n nfin=1 $ only holds a gate

* Gate the PMOS stacks off
* The header opens while en is low and Noffvg pulls vg and ampa to vss, so every PMOS stack conducts
* and its inner nodes follow vss. With the gates at vdd instead, those nodes float on leakage far
* below gmin at -40 C and the operating point fails at ff.
Nheader ampvdd enb vdd vdd pmos_lvt l=20n nfin=128 $ 128 fins: carries Nsource's 70 uA as well as the amplifier

* Ipd filter
* Rfilter is 80 k, so the gate leakage of the detector's stack drops only about 0.2 mV across it at
* ss. With that stack's gate the pole is near 30 kHz, which takes the bias's noise out of the loop
* band. In the fast start a transmission gate and Rbypass put the filter on vgate. Rbypass is a
* zero that keeps about 50 degrees of margin with the 60 pF there, and ipd follows vgate through
* it in about 30 ns. The gate's two halves cancel most of their charge as it opens.
Rfilter vgate ipd {80k*rscale}
Cfilter ipd vss {60p*cscale}
Nbypass vgate fast ipd_bypass vss nmos_slvt l=20n nfin=128 $ slvt: the filter sits near vdd/2 with 0.35 V of drive
Nbypass_p vgate fastb ipd_bypass vdd pmos_slvt l=20n nfin=128 $ as Nbypass
Rbypass ipd_bypass ipd {500*rscale}
Nfastb_n fastb fast vss vss nmos_lvt l=20n nfin=4 $ drives the 128-fin bypass half
Nfastb_p fastb fast vdd vdd pmos_lvt l=20n nfin=4 $ as Nfastb_n
Noffipd ipd enb vss vss nmos_lvt l=160n nfin=1 $ empties Cfilter when off, 160n long to leak 0.23 nA at ss (1.8 nA at 20n)

* Wire loads
Cw_enb enb vss {0.15f*cscale*wscale}
Cw_vn vn vss {0.15f*cscale*wscale}
Cw_vp vp vss {0.15f*cscale*wscale}
Cw_bsrc bsrc vss {0.15f*cscale*wscale}
Cw_kick kick vss {0.15f*cscale*wscale}
Cw_sense sense vss {0.15f*cscale*wscale}
Cw_ltop ltop vss {0.15f*cscale*wscale}
Cw_vmid vmid vss {0.15f*cscale*wscale}
Cw_early early vss {0.15f*cscale*wscale}
Cw_earlyb earlyb vss {0.15f*cscale*wscale}
Cw_clamped clamped vss {0.15f*cscale*wscale}
Cw_pre_mid pre_mid vss {0.15f*cscale*wscale}
Cw_pre pre vss {0.15f*cscale*wscale}
Cw_preb preb vss {0.15f*cscale*wscale}
Cw_clamp_top clamp_top vss {0.15f*cscale*wscale}
Cw_clamp_bottom clamp_bottom vss {0.15f*cscale*wscale}
Cw_late late vss {0.15f*cscale*wscale}
Cw_lateb lateb vss {0.15f*cscale*wscale}
Cw_settled settled vss {0.15f*cscale*wscale}
Cw_fast_mid fast_mid vss {0.15f*cscale*wscale}
Cw_fast fast vss {0.15f*cscale*wscale}
Cw_x x vss {0.15f*cscale*wscale}
Cw_sctop sctop vss {0.15f*cscale*wscale}
Cw_charge_top charge_top vss {0.15f*cscale*wscale}
Cw_vgate vgate vss {0.15f*cscale*wscale}
Cw_ampa ampa vss {0.15f*cscale*wscale}
Cw_ampt ampt vss {0.15f*cscale*wscale}
Cw_vg vg vss {0.15f*cscale*wscale}
Cw_ampvdd ampvdd vss {0.15f*cscale*wscale}
Cw_nsink_1 nsink_1 vss {0.15f*cscale*wscale}
Cw_nsink_2 nsink_2 vss {0.15f*cscale*wscale}
Cw_nsink_3 nsink_3 vss {0.15f*cscale*wscale}
Cw_nsink_4 nsink_4 vss {0.15f*cscale*wscale}
Cw_nsink_5 nsink_5 vss {0.15f*cscale*wscale}
Cw_nsink_6 nsink_6 vss {0.15f*cscale*wscale}
Cw_nsink_7 nsink_7 vss {0.15f*cscale*wscale}
Cw_nsink_8 nsink_8 vss {0.15f*cscale*wscale}
Cw_nsink_9 nsink_9 vss {0.15f*cscale*wscale}
Cw_nsink_10 nsink_10 vss {0.15f*cscale*wscale}
Cw_nsink_11 nsink_11 vss {0.15f*cscale*wscale}
Cw_nsink_12 nsink_12 vss {0.15f*cscale*wscale}
Cw_nsink_13 nsink_13 vss {0.15f*cscale*wscale}
Cw_nsink_14 nsink_14 vss {0.15f*cscale*wscale}
Cw_nsink_15 nsink_15 vss {0.15f*cscale*wscale}
Cw_nampd_1 nampd_1 vss {0.15f*cscale*wscale}
Cw_nampd_2 nampd_2 vss {0.15f*cscale*wscale}
Cw_nampd_3 nampd_3 vss {0.15f*cscale*wscale}
Cw_nampd_4 nampd_4 vss {0.15f*cscale*wscale}
Cw_nampd_5 nampd_5 vss {0.15f*cscale*wscale}
Cw_nampd_6 nampd_6 vss {0.15f*cscale*wscale}
Cw_nampd_7 nampd_7 vss {0.15f*cscale*wscale}
Cw_nampl_1 nampl_1 vss {0.15f*cscale*wscale}
Cw_nampl_2 nampl_2 vss {0.15f*cscale*wscale}
Cw_nampl_3 nampl_3 vss {0.15f*cscale*wscale}
Cw_nampl_4 nampl_4 vss {0.15f*cscale*wscale}
Cw_nampl_5 nampl_5 vss {0.15f*cscale*wscale}
Cw_nampl_6 nampl_6 vss {0.15f*cscale*wscale}
Cw_nampl_7 nampl_7 vss {0.15f*cscale*wscale}
Cw_clamp_supply clamp_supply vss {0.15f*cscale*wscale}
Cw_clamp_ground clamp_ground vss {0.15f*cscale*wscale}
Cw_fastb fastb vss {0.15f*cscale*wscale}
Cw_ipd_bypass ipd_bypass vss {0.15f*cscale*wscale}
Cw_vmidf vmidf vss {0.15f*cscale*wscale}
.ends bias
