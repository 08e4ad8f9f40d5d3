Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked concrete
cases through it by hand. The table keeps each fault they could show, with its severity, the fix
taken into the plan and the test or run that covers it. Where that test comes with a part that is
not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At N = 16 a unity-gain frequency of 8 MHz gives a closed-loop bandwidth of about 12.9 MHz
       in the sampled loop (about 1.5 times fu), above the 12 MHz limit.
     - high
     - Target fu of about 6.8 MHz through the count target of the gain trim. Loop delay counted
       from the divider edge. Loop-gain spread budgeted at +/-14 %.
     - Model bench ``bandwidth`` at every corner, and a unit test of the bandwidth extraction
       against the analytic sampled loop: ``tests/test_model.py`` gives 12.93 MHz at fu = 8 MHz with
       the transfer at 0.8 of a period. The model bench gives 23.94 MHz at ss (listed).
   * - R2
     - Counting ``div`` for 256 cycles resolves the gain only to +/-7.7 %, and a binary search of
       the gain code takes 9.7 us against 5 us.
     - high
     - Count the divide-by-4 output. Make the gain bank linear in its code, measure once at the
       mid code, compute the code, verify once and step by one.
     - Logic bench lock time at N = 12, 16, 20 with the gain law moved by +/-30 % and a case that
       needs code 0 or 15. The logic bench locks in 4.036 to 4.096 us in every such case (hand parameter
       sets).
   * - R3
     - A binary capacitor band bank gives band steps from 12.8 % down to 4.6 %, so the fastest
       pairs fail the 15 % overlap row.
     - high
     - The 4-bit band code is decoded to 15 thermometer segments sized for equal frequency
       ratios.
     - Ring bench ``band_overlap`` over every adjacent pair at every corner. The segments are in
       the ring. The ring bench gives 22.59 % at tt, 17.99 % at ss and 24.78 % at ff at the trim's
       gain codes, after the segments were rescaled at ss.
   * - R4
     - A four-step band search on ``div`` over 32 cycles can end a full band step from the target,
       outside the pull-in range of the loop, at ff and 4 GHz.
     - high
     - Count the divide-by-4 output, add a fifth comparison that keeps the nearer band, and centre
       the presets at 0.3, 0.6 and 0.9 of vdd in the detector range.
     - Logic bench sweep of the target across one band step in 0.5 % steps at tt, N = 16: lock in
       every step, vc between 0.291 and 0.584 V.
   * - R5
     - A lock detector that allows one count of error keeps lock asserted on a ring that slips a
       cycle every few hundred nanoseconds.
     - high
     - Lock on zero count error in four successive 32-cycle windows; loss of lock on any error in
       two successive windows or four missed evaluate windows.
     - Logic bench drift cases of 2, 3 and 4 %: lock falls 13, 12 and 31 cycles after the drift.
   * - R6
     - Mismatch in the 8:1 Ipd mirror goes straight into the loop gain, which the trim does not
       measure.
     - medium
     - Size the mirror for a sigma of 3 % or less, in saturation down to vs = 0.14 V at ss, with
       its drain capacitance counted in C1. See also case S1.
     - Model bench bandwidth over 10 mismatch seeds at every corner: 8.337, 10.66 and 8.56 MHz worst
       at tt, ss and ff in the CI run of commit 8e24cb3, after the beta multiplier was redrawn.
       The Ipd spread is 2.47 to 2.95 % in hand runs, inside the 3 % here and above the 2 % of
       case S1 (``ipd_mismatch``).
   * - R7
     - The duty budget gave the sense offset 1.0 % at 4 sigma at 0.7 V, which is 1.05 % at
       0.665 V and breaks the 1.5 % total.
     - medium
     - Budget the sense offset at 0.8 % at 0.665 V (sigma of 2.7 mV or less).
     - DCC bench over mismatch seeds at every corner: 0.705 % worst at ss, and a sense offset of
       0.73 % at 4 sigma at 0.665 V over 200 seeds after the corrector's mirror was widened (dcc
       bench).
   * - R8
     - The detector and bias contribute about 1.4 ps of jitter, not 0.8 ps, so the total is
       2.2 ps and the 3 ps stretch row is at risk.
     - medium
     - Filter the Ipd mirror gate well below the reference rate; budget 1.4 ps.
     - Model jitter at ss broken down by source: 7.741 ps, of which 1.084 ps detector and 1.541 ps
       bias; the ring dominates (listed).
   * - R9
     - The benches need about 123 CPU minutes, and the cost of the loop run per device and step
       was not known.
     - medium
     - Measure the cost on the first loop run and record it, use the two-run form where a corner
       would exceed 30 minutes, and run benches side by side.
     - The loop bench prints its wall time, steps, device count and cost per device and step.
       The first CI run at tt measured 23.5 us per device and step (348 devices, 125,778 steps,
       1027 s), recorded under Results in the README.
   * - R10
     - At N = 12 the divide-by-3 states (1.33 ns each) cannot place a 3.2 ns evaluate window with
       transfer and precharge in the rest of the period.
     - low
     - Decode the phases from the divider's states at ring-cycle resolution.
     - The divider and phase generator decks at N = 12, 16 and 20.
   * - S1
     - The Ipd mirror cannot meet 3 % matching and its headroom together. At 4.4 uA in 64 fins
       (68 nA a fin) the devices are in weak inversion with gm/Id near 35 /V, measured on the
       bias and detector decks, so the 64:512 pair alone has a sigma near 14 % with 30 mV over the
       square root of the fins. Forcing gm/Id down to 8 needs about 0.25 V of overdrive, which the
       output device cannot have at vs = 0.14 V. The gain trim measures only Kvco, so this error
       goes straight into the loop gain, and a bandwidth figure taken without mismatch hides it.
     - high
     - Partly fixed. The bias and detector were rebuilt on 16-high series stacks (case F3), and the
       bandwidth figure is now the worst over mismatch seeds. A 5-fin beta multiplier fell to a
       second operating point on one draw and took the amplifier's tail with it; it is now drawn
       16 times larger with a start-up that senses its branch current, and no seed falls. The
       spread is 2.47 to 2.95 % in hand runs of the model bench's step, above the 2 % aimed at.
     - Model bench over 10 seeds and ``benches/ipd_mismatch.py``. Listed in ``signoff/pending``
       (``ipd_mismatch``).
   * - S2
     - A corrector that compares the averages of out and outb settles when their duties are
       equal, which is 50 % only if they are complementary. Ring halves of equal duty (both high
       45 % of the time) through matching paths give out and outb the same wrong duty, and a bench
       with complementary inputs hides it.
     - high
     - Fixed in the buffer. Only inp is used, out and outb are split from one trimmed edge, so
       they are complementary by construction, and inn carries a gate-only dummy to keep the ring
       loads equal.
     - The buffer deck drives inputs of equal duty half a period apart. The dcc bench of the
       sign-off carries it as the cases e40 and e60 over mismatch seeds (0.705 % worst at ss).

