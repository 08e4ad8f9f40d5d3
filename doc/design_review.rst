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
       against the analytic sampled loop. Not built yet (model).
   * - R2
     - Counting ``div`` for 256 cycles resolves the gain only to +/-7.7 %, and a binary search of
       the gain code takes 9.7 us against 5 us.
     - high
     - Count the divide-by-4 output. Make the gain bank linear in its code, measure once at the
       mid code, compute the code, verify once and step by one.
     - Logic bench lock time at N = 12, 16, 20 with the gain law moved by +/-30 % and a case that
       needs code 0 or 15. Not built yet (logic, model).
   * - R3
     - A binary capacitor band bank gives band steps from 12.8 % down to 4.6 %, so the fastest
       pairs fail the 15 % overlap row.
     - high
     - The 4-bit band code is decoded to 15 thermometer segments sized for equal frequency
       ratios.
     - Ring bench ``band_overlap`` over every adjacent pair at every corner. The segments are in
       the ring; the ring bench is not built yet.
   * - R4
     - A four-step band search on ``div`` over 32 cycles can end a full band step from the target,
       outside the pull-in range of the loop, at ff and 4 GHz.
     - high
     - Count the divide-by-4 output, add a fifth comparison that keeps the nearer band, and centre
       the presets at 0.3, 0.6 and 0.9 of vdd in the detector range.
     - Logic and model sweep of the target across one band step. Not built yet (logic, model).
   * - R5
     - A lock detector that allows one count of error keeps lock asserted on a ring that slips a
       cycle every few hundred nanoseconds.
     - high
     - Lock on zero count error in four successive 32-cycle windows; loss of lock on any error in
       two successive windows or four missed evaluate windows.
     - Logic bench drift cases of 2, 3 and 4 %. Not built yet (logic).
   * - R6
     - Mismatch in the 8:1 Ipd mirror goes straight into the loop gain, which the trim does not
       measure.
     - medium
     - Size the mirror for a sigma of 3 % or less, in saturation down to vs = 0.14 V at ss, with
       its drain capacitance counted in C1. See also case S1.
     - Model bench bandwidth over mismatch seeds (make target). Not built yet (model).
   * - R7
     - The duty budget gave the sense offset 1.0 % at 4 sigma at 0.7 V, which is 1.05 % at
       0.665 V and breaks the 1.5 % total.
     - medium
     - Budget the sense offset at 0.8 % at 0.665 V (sigma of 2.7 mV or less).
     - DCC bench at ss with 40 % and 60 % input duty over the mismatch seeds. Not built yet (dcc
       bench).
   * - R8
     - The detector and bias contribute about 1.4 ps of jitter, not 0.8 ps, so the total is
       2.2 ps and the 3 ps stretch row is at risk.
     - medium
     - Filter the Ipd mirror gate well below the reference rate; budget 1.4 ps.
     - Model jitter at ss broken down by source. Not built yet (model).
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
     - Still open. The fix taken into the plan is an on-chip Ipd trim that compares the C1 ramp
       after a reference-timed interval with a ladder tap, and a bandwidth figure taken as the
       worst over mismatch seeds. Neither is built yet.
     - Listed in ``signoff/pending`` (``ipd_trim``). The model bench over mismatch seeds will
       cover it.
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
       sign-off, which will carry it as a case over mismatch seeds, is not built yet.
