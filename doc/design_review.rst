Design review
=============

The plan was reviewed twice before design work, by reading and by hand calculation; nothing was
simulated in either round. Each fault that held is listed with its failing case, its severity, the
change made, and the test or run that covers it. A row marked pending names the part that will
cover it once built, and stands on the pending list in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A filter of 7.5 kOhm, 15 pF and 0.75 pF sized for a 6.3 MHz crossover closes at 10.3 MHz
       at tt and 12.5 MHz at ss, above the 8 MHz limit.
     - critical
     - Centred on a closed-loop bandwidth of 6 MHz with R 9 kOhm, C1 22 pF, C2 0.9 pF. The pump
       current is set by a voltage across a resistor of the filter's kind, so Icp·R holds, and its
       band code follows the measured ring gain.
     - ``make pump-code``; pending: ``model`` rows bandwidth_low, bandwidth_high, phase_margin
   * - 2
     - Mismatch in the two converters' op-amps and mirrors gives an FLL offset of 5 to 10%,
       which aims the band search outside the right band.
     - critical
     - An offset trim at reset by a 6-bit DAC of ±12%, searched on ``fll_sign`` with both
       converters on ref/2.
     - pending: trim DAC and the ``fll`` bench over five seeds
   * - 3
     - A 24-cycle read with free-running feedback packets resolves only 2 to 5% of error.
     - critical
     - Each read restarts the divider and both /2 stages on a reference edge and waits 8 cycles.
       A clocked latch makes the sign.
     - pending: converter bench printing the least error read right
   * - 4
     - A target just under the next band's mid frequency locks 42 mV from the window top.
     - major
     - A clocked window comparator at 0.40 and 0.60 VDD steps the band once the FLL settles.
     - ``vco`` overlap and range rows, and the loop bench's window check (``vlock_v``); the
       comparator itself is pending
   * - 5
     - A band stored cold misses lock after the ring drifts and latches ``cal_err`` for good.
     - critical
     - A stored band only seeds a narrowed search, a failed relock drops it, and ``cal_err``
       clears on a later lock.
     - pending: logic bench cases for a stale band and a recovery
   * - 6
     - A counter clocked by the feedback changes inside the sampling flop's aperture at lock.
     - critical
     - Lock is judged by phase, from ``up`` and ``dn`` sampled 100 ps after their edges.
     - pending: lock sampler and logic bench
   * - 7
     - At ss the ring reaches about 5.5 GHz at band 15 with ``vctrl`` at VDD, above a first
       divider cell rated at 5.2 GHz, and both loops then rail.
     - critical
     - The buffer and the first divider cell follow the ring's maximum with 10% margin.
     - ``vco`` bench, row divider_at_ring_max
   * - 8
     - The relock budget left out the return of C1 and C2 to mid, the divider restart and the
       slow tail of a low zero.
     - major
     - Hand-over at 0.5%, hold switches from a stiff ``vmid``, an R bypass while the FLL runs,
       and a narrowed search.
     - pending: ``model`` relock row over all 42 bin changes
   * - 9
     - The whole loop on transistors takes about 45 minutes a corner.
     - critical
     - CI uses the settling run with a behavioural ring and divider fitted at the corner, and
       ten transistor cycles started in lock. ``make lock-full`` runs the whole loop.
     - ``loop`` bench and its recorded CPU time
   * - 10
     - Ten seeds of the corrector trimming through its detector take about 41 minutes a corner.
     - critical
     - A binary search of 3 ns runs for each seed and one confirming run.
     - pending: ``dcc`` bench
   * - 11
     - A one-stage comparator leaves a proportional FLL error that needs 0.7 MOhm at ss.
     - major
     - A two-stage comparator with Miller compensation.
     - ``fll`` rows fll_lock_tt and fll_lock

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With bands 0.4 S apart and the low end of the range 0.35 S above band 0, the narrowed
       search returns the edge band 0, falls back to a full search and steps again through the
       window check, about 2.2 us on every visit to the bin.
     - major
     - Bands 0 and 15 are valid results of a search. At any other edge the search continues
       outward from the reads already made. The relock budget holds a second FLL settling of
       0.30 us and includes this path.
     - pending: sequencer and the ``model`` relock row
   * - 13
     - The model judges bandwidth and phase margin from one band, so a band whose Icp·Kvco is
       30% low, or reversed pump DAC bits read the same at a symmetric band, pass unseen.
     - major
     - Ring gain and pump current are measured at every band that the seven speed bins use at the
       corner, and the worst is taken. The pump's band code was set that way.
     - ``make pump-code`` (outside CI); pending: ``model`` bench and its rows
   * - 14
     - An FLL bench that starts 1.5% off and runs 150 ns passes with a comparator that delivers
       no current.
     - major
     - The ``fll`` bench starts in the bands on either side of the band nearest the target, runs
       300 ns after the loop closes, and fails when a start lies less than half a band step from
       the target. A full step on both sides cannot be asked, since the nearest band can sit on
       the target and leave its neighbour just under a step away (0.97 of a step at tt). The
       hand-over error of 0.5% is a row of its own.
     - ``fll`` bench figures ``start_error_pct`` and ``error_pct``, rows fll_lock_tt and
       fll_handover_tt
   * - 15
     - A duty counter stepping every reference cycle behind a latch and a two-flop synchroniser
       overshoots by about three steps, 1.7% with a 0.5% detector offset, while a static binary
       search passes.
     - major
     - The counter steps no faster than the detector's settling plus the synchroniser delay at
       every corner, and the duty rows are taken at the worst code of the counter's last cycle.
     - pending: corrector, its counter and the ``dcc`` bench