Review of the first loop
========================

The landed first loop was read as a designer reads it and its decks and loop bench were run at
every corner. Each row is a failing case seen in that design. The covering run or test is named,
with its result where it was run for this table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ff the loop bench stopped in its switching pre-run, with a singular matrix at the
       internal node of the filter's transfer dummy and then a time step too small at the
       reference buffer. Devices with drain and source tied also left the loop without an
       operating point.
     - high
     - Every device in the filter, phase generator and buffer now has a DC path (the dummies
       are split or copied as driven inverters, see the failure notes of each block).
     - ``benches/blocks/pll_op.sp`` (operating point of the whole top level) and the loop bench
       at ff. The filter, phase-generator and buffer decks now find their operating points. The whole top level still has none at any corner (the TSPC divider has dynamic nodes, and the buffer alone fails at tt), so the loop bench starts with uic from a settled bias. Listed as ``loop_operating_point``. The loop bench now runs at ff (the model bench's bias run falls back to gear there) and the loop locks: 16 ring cycles in each of the last 10 periods, spur -86.52 dBc, step_error_pct 0.542 (CI run of commit 4b3d509).
   * - F2
     - The detector gain was about 10 % high and moved with the lock point: a mirror ratio of
       8.58 for 8, and Ipd falling from 37.3 to 31.5 uA as vs went from 0.6 to 0.14 V.
     - high
     - The bias copies the switched-capacitor current into a sink stack whose gate is the
       detector's gate, and the detector's output is the same stack at eight times the fins, so
       the ratio no longer rests on unequal drain voltages. The trim targets fu = 6.4 MHz through
       the model's count targets.
     - ``benches/blocks/pd.sp`` and ``benches/blocks/bias.sp`` at every corner; the model bench
       ``bandwidth``. At tt the pd deck holds Ipd within -0.65 % and +0.82 % of its vpivot value over vlo to vhi, with the ratio 0.03 % off. At ss the ratio is 1.49 % low and Ipd 8.4 % low at 0.14 V, and at ff Ipd is 5.9 % off at vhi (listed as ``bias_ss_ff``). The model bench first read the effective C1 as 110 fF at tt, because its timing runs let the detector's stack lift the filtered ipd node at the start (see the failure note on the detector current in the model bench's timing runs); with that node held while the stack charges, it reads 200.3 fF at tt, 221.9 fF at ss and 182.5 fF at ff.
   * - F3
     - Ipd mismatch was outside the trim (sigma near 14 % for the 64:512 pair and near 38 % for
       the bias's source mirror).
     - high
     - Larger series stacks in the bias and detector; the bandwidth figure is the worst over
       fixed mismatch seeds.
     - The model bench over seeds and ``benches/ipd_mismatch.py``. Not met. The step now starts each seed from the bias run's held nodes (see the failure note on the mismatch step at ff), and hand runs gave sigma(Ipd)/Ipd of 1.96 % at tt, 2.32 % at ss and 2.09 % at ff with no seed falling. In the sign-off's own draw, seed 3 at ss leaves the held state for a second operating point of the beta multiplier and Ipd settles near 19 % of nominal (CI run of commit f17c351 and a hand run of its deck; failure note on the bias's collapse under mismatch). Three amplifier reworks reached 1.06 to 1.71 % in side runs but missed the bias deck's other checks. Listed as ``ipd_mismatch`` and ``bandwidth``.
   * - F4
     - The loop locked at vc = 0.6015 V at tt, 98 mV from vdd, because the bench picked its band
       from 3 ns sweeps.
     - medium
     - The loop bench starts from the codes that the logic picks in the model at that corner and
       prints the distance of vc to vlo and vhi.
     - Loop bench at every corner; logic bench target sweep across one band step. At ss the logic around the model picked band 12 and gain 8 and locked at vc = 0.385 V, 186 mV above vlo and 213 mV below vhi (model bench, hand run). The loop bench prints ``vc_to_vlo_mv`` and ``vc_to_vhi_mv``.
   * - F5
     - After lock at tt the phase offset drifted 15 ps over the last 190 ns, and Ipd took 501 ns
       to settle to 1 %.
     - medium
     - The reworked bias settles Ipd in 445 ns at tt with its 1 MHz filter and drifts 0.02 %
       between 1.0 and 1.1 us. The loop bench prints the drift over the 20 ns before its step.
     - Bias deck ``check_drift`` at every corner; loop bench drift figure. With the parked reservoir clamp the bias deck drifts +0.003 % at tt, -0.098 % at ss and +0.004 % at ff. The loop bench pre-runs the bias with the detector load on ipd and holds the settled bias nodes for the first 8 ns.
   * - F6
     - At ff the band search's first step runs near 5.5 GHz, so a counter timed for 1.25 GHz
       that drops counts drives the search to band 15.
     - medium
     - The ring bench prints the fastest frequency the search can meet (5.59 GHz at tt, band 14,
       so 1.40 GHz at the divide-by-4 output). The logic counts div4 in its own clock domain on
       both edges. The divider deck runs over the ring's whole reach.
     - Ring bench ``f_search_max_ghz``; logic bench counter case at 1.41 to 1.61 GHz; divider
       deck. The divider deck counts every ratio in use at 7.5 GHz at tt, 6.0 GHz at ss and 9.8 GHz at ff. The unused code 11 stops at 9.8 GHz at ff (listed as ``divider_nsel11_ff``).
   * - F7
     - The tt loop's phase error had closed-loop poles at 1.3 to 1.4 times the intended loop
       gain (f-3dB of 15 to 18 MHz).
     - high
     - The trim's count targets come from the model for fu = 6.4 MHz, and the loop bench starts
       from the codes that the logic picks.
     - Model bench ``bandwidth``; loop bench ``step_error_pct``. The model's own analysis gives
       15.6 MHz at fu = 8.8 MHz and 17.2 MHz at fu = 9.4 MHz (0.9 of a period of transfer delay),
       as the review found. With the trim's targets from the design's detector gain, the model bench gives a nominal bandwidth of 10.18, 9.909 and 9.504 MHz at tt, ss and ff, and the loop on transistors follows the model within 1.2 to 1.9 % after a 100 ps step (CI run of commit 4b3d509). The worst seed misses (see G4).

Review of the updated plan
==========================

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ff and N = 12, and at ss and N = 20, a search that ends at band 0 or 15 would be
       judged a failure although the trimmed band still reaches the target.
     - high
     - Calibration fails only when 8N lies outside the counts at vlo and vhi less a margin after
       the trim, or the gain code saturates.
     - Logic bench cold starts at ff, N = 12 (band 0, gain 4, lock in 4.228 us) and at ss,
       N = 20 (band 14, gain 9, 4.072 us), on the hand parameter sets.
   * - G2
     - A phase step compared from the same start measures the model's static accuracy, not its
       dynamics.
     - high
     - The loop bench settles the transistors first, steps the reference by 100 ps, starts the
       model from the settled state, and compares each run's deviation from its own final
       value, normalised by its own deviation at the step.
     - Loop bench ``step_error_pct`` and its unit tests in ``tests/test_loop.py``. The CI run of commit 4b3d509 gives 1.222, 1.929 and 0.542 % at tt, ss and ff, and tt hand runs on the blocks before that version's ring and bias changes gave 2.786 % at N = 16, 0.456 % at N = 12 and 1.506 % at N = 20. An earlier run gave 39.95 % while the model bench read the detector gain twice too high.
   * - G3
     - A target 0.05 to 0.2 % beyond the detector's reach slips once every 63 to 220 cycles,
       which 32-cycle count windows cannot see.
     - high
     - The detector brings out ``hit``, synchronised on ref. Lock needs ``hit`` on every cycle
       of four windows, and four missing ``hit`` in a row raise loss of lock.
     - ``benches/blocks/pd.sp`` hit cases at every corner; logic bench cases 0.05, 0.1 and 0.2 %
       beyond reach (lock fell 26, 23 and 21 cycles after the drift); the fault
       ``lock_ignores_hit``, which the bench catches with three failures.
   * - G4
     - The loop-gain spread's worst case exceeded the -12 % side of the bandwidth window.
     - medium
     - Count both edges of div4, sigma(Ipd) at 2 % or less, and two count targets for each N,
       for lock points below and above vpivot.
     - Model bench ``bandwidth``, worst over seeds, at every corner; the logic bench's target
       sweep. The mismatch step now runs at every corner, ff included. Its worst seed misses at ss, where one draw of the beta multiplier falls to a low-current state (listed under ``bandwidth`` and ``ipd_mismatch``); see the README's results for the figures of the last CI run.
   * - G5
     - Thermal noise of the bias reached the loop band because the Ipd gate filter acted only
       above 32 MHz.
     - medium
     - The Ipd gate filter is at 0.35 MHz at tt (bias deck), and the model applies Ipd noise as
       a change in the discharge rate.
     - Bias deck ``filter_pole_mhz`` and ``check_filter``; model ``jitter`` at ss by source
       (bias share). The bias deck gives a filter pole of 0.66 MHz at tt, 0.64 MHz at ss and 0.69 MHz at ff, with an 80 k filter resistor. The bias share of the ss jitter estimate was 1.516 ps in the last hand run of the model bench.
   * - H1
     - At 0.665 V these devices are slower cold than hot, so band 15 at vhi reaches only about
       4.09 GHz with slow devices cold and band 0 at vlo stays above 3.3 GHz with fast devices
       hot, while the three corners signed off before (ss hot, ff cold) were the mildest for
       speed.
     - high
     - Two more sign-off corners, ss_cold and ff_hot, at which every sign-off bench runs. The
       ring's current is to be made to hold over temperature and rscale in its redesign.
     - Ring bench ``range_low``, ``range_high`` and ``band_overlap`` at all five corners. Both
       ends hold with the ring's own switched-capacitor reference (2.9031 GHz at ff_hot,
       5.2564 GHz at ss_cold, least overlap 17.58 % at ss; clean-clone CI run of commit 89a8475).
   * - H2
     - Every bench started the ring with an ideal 200 uA kick into one side, so none showed the
       pseudo-differential ring leaving its in-phase mode by itself.
     - low
     - Every bench starts the ring from 1 mV between the sides of its first stage. No start-up
       circuit, since no corner or seed rests in phase.
     - The ring bench's start-up step (project row ``ring_start``): eight mismatch seeds at each
       corner from equal sides, none in phase (signoff sim at tt and ss_cold, hand runs of the
       step at ss, ff and ff_hot).
   * - J3
     - The amplifier that holds the switched-capacitor node at vdd/2 took its tail from the beta
       multiplier, with a DC gain near 3, so the reference moved by -2.9 % at slow devices cold
       and +6.0 % with fast devices hot, which the trim cannot see.
     - high
     - Hold the node at vdd/2 within 3 mV at every corner by gain rather than by a tail that
       follows the reference (failure note on the reference current at the crossings). The
       amplifier now runs at full gain with its vmid filtered, and the reference check passes at
       all five corners (-0.982 % at ss_cold, +0.835 % at ff_hot, bias deck hand runs on the bias
       of commit d563d85).
     - Bias deck ``check_reference`` at all five corners and the crossings; model bench
       ``bandwidth`` at all five corners. Listed in ``signoff/pending`` as ``bias_reference``.
   * - H4
     - The Ipd filter's 3 pF gave 1.5 ps of kT/C to the bias's 2.035 ps jitter share at ss, and its
       branches 1.4 ps more.
     - medium
     - A 60 pF Ipd filter behind 80 k (pole near 30 kHz) charged by a fast-start diode of about
       16 times the sink current and a bypass, sized from the Ipd sensitivity (a change d in Ipd
       moves the edge by d times the lock offset).
     - Bias deck at all five corners (hand runs on the bias of commit d563d85: Ipd settles to 1 %
       in 484.8 to 751.9 ns, the ss figure 1.9 ns over the deck's 750 ns, listed under
       ``bias_reference``); model bench jitter by source at ss, bias share 0.334 ps
       (clean-clone CI run of commit 89a8475).
   * - H5
     - The ring's reference branch is mirrored 11.9:1 into the stage sink, so its noise reaches
       every stage at once, about 2 ps squared of the ring's share at ss.
     - medium
     - The ring's current is its own line in the estimate, through the ring's measured
       sensitivity to its sink current. The branch now comes from a switched capacitor of the
       ring's own. A larger branch is the fix still open (failure note on the ring reference's
       noise: 8.3e-5 rms relative at ss against the 3e-5 aimed at).
     - Model bench ``jitter_ring_current_ps`` at ss: 2.516 ps of 2.857 ps (clean-clone CI run of commit 89a8475).
   * - H6
     - The estimate left out the output buffer and corrector, the window path, the reference
       latch and the ring's current, and took a nominal lock offset and loop gain.
     - medium
     - Each is now a source of its own, the lock offset comes from the measured C1 and Ipd(vs),
       and the row takes the worst mismatch seed's loop gain. The model's own jitter function
       counts the same sources.
     - ``tests/test_noise.py`` and ``tests/test_model.py`` (known answers for the new shapings);
       model bench at ss, 2.857 ps at seed 7's loop gain, 2.833 ps nominal (clean-clone CI run of commit 89a8475). The
       bench stopped at ss_cold in that run on the ring noise deck's operating point, which the
       decks now recover by tying the band decoder's floating nodes (listed under ``pll:spec:jitter``).
   * - J1
     - The band search counted the ring 256 ns after enable, while a reference-fed ring current
       was still 8 to 40 % off, so the search could pick a band that cannot reach the target.
     - high
     - The start step lasts 256 reference cycles (1.024 us), longer than the ring current's
       0.1 % settling at every corner (520 to 776 ns, ring bench in the clean-clone CI run of commit 89a8475).
       The model's ring can start off its final frequency and settle.
     - Logic bench cases ``moving_ring_slow`` and ``moving_ring_fast`` (a ring 40 % slow or 27 %
       fast at enable, 0.1 % off at the end of the start step, picks the settled ring's band 8,
       gain 6; with 10 % left both pick another code). Lock at N = 16 is 4.296 us at ss and
       4.288 us at ss_cold (model bench in the clean-clone CI run of commit 89a8475, ss_cold from its log).
   * - J2
     - A slow relative change d in the ring's current moves the output edge by about 25 ns times
       d, ten times the Ipd sensitivity, so the ring's current needs d within 3e-5 rms.
     - high
     - The current comes from a switched capacitor of 2.0 pF through a strong-inversion 1:1 copy,
       with the amplifier's filter inside its loop and, after a settling phase, a 1 M gate filter.
       It meets the range at all five corners, but its noise was 7.5e-5 to 8.3e-5 rms at ss before
       the settling phase, since each device in the path adds about 4kT/(I V).
     - Ring bench range rows at all five corners; model bench ring-current share at ss (2.516 ps,
       clean-clone CI run of commit 89a8475); failure notes on the ring reference's noise, range and settling phase.
   * - J5
     - The faults ran one after another and the Csc fault reran the whole model bench, noise
       decks and seeds included, at every corner, so sign-off neared CI's time limit.
     - medium
     - The model's planted fault doubles the detector's mirror ratio and is caught by a short
       model run at the nominal draw (``model_nominal`` at tt, without seeds or noise decks).
     - The fault ``pd_mirror_double`` (bandwidth 24.35 MHz at tt in a hand run of the patched
       copy); CI's wall time in the README.
   * - H7
     - The band and gain override bits were read live, so an override of 0x188 written while the
       band search ran stopped the search after its second step, trimmed band 4 and failed as too
       slow, though the register map takes an override at the next calibration.
     - medium
     - The sequencer latches the override bits with N and the targets when a calibration starts.
     - Logic bench case ``override_in_search``: 0x188 written at band 4, the calibration still
       locks at band 8, gain 6 (logic bench hand run on the merged logic, 47 cases, 0 failures).
   * - H8
     - The divide-by-4 counter's running flag cleared only on a div4 edge, so a restart while div4
       was stopped added the next window to the old count (382 read for about 260).
     - low
     - The div4 domain is held in reset through the start step (``settle`` high), so every
       calibration starts from cleared counters, as after a reset.
     - Logic bench case ``div4_stopped_restart``: 232 edges read after the restart for 260.1 in a
       whole window, with div4 running 30 of the window's 32 cycles (same run).
   * - H9
     - Nothing timed out while waiting for lock, so with runt pulses on div4 the calibration
       ended done with lock low, and stayed there.
     - medium
     - A lock time-out 128 reference cycles after the loop is closed, twice the close step and one
       lock window, with reason 5 and a sticky STATUS bit 10, and a new calibration when relock is
       enabled.
     - Logic bench cases ``runts_timeout`` (the loop reopened 128 cycles after the close with
       relock, status 0x0680, and 129 cycles after it without) and ``slow_lock`` (a good lock 127
       cycles after the close does not trip it) (same run).
   * - J4
     - The slowest model lock was 4.23 us, and a longer start step brings it near 5 us. A lock
       time-out sized inside the lock-time budget would leave less than one 32-cycle window beyond
       a good lock and end good but slow locks again and again.
     - medium
     - The start step is 256 cycles, the verify count and the close step stay at 128 and 32
       cycles, and the time-out is 128 cycles after the close, about twice the model's slowest
       close-to-lock time (63 cycles at every corner and ratio in the clean-clone CI run of commit
       85d7d27).
     - Model bench lock time at the five corners (4.248 to 4.300 us at N = 12, 16 and 20 in the
       same run, N = 12 at ff_hot not calibrated there and listed); logic bench cases
       ``slow_lock`` and ``runts_timeout``.
   * - J6
     - The datasheet read three seeds' duty as a bound over mismatch, per-corner count targets as
       a chip's, and every row as met.
     - low
     - Each now says what was run.
     - Datasheet: Registers, Results, What is still open.

