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
   * - R10
     - At N = 12 the divide-by-3 states (1.33 ns each) cannot place a 3.2 ns evaluate window with
       transfer and precharge in the rest of the period.
     - low
     - Decode the phases from the divider's states at ring-cycle resolution.
     - The divider and phase generator decks at N = 12, 16 and 20.