Runs behind the results
-----------------------

These notes keep the hand runs and earlier versions behind the figures of the README's results.

The first run at five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One run of ``bash .ci/run`` on a clean clone of commit f64ff04 (``signoff run signoff/pll.toml`` on 8
cores) ended ``SIGNOFF OPEN`` on the ring whose current followed the bias. Its bands covered 3 to 5 GHz
at tt, ss and ff but not at ss_cold or ff_hot, so the logic failed its calibration at N = 16 and 20 at
ss_cold and at N = 12 at ff_hot, and the rows that need those lock points had no figure there. That
miss led to the ring's own switched-capacitor reference.

.. csv-table::
   :header-rows: 1

   "Row", "Specification", "tt", "ss", "ff", "ss_cold", "ff_hot", "Source"
   "Lowest frequency, band 0 at vlo", "3.0 GHz or less", "2.1748 GHz", "1.7450 GHz", "2.9383 GHz", "1.3390 GHz", "3.6423 GHz", "schematic, ring bench"
   "Highest frequency, band 15 at vhi", "5.0 GHz or more", "6.2930 GHz", "5.1218 GHz", "8.2868 GHz", "4.0945 GHz", "9.8922 GHz", "schematic, ring bench"
   "Least adjacent-band overlap at the trim's gain codes", "15 % or more", "23.17 %", "19.01 %", "26.10 %", "11.27 %", "12.72 %", "schematic, ring bench"
   "Fastest frequency the band search meets", "", "5.5923 GHz", "4.8798 GHz", "5.0345 GHz", "3.8281 GHz", "6.2294 GHz", "schematic, ring bench"
   "Output duty error, worst over 3 seeds and 5 input cases", "1.5 % or less", "0.4492 %", "0.7054 %", "0.4917 %", "0.6507 %", "0.4748 %", "schematic, dcc bench"
   "Closed-loop bandwidth after trim, worst of 10 mismatch seeds", "8 to 12 MHz", "10.95 MHz", "10.65 MHz", "8.584 MHz", "no figure", "8.885 MHz", "model, model bench"
   "Phase margin, worst of 10 seeds", "50 deg or more", "70.29 deg", "70.63 deg", "71.21 deg", "no figure", "71.6 deg", "model, model bench"
   "Integrated jitter, 10 kHz to 125 MHz, N = 16", "4 ps or less at ss and ss_cold", "", "3.913 ps", "", "no figure", "", "model from ISF and .noise sensitivities, model bench"
   "Lock from cold start at N = 16", "5 us or less", "3.5 us", "3.516 us", "3.492 us", "no figure", "3.688 us", "model with the RTL under cocotb, model bench"
   "Lock on transistors, last 10 cycles", "locks and holds", "locked", "locked", "locked", "locked", "locked", "schematic, loop bench"
   "Reference spur", "-35 dBc or lower", "-79.83 dBc", "-83.09 dBc", "-84.92 dBc", "-91.4 dBc", "-81.38 dBc", "schematic, loop bench"
   "Power, analog blocks, divider, buffer and eight-phase output", "20 mW or less at tt", "2.443 mW", "", "", "", "", "schematic, loop bench"
   "Model against transistors on a 100 ps step", "20 % or less", "2.554 %", "1.424 %", "0.6911 %", "1.928 %", "4.59 %", "schematic and model, loop bench"
   "Logic bench failures, outputs unknown after reset", "0, 0", "0, 0", "", "", "", "", "RTL under Icarus, logic bench"
   "Routed logic: violations, setup and hold slack (slow and fast libraries, 5 % derate)", "0, 0 ns or more, 0 ns or more", "0, 0.0254 ns, 0.0343 ns", "", "", "", "", "routed logic, flow bench"

.. csv-table::
   :header-rows: 1

   "Row", "Limit", "tt", "ss", "ff", "ss_cold", "ff_hot", "Source"
   "Jitter at N = 12", "4 ps or less", "3.713 ps", "3.44 ps", "4.384 ps", "5.321 ps", "no figure", "model, model bench"
   "Jitter at N = 20", "4 ps or less", "3.48 ps", "3.324 ps", "3.794 ps", "no figure", "3.057 ps", "model, model bench"
   "Lock from cold start at N = 12", "5 us or less", "3.504 us", "3.524 us", "3.676 us", "3.496 us", "no figure", "model with the RTL, model bench"
   "Lock from cold start at N = 20", "5 us or less", "3.5 us", "3.516 us", "3.496 us", "no figure", "3.516 us", "model with the RTL, model bench"
   "Ring start-up runs resting in phase, of 8 seeds", "0", "0", "0", "0", "0", "0", "schematic, ring bench"
   "Bandwidth at the nominal draw", "8 to 12 MHz", "10.35 MHz", "", "", "", "", "model, model_nominal bench"
   "Eight phases: largest spacing error at 3, 4 and 5 GHz", "1 ps or less", "0.5313, 0.1850, 0.2307 ps", "", "", "", "", "schematic, phase8 deck"
   "Eight phases: largest duty error at 3, 4 and 5 GHz", "2 % or less", "0.1663, 0.1067, 0.0363 %", "", "", "", "", "schematic, phase8 deck"

The redrawn ring current and bias filter, first hand runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Hand runs of the sign-off benches on commit b7dc187 (and a5ef5bd at tt and ff for the ring), after the
ring took its current from a switched capacitor of its own, the bias gained its 60 pF Ipd filter and
the start step grew to 256 reference cycles. The tt and ff ring runs predate a 3.7 fF move from
segment 8 to segment 7.

.. csv-table::
   :header-rows: 1

   "Row", "Specification", "tt", "ss", "ff", "ss_cold", "ff_hot", "Source"
   "Lowest frequency, band 0 at vlo", "3.0 GHz or less", "2.2638 GHz", "2.0463 GHz", "2.4548 GHz", "1.8228 GHz", "2.9777 GHz", "schematic, ring bench"
   "Highest frequency, band 15 at vhi", "5.0 GHz or more", "6.4677 GHz", "5.9141 GHz", "6.9379 GHz", "5.4978 GHz", "8.0961 GHz", "schematic, ring bench"
   "Least adjacent-band overlap", "15 % or more", "26.97 %", "15.03 %", "29.13 %", "25.70 %", "24.75 %", "schematic, ring bench"
   "Ring current settled to 0.1 % after enable", "within the start step", "584 ns", "972 ns", "560 ns", "776 ns", "544 ns", "schematic, ring bench"
   "Bandwidth, worst of 10 seeds, N = 16", "8 to 12 MHz", "", "9.390 MHz", "", "9.562 MHz", "", "model, model bench"
   "Lock from cold start, N = 16", "5 us or less", "4.272 us", "4.300 us", "", "4.276 us", "", "model with the RTL"
   "Integrated jitter, N = 16, worst seed", "4 ps or less", "", "2.734 ps", "", "no figure", "", "model, model bench"

The three ratios at tt on an earlier version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make -j2 ratios``, which then ran at tt alone, ran the loop bench at N = 12 and 20, each from the lock point that the
logic picked around the model at that ratio. The N = 12 and 20 rows come from its run on commit
fe0aaef (schematic, loop runs of 260 and 278 s), the N = 16 row from the CI run of commit 7e7c3fe.
All three lock, with the ring counting exactly N cycles in each of the last 10 reference periods.

.. list-table::
   :header-rows: 1

   * - N
     - Band, gain
     - Reference delay after div, last 10 periods
     - vc
     - Settling after the step
     - Spur
     - Power
     - step_error_pct
   * - 12
     - 4, 4
     - 1138.34 ps, 0.17 ps peak to peak
     - 0.5102 V
     - 60 ns
     - -88.75 dBc
     - 1.934 mW
     - 1.896 %
   * - 16
     - 9, 5
     - 1906.50 ps, 0.29 ps peak to peak
     - 0.3787 V
     - 56 ns
     - -83.6 dBc
     - 1.919 mW
     - 1.952 %
   * - 20
     - 12, 5
     - 1161.64 ps, 0.14 ps peak to peak
     - 0.5056 V
     - 52 ns
     - -89.01 dBc
     - 2.023 mW
     - 0.6411 %


An earlier version of the target started every ratio from N = 16's codes and did not lock at 12 or
20 (failure note on the loop at N = 12 and 20). The bias, the detector, the filter and the eight-phase
output have changed since commit fe0aaef, and the three ratios have not been run on transistors
again; the CI run above covers N = 16 at every corner.

The lock plot comes from ``tools/plot_lock.py`` on the loop bench at tt in the clean-clone CI run of
commit 89a8475 (schematic), and the tuning curves from ``tools/plot_tuning.py`` on the ring bench at
the five corners in the same run. The phase-noise plots by source (``noise_ss.png``,
``noise_ss_cold.png``) come from ``tools/plot_noise.py`` on the model bench at ss in the same run and
at ss_cold in the clean-clone CI run of commit 96d5ad5.

Crossings
~~~~~~~~~

``tools/crossings.py`` runs each block's deck at three crossings of the specification's ranges: fast
devices hot at the low supply, and ss and ff devices each with its passives moved against them.
Slow devices cold is the sign-off corner ss_cold, and fast devices hot at the high supply is ff_hot,
so their decks run there with ``tools/run_deck.sh``. The table in ``doc/crossings.md`` comes from the
tool's run on commit 1e95c6d, when slow devices cold was still a crossing, and still shows that
column. Hand runs of the block decks at ss_cold and ff_hot (schematic, ``tools/run_deck.sh`` on commit
5934f5f) meet every check but two: the detector's saturation check at ff_hot (-5.312 % against
-5 %) and the filter's transfer settling at ss_cold (9.626 mV against 1 mV). At the three crossings
the ring's cover of 3 to 5 GHz breaks, because the ring's reference current follows temperature and
the resistors (failure notes on the ring's range at the crossings), the detector misses its
saturation check and the filter its transfer settling and hold with fast passives at ss. These are
listed in ``signoff/pending``.

Ring start-up
~~~~~~~~~~~~~

Every bench starts the ring from 1 mV between the two sides of its first stage, set by ``.ic``, and
no ideal source starts it. The ring bench also starts the ring as the start step leaves it (band 8,
gain 8, vc at vpivot), with every node at zero and the bias starting itself, over eight mismatch
seeds (threshold offsets of 30 mV/sqrt(nfin) on every ring and bias device, seeds 1 to 8). In
``signoff sim`` runs of the ring bench on commit 6f693d3 (schematic), every run at tt and ss_cold is
differential within 1.6 ns, with a least differential swing of 1.972 and 1.992 of vdd and a largest
common-mode ripple of 0.168 and 0.171 of vdd. Hand runs of the same step at ss, ff and ff_hot give
the same verdict (least swing 1.942, largest ripple 0.173 of vdd), so the ring has no start-up
circuit. The project's row ``ring_start`` holds the count of runs that rest in phase or stall to zero
at every corner.

Eight sampling phases
~~~~~~~~~~~~~~~~~~~~~

``analog/phase8.sp`` makes eight phases 45 degrees apart from the ring's six. Plain weighted pairs of
tied inverters missed by 9 to 25 ps at 3 GHz, because the tied units fight and the mixing delay grows
with the gap between the mixed edges, and resistor mixing of the plain taps still missed by 2.45 ps
at 3 GHz, because at band 4 the band segments load the ring's three stages unequally (failure notes
on tied inverters for the sampling phases and on the ring's stage skew). The block therefore averages
each tap with its two neighbours from the other stages, restores the averages to full swing, and
mixes three neighbouring averages into each output with weights of equal spread, so that every
output sees the same mixing delay. The ``phase8`` deck runs the ring, the divider, the output buffer
and the block at the tt lock points for 3, 4 and 5 GHz, with 10 fF of wire and 2 fF for a
sampling-switch driver on each output. In the CI run of commit 98e9fa5 (schematic) it gave:

.. list-table::
   :header-rows: 1

   * - Frequency
     - Largest spacing error
     - Largest duty error
     - Interpolator power
     - The ring's own largest spacing error
   * - 3.0012 GHz
     - 0.5239 ps
     - 0.1686 %
     - 348.7 uW
     - 3.196 ps
   * - 4.0022 GHz
     - 0.1645 ps
     - 0.1035 %
     - 412.2 uW
     - 1.978 ps
   * - 5.0042 GHz
     - 0.2440 ps
     - 0.0357 %
     - 472.3 uW
     - 2.346 ps


The project's rows hold the spacing error to 1 ps and the duty error to 2 % at tt, since a 1 ps skew
at a 1.5 GHz input limits an interleaved converter to about 40 dB without skew calibration. Hand runs
of the same deck at ss and ff, at the tt codes and so off the target frequencies, gave 0.31 to 0.67 ps
and 0.13 to 0.43 ps.

Logic flow
~~~~~~~~~~

``bash flow/run.sh`` takes the logic through the stock OpenROAD-flow-scripts in ``$FLOW_HOME`` on the
asap7 platform, with ``flow/config.mk`` and ``flow/constraint.sdc``, from synthesis at the slow library
to a routed and filled design. The flow repairs timing at the slow and fast libraries together; the
script then times the routed design with OpenSTA at each library corner alone, from the flow's
extracted parasitics and with cell and net delays derated by 5 %, and prints the router's
violations, the worst setup and hold slack, and the logic's cell count and area. A hand run took
351 s on 4 threads and gave 0 violations, 0.0141 ns of setup slack (slow) and 0.0291 ns of hold
slack (fast), with 3410 cells and 435.75 um2 (``bash flow/run.sh --folder build/flow/div4-580`` on
commit b508a6f). The SDC clocks the reference at 4000 ps, ``div4`` at 580 ps and ``div`` at 1750 ps,
and names each synchronised crossing. The two counter clocks come from the fastest frequency that
the band search meets over the five corners, 6.2286 GHz at ff_hot (schematic, hand runs of the ring
bench at ff_hot on commits 6319e06 and b508a6f), divided by 4 and by 12 and made 10 % faster. The
worst setup path is the half-cycle path into the falling-edge counter of ``div4``. The layout picture
comes from ``tools/layout_png.py`` on the GDS of an earlier run at the older clocks.

Doubled wire loads
~~~~~~~~~~~~~~~~~~

``make wires`` runs the ring, dcc, model and loop benches at tt, ss and ff, once with the stated wire
loads and once with every wire load doubled (``signoff sim signoff/pll.toml BENCH --corner C --at
wscale=2``), each sim in its own clone of the commit, checks that each run's corner header carries
the wscale it asked for, and ``tools/wires.py table`` writes the margin table in ``doc/wires.md``. The
logic and flow benches see no wire load of this configuration. All four benches ran this way on
commit ec18f57 (schematic and model figures, 24 runs on 7 cores, 20 minutes), and no row changes
from met to missed or back. The largest moves are the duty error at ss, from 0.7054 to 1.138 %
against 1.5 %, the reference spur at tt, from -83.6 to -82.42 dBc, and the model's agreement with
the transistors at ss, from 2.228 to 1.262 %. Band 15 at vhi at ss falls from 5.121 to 5.084 GHz,
and a line through the two runs puts the break of the 3 to 5 GHz cover at 4.28 times the stated
wire loads at ss (30.78 at tt, 60.10 at ff). The ring's range hardly moves because its band
capacitors, not its wires, load its phases; an extracted ring would add device parasitics that these
estimates do not hold. On that commit the bandwidth and jitter rows missed with either load. The doubled-wire runs have
not been repeated since.
