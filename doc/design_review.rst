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
     - ``model`` bench, rows bandwidth_low, bandwidth_high and phase_margin over every bin, band
       and window half through the logic's one pump table (``make pump-table``)
   * - 2
     - Mismatch in the two converters' op-amps and mirrors gives an FLL offset of 5 to 10%,
       which aims the band search outside the right band.
     - critical
     - An offset trim at reset by a 6-bit DAC of ±12%, searched on ``fll_sign`` with both
       converters on ref/2.
     - ``fll`` bench, rows fll_offset_before and fll_offset_after over five seeds at every
       corner; the logic bench's cold starts, whose plant checks each trim read's timing and the
       code that the search ends on
   * - 3
     - A 24-cycle read with free-running feedback packets resolves only 2 to 5% of error.
     - critical
     - Each read restarts the divider and both /2 stages on a reference edge and waits 8 cycles.
       A clocked latch makes the sign.
     - ``fll`` bench's search read on the ring at every corner (``make fll-trim``); the logic's
       reads of 10 cycles of settling and 18 of integration, checked by the plant in every case
       of the logic bench
   * - 4
     - A target just under the next band's mid frequency locks 42 mV from the window top.
     - major
     - A clocked window comparator at 0.40 and 0.60 VDD steps the band once the FLL settles.
     - ``vco`` overlap and range rows; the ``vctrl_monitor`` cell and the ``monitor`` bench at
       every corner; the logic bench's window_steps and stale_band cases
   * - 5
     - A band stored cold misses lock after the ring drifts and latches ``cal_err`` for good.
     - critical
     - A stored band only seeds a narrowed search, a failed relock drops it, and ``cal_err``
       clears on a later lock.
     - the logic bench's stale_band case and its unreachable_bin case (``cal_err``, then the
       recovery once the bin can be reached)
   * - 6
     - A counter clocked by the feedback changes inside the sampling flop's aperture at lock.
     - critical
     - Lock is judged by phase, from ``up`` and ``dn`` sampled 100 ps after their edges.
     - the ``lock_sampler`` cell and the ``sampler`` bench at every corner; the logic bench's
       frequency_step case (loss at a 2% step and relock in the same bin)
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
     - ``model`` bench, row relock over all 42 bin changes at every corner with the hand-over
       residue at 0.5% of either sign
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

Review of the first landing
---------------------------

The first loop's netlists, benches, logs and scripts were read, with short DC runs of one-sigma
threshold shifts at tt and ss and altered copies of the bench and model code. The ring-bias rows
(25 to 30) come from a ``.noise`` run of ``band_dac`` and from hand calculations on the changed
plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - One sigma of threshold shift gives 22% of FLL frequency error from the comparator mirror
       of 4 fins, 16% from a converter's output mirror of 8 fins and 6 to 9% from the op-amp
       pair and load, about 35% in all, against a band step of about 7%.
     - critical
     - Degenerated mirrors and pairs sized for 7.5% sigma in all, and a 7-bit trim of ±30%
       (``fll_trim``) searched on ``fll_sign`` with both converters on ref/2.
     - ``fll`` bench, offset before and after trim over five seeds at each corner
   * - 17
     - Pump sources and sinks at 0.36 uA a fin in weak inversion give 13 to 17% sigma of up
       against down, 7.7 ps of static phase a sigma; one adverse sigma at ss gives 17.7 ps.
     - critical
     - Degenerated sources, sinks and replicas sized for 3% sigma.
     - row static_phase over five seeds at each corner, and ``fault_replica_opamp_swapped``
   * - 18
     - A factor of 2 in the pump current, a reversed sign check or swapped late and early runs
       pass the loop bench; a log that says the transient was aborted, with a waveform cut after
       50 of 400 cycles, gives a wander of 0 ps; feedback edges every 2 ns against references
       every 4 ns read as zero phase error.
     - major
     - The loop bench's arithmetic is apart from its deck text and tested. An aborted or short
       run, or a wrong count of edges, fails the bench, and one feedback edge pairs with one
       reference edge. The swap check compares the settling run's late start with the ten-cycle
       run's early start.
     - ``tests/test_loop_figures.py``, ``tests/test_edges.py``, ``tests/test_spice_run.py``
   * - 19
     - A shunt of 10 nS on every node moves the ring by 0.39% and leaks about 7 nA from the
       filter, about 1.5 ps of static phase in every loop figure.
     - major
     - No shunt on ``vctrl``, C1, C2 or a ring node in a run that gives a figure.
     - the decks of the ``vco``, ``pump``, ``fll`` and ``loop`` benches
   * - 20
     - The pump and fll benches at ff and the loop bench's restart run at ss find no operating
       point, so their rows there are void.
     - major
     - ``.ic`` or ``.nodeset`` on one side of a switch only and supplies ramped where dynamic
       nodes are held, with a design note for each failure.
     - every row at every corner
   * - 21
     - At ss, with the FLL open and its comparator railed, 55 nA leaks into ``vctrl`` through
       the off 12-fin output switch, 18 ps of static phase.
     - major
     - A T-switch whose middle node follows ``vctrl`` while off. The comparator is held in reset
       while the FLL is open outside reads.
     - ``fll`` bench; the reset rule waits for the control logic
   * - 22
     - CI took 74 minutes on 8 cores against an aim of 30, and the rows still to come add seeds
       and benches.
     - major
     - A budget of 6e8 device-points for the whole run and 1e8 for one bench at one corner, with
       the fll bench split and shortened. The fll and loop benches run their independent runs side
       by side, and every run of every bench takes a core from one pool, in the order asked, so no
       more runs go at once than the machine has cores.
     - the ``device_points`` that each bench prints; the full CI run of commit 3aa622c on a clean
       clone (23 min 9 s, README, Using it); ``tests/test_spice_run.py`` for the pool
   * - 23
     - Matching by long channels needs 4.5 to 11 um at 90 fins, 200 to 500 times the length at
       which the model card is fitted, with a mirror pole that costs the FLL 17 to 74 degrees.
     - major
     - Source degeneration by ideal resistors, channels within three times minimum.
     - the ``fll`` and ``pump`` seed runs
   * - 24
     - A 500-device FLL run of 250,000 points is 1.25e8 device-points, over the budget of one
       bench.
     - major
     - The FLL's mismatch is measured on the converters and comparator alone, and the closed
       transistor run is one run from each side with the worst seed's trim.
     - the ``device_points`` of the ``fll`` bench
   * - 25
     - The ring's headers and footers mirror ``vbn`` and ``vbp`` through five unfiltered mirrors
       and band switches, about 8e-14 per Hz of relative current noise, 14 to 20 ps rms after
       the loop against 4.5 ps for everything.
     - critical
     - The band current is filtered outside the loop and the tuning current has its own path.
     - ``vco`` bench, row bias_jitter at every corner
   * - 26
     - A band-filter pole at 100 kHz gives 1.15 ps from the DAC alone at tt and 1.6 ps with R 20%
       low and C 10% low.
     - major
     - The pole at or below 50 kHz at the worst R and C, sized from both noise laws.
     - row bias_jitter at ss and ff
   * - 27
     - With 100 pF and the filter's resistor bypassed, a band settles in 90 to 150 ns against the
       read's 32 ns.
     - major
     - The filter's resistors (3.5 MOhm, 7 pF a node) are bypassed by 64-fin gates while
       ``band_fast`` is high, for 28 ns after each band change. The settling takes 9.6 to
       24.7 ns.
     - ``vco`` bench, row band_settling at every corner
   * - 28
     - Eight fins of off switches at ss leak 20 to 37 nA, which moves the bias by a band step on
       350 kOhm and drifts 0.4 to 0.8% of f on 32 kOhm.
     - major
     - The segment way was not taken. The off bypass gates have both ends at one voltage, and the
       leakage of the filtered nodes leaves 2.2 mV across the resistors at ss, which each bypass
       removes and which returns with a time constant of about 30 us.
     - ``vco`` bench figure filter_offset_mv at every corner, and the lock rows
   * - 29
     - The first tuning device alone gives 1.28 ps, so the ring's line sums to 1.73 ps against
       1.5 ps.
     - major
     - A lower tuning gain and a tuning device of higher gm.
     - row bias_jitter
   * - 30
     - A tuning current that is the same in every band gives bin 0 1.75 times the Kvco/N of bin
       6, so the pump would need about 10 uA there, below its 15 uA floor.
     - major
     - The tuning path scales with the band.
     - ``vco`` bench figures of Kvco/N at bins 0 and 6; the ``model`` bandwidth rows when built

Review of the matched core
--------------------------

The landed core was read against the specification and the plan with its netlists, benches, notes
and the CI run's waveforms, with short decks of the ``vco`` block over the named seeds. The rows
below are the findings that the band range, the band choice and the pump code answer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The band DAC's chain (a 2-fin reference, then small mirrors in weak to moderate inversion)
       moves every band of a die together. Over the five named seeds band 15 at 0.60 VDD at ss
       runs from 4.51 to 5.57 GHz, and band 0 at 0.40 VDD at ff reaches 3.27 GHz.
     - critical
     - The reference is 16 fins at full drive, the chain's mirrors have sixteen times their fins
       and resistors of one kind under the three inner mirrors, and the band diodes have 112
       fins. The band current's spread falls from 16.9 to 20.6% to 4.9 to 6.3% sigma. What is
       left comes from the band diodes and the ring's band devices, which carry no resistor, so
       the row stays pending with its three sizings recorded.
     - ``vco`` bench, rows vco_band_current_sigma, vco_seed_band15, vco_seed_band0 and
       vco_seed_oscillation at every corner (pending where missed)
   * - 32
     - The ``vco`` bench kept the band whose lock voltage lay nearest mid-supply, while the
       sequencer keeps the highest band whose mid-supply frequency is at or below the target.
       At tt, bin 6, the bench took band 11 at 2.80 GHz/V where the loop locks on band 10 at
       3.64 GHz/V.
     - major
     - One function, ``model/band_choice.py``, holds the sequencer's rule (the search at
       mid-supply, then the window check at 0.40 and 0.60 VDD, never back to the band just
       left) and picks the band in the ``vco``, ``pump``, ``fll`` and ``loop`` benches and in
       ``make pump-code``. Kvco/N and the bias jitter are reported at its band and lock voltage.
     - ``tests/test_band_choice.py`` on a tuning table of known answer; the ``vco`` bench's
       per-bin figures; pending: the same table against the logic's search
   * - 33
     - Kvco rises along the window, so at one frequency it differs by about 30% between the
       band that the search keeps and its neighbour, and a pump current that follows the band
       alone spreads the bandwidth by 1.49 at one corner against 1.6 between the limits.
     - major
     - The pump current follows a 6-bit code set from the band, the speed bin and the half of
       the window where C1's node sits. The tuning law was not changed.
     - ``make pump-code`` at tt, ss and ff; pending: the ``model`` bench's bandwidth and margin
       rows at both ends of the window
   * - 34
     - The band DAC's 2-fin reference at full drive alone moves the band current by 2.8 to 5.6%
       sigma, and degenerating it would tie every band to the resistor's ±20%.
     - major
     - The reference has 16 fins at full drive and no resistor. Its share of the band current's
       spread is 1.4% at ss and 1.2% at ff, from operating points with the seeds' offsets on it
       alone.
     - ``vco`` bench, row vco_band_current_sigma
   * - 35
     - On one band Kvco/N runs from 128 MHz/V (0.40 VDD, ss, N = 13) to 207 MHz/V (0.60 VDD,
       tt, N = 16), so no pump current that follows the band alone holds 5 to 8 MHz.
     - critical
     - The pump takes ``icp[5:0]``, 10 to 45 uA in equal steps from a resistor of the filter's
       kind, with degeneration legs switched by the two top bits. ``make pump-code`` writes a
       first draft of the code for each corner, bin, band and window half into
       ``model/pump_codes.toml``, which the loop bench reads. The static phase, spur and
       matching rows are met at codes 0, 31 and 63.
     - ``pump`` bench rows static_phase, reference_spur, pump_match_window and
       pump_match_sigma at every corner; ``make pump-code``; pending: the ``model`` bench and
       the logic bench's window cases

Found on the benches of the band range
--------------------------------------

The ``vco`` bench's seed runs of the band range found one more failing case, which is entered
here with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - With a few millivolts of offset between the ring's own band header and footer (seed 23
       at tt, seeds 11, 23 and 41 at ss), the ring at band 0 and 0.40 VDD leaves its
       differential mode. In common mode the four stages form an even ring, which latches with
       both outputs of each stage equal, so the oscillation stops.
     - critical
     - Each stage's ``top`` and ``bottom`` join nodes common to the four stages through
       10 kOhm, which carry no current on a nominal die. Band 0 runs about 4% faster at ff,
       so the plan's band 0 edge at ff (3.15 GHz at 0.40 VDD) is missed by 1.7%.
     - ``vco`` bench, row vco_seed_oscillation at every corner (met); rows
       vco_band0_check_lo and vco_band15_check_hi (pending)

Review of the trim, the restart and the budget
----------------------------------------------

The matched core was read again with its netlists, benches and the CI run's waveforms, and a
second review read the plan's repairs with the project's loop model and the last CI logs. The
rows below are its findings on the FLL's trim and settling, the divider's restart and the cost of
CI, entered with the change made and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The ``fll`` bench trimmed with an analog servo and kept the nearest code, which leaves at
       most half a step. The sequencer's binary search on ``fll_sign`` ends up to a whole step
       from balance, 0.33 to 0.73% a code over corners and seeds, and the 4-fin sign latch adds
       about 0.22% sigma.
     - critical
     - An 8-bit bank of 0.41 fF steps with a dummy switch beside each bit, so that a step is the
       drawn capacitor alone (``trim0`` to ``trim7``, middle code 128), and a sign latch of 32
       fins a side that compares the comparator's output with the level it had when its reset
       was released. The bench trims each named seed by the sequencer's search, MSB first, all
       eight reads in one transient stopped and resumed between them.
     - ``make fll-trim`` at tt, ss and ff (``fll_offset_before``, ``fll_offset_after``); the
       search costs about 3e8 device-points a corner, so CI does not run it (pending)
   * - 38
     - After ``div_rst`` falls, the first feedback edge comes two to three output cycles and the
       divider's delay later, 0.6 to 1.1 ns at ss, so the PLL starts up to 1.1 ns off.
     - major
     - The divider holds the state that it enters on an output edge, so a release on one
       reference edge puts the first feedback edge one count later, next to the following
       reference edge. The release is sampled on a delayed falling clock edge and retimed, and
       ``fb`` comes from a flop on the ungated clock (21 ps from ``clk`` at tt).
     - ``divider`` bench, rows restart_phase_min and restart_phase_max at bins 0 and 6 and every
       corner; the restart with the FLL's 0.5% residue is pending (restart_phase_residue)
   * - 39
     - CI spent 5.66e8 of 6e8 device-points before the model, corrector and restart benches, the
       ``fll`` bench 2.5e8 of it.
     - major
     - The ``divider`` bench in CI is the restart bench alone (3.44e6 a corner), its ratio, speed
       and power decks run by ``make divider-decks``. The ``loop`` bench leaves out the late
       ten-cycle run, whose sign the settling run's late start now shows (4.75e7 a corner). The
       ``fll`` lock runs use the fitted ring and divider from both sides at every corner, with
       the side that settles last run again on transistors at tt, the offset runs step at 80 ps,
       and the trim by search runs outside CI. The ``fll`` bench spent 9.42e7, 5.38e7 and
       4.43e7 at tt, ss and ff in the CI run of 56eb432.
     - the device-points that each bench prints and the README's CI record
   * - 40
     - While the FLL holds ``vctrl``, the node carries a triangle of 28 to 46 mV at the /2 rate,
       and C1 behind the R bypass a seventh to a fifteenth of it, which the hand-over's error
       left out.
     - major
     - The copy of each converter's source takes its gate through 100 kOhm and 40 fF, a 40 MHz
       pole, which cuts the triangle about three times without slowing the loop. The bench
       prints the ripple on ``vctrl`` and C1, C1's share of f, and the hand-over error as the
       mean and that share together.
     - ``fll`` bench, row fll_handover at every corner (pending at ff)
   * - 41
     - A 16-cycle read keeps too little integration for a 32-fin latch, the bank's step spreads
       about 2:1 over corners, and the FLL's run at ff ended 0.32% above its trimmed offset
       after 300 ns with ``vctrl`` still moving.
     - major
     - Trim reads of 8 settling and 24 integrating cycles, search reads as short as give the
       right sign for one band step with twice the latch's offset to spare, both printed. The
       step's spread comes from the converters' hold loop, whose gain is about 1.3 at ss. The
       runs at ff had not settled: the comparator's reset also restarted the /2 stages
       mid-cycle, which the block's own ``div_rst`` port now does with the divider, and the
       loop returns after its overshoot with about 60 ns. The lock runs now last until settled
       and print the settling time to the residue, which the hand-over waits for.
     - ``make fll-trim`` (read lengths); ``fll`` bench rows fll_lock, fll_handover_tt and
       fll_handover and its ``settle_ns``
   * - 42
     - A first edge 0.1 to 0.3 ns after the reference edge can't be held, because the ring's
       phase at release spreads the edge over one output period.
     - major
     - The edge is aimed at 0.1 to 0.5 ns after the reference edge, one output period wide.
     - ``divider`` bench rows restart_phase_min and restart_phase_max
   * - 43
     - The plan's budget table added up to 7.6 to 8.7e8 device-points with the benches still to
       come.
     - major
     - As row 39; every bench prints its device-points and CPU.
     - the README's CI record

Review of the sequencer's interfaces
------------------------------------

The trim, restart and band range work was read against the plan's Operation and Logic sections,
with the landed block ports, decks and tables, before the control logic is written, and the
plan's repairs were read once more against the specification. A short deck of the kit's register
checked finding 44. The rows below are its findings with the change made and the run that covers
each; rows that the control logic or the model bench will cover say so and stay pending with
those benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - The pending row ``restart_register_netlist`` blamed signoff's netlist of DFFHQNx1. The
       deck instantiated the cell in the CDL's port order, while signoff serves the kit's SPICE
       netlist (VSS VDD CLK D QN), and the renamed schematic copy left the register's
       parasitics out of the restart phase.
     - major
     - The restart deck instantiates ``DFFHQNx1_ASAP7_75t_R`` by its own name in the SPICE
       order with its supply ramped from zero; the renaming script and the row are gone.
     - ``divider`` bench, rows restart_phase_min and restart_phase_max
   * - 45
     - The sign latch was clocked on every reference edge, and each decision kicked its
       sampled reference, so the latch read 7.8 to 8.2 mV of spread and no search read of up
       to 20 cycles cleared it at ss.
     - major
     - ``sign_latch`` is clocked by the block's ``strobe`` (the logic's ``fll_strobe``) once at
       the end of each read. The latch deck samples its reference afresh for two cycles before
       every decision. That deck then showed that the NAND latch's swing favoured the last
       decision by 1.3 to 3.3 mV, and two 1-fin inverters a side now carry ``set`` and
       ``reset`` to it.
     - ``fll`` bench, ``latch_sigma_mv`` and the search read at every corner
   * - 46
     - One ``div_rst`` restarted the divider and the FLL's /2 stages, so a background trim
       read would restart a locked PLL.
     - critical
     - The FLL's /2 stages restart on their own port ``fll_div_rst``, and a trim read, with both
       converters on ref/2, restarts neither. The trim deck pulses ``fll_div_rst`` once at the
       start and no restart between reads. The shadow register of the background trim is the
       logic's.
     - ``fll`` bench trim runs; pending: the logic bench's background trim cases
   * - 47
     - The pump codes are one table per corner, which the logic cannot know, and a die one sigma
       slow can end on a band with no code.
     - major
     - One table keyed by speed bin, band and half, filled by the model bench over the corners
       and band currents shifted by ± 3 sigma. Not built here.
     - pending: the model bench's bandwidth and margin rows
   * - 48
     - The filter had no C1 node for the monitor, which would read ``vctrl`` with the FLL's
       ripple on it.
     - major
     - ``loop_filter`` and ``filter`` bring C1's node out as ``c1``, with 1 fF. The lock, search
       read, pump and loop decks hold the new port.
     - the lock runs' C1 ripple in the ``fll`` bench; pending: the monitor cell and the logic
       bench's window cases
   * - 49
     - A search read was costed as its integration alone, and its deck drove an ideal ``fb``.
     - major
     - ``benches/fll/search_read.sp`` runs the read on the ring, buffer and divider: the band
       steps by two across the target with ``band_fast`` high for 7 cycles, the divider and the
       /2 stages restart on that edge, the comparator integrates from the end of
       ``band_fast`` and is strobed once. The bench prints the shortest integration with twice
       three sigma of the latch to spare and the whole read to the synchronised sign.
     - ``fll`` bench for the worst seed at every corner, ``make fll-trim`` for every seed
   * - 50
     - The PFD had no reset, so the up flop set while ``fb`` was held would start the PLL up to
       1 ns off at hand-over.
     - major
     - ``pfd`` takes ``rst`` (the logic's ``div_rst``), which clears both flops while the
       divider is held.
     - ``divider`` bench, own row handover_up_pulse; pending: the model's detector state and
       the logic bench's hand-over case
   * - 51
     - The trim after search was not measured in CI, and its decks aborted at 10 ps.
     - critical
     - The aborts came from ngspice's charge tolerance and from trim levels stepped with no
       breakpoint. The deck schedules every level change as a source edge and runs at 80 ps
       with ``chgtol=1e-16`` (within 0.011% of 5 ps on seed 23 at tt), then with ``xmu=0.4``,
       then at 5 ps, where ngspice stops a run with too small a time step.
     - ``fll`` bench, row fll_offset_after at every corner
   * - 52
     - The background trim's trial codes never reach the bank.
     - major
     - The bank takes the shadow's trial code only during a background read. Logic, not built
       here.
     - pending: the logic bench's background trim cases
   * - 53
     - A bin change during the trim at reset leaves a half-searched code.
     - major
     - A valid bit set by a complete search; a bin change waits for it. Logic, not built here.
     - pending: the logic bench's cases of a bin change and a reset during the trim
   * - 54
     - The ``fll`` bench's budget with the trim and the on-ring read in CI.
     - major
     - The offset before trim comes from each seed's trim run at the middle code, with no
       separate offset run; the on-ring read runs for the table's worst seed and stops at the
       plan's 17 cycles of integration; the trim bits come through 1 kOhm instead of eight
       bench drivers; the lock runs are as before. The bench prints its device-points by part:
       1.57e8, 1.10e8 and 1.08e8 at tt, ss and ff, still over its share, and the whole run
       6.54e8 against 7e8 (CI run of 7660469).
     - the device-points that each bench prints and the README's CI record; pending:
       ``fll_device_points``
   * - 55
     - The band-current trim was set at cold start alone.
     - major
     - Set when a window check at any bin asks beyond band 0 or 15, after the specification's
       rows are built.
     - pending: the ``vco`` seed rows and the logic bench's unreachable-bin case
   * - 56
     - The FLL's residue follows its output level, 0.12% per 100 mV.
     - minor
     - Higher output resistance in the comparator's mirrors, after the specification's rows are
       built; the model bench takes the measured residue at each end of the window until then.
     - ``fll`` bench, the two lock runs at both ends of the window

Review of the moved corners
---------------------------

The ring was run as a new user would run it, with the project's own ``vco`` bench at ff, 0.735 V
and 125 C and at ss, 0.665 V and -40 C, and the plan was read again against what those runs gave.
The rows below are its findings with the change made and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - The corners paired slow with hot and fast with cold, while the starved ring runs faster
       hot at 0.7 V. At ff and 125 C band 0 at 0.30 VDD ran at 3.87 GHz, so bin 0 had no band;
       at ss and -40 C band 15 reached 4.72 GHz at 0.60 VDD, so bin 6 asked for band 16.
     - critical
     - The slow corner is ss at 0.665 V and -40 C and the fast corner ff at 0.735 V and 125 C,
       with the passives at their slow and fast ends; ss at 125 C, ff at -40 C, ff at 0.665 V and
       125 C and the passives set against the transistors are the crossings.
     - every bench at the moved corners in CI; ``make crossings`` and its record
   * - 58
     - Sixteen bands can't fold the ring's spread: between the moved corners one band code
       moves band 15 by 1.8 times and band 0 by 2.4 times.
     - critical
     - ``band_range``, a full-scale setting of the ring's band and tuning currents. Four settings
       can't hold even the nominal die at both corners (band 15 at mid-supply needs 2.4 times
       more current at ss than the most that keeps it under 6.0 GHz at ff), so it has three bits,
       eight settings 1.2 times apart, as the plan allows.
     - ``vco`` bench: ``range_low`` on setting 0, ``range_high`` on setting 7, ``band_overlap``
       on every setting, the seed rows on each die's own pick, ``vco_range_pick``
   * - 59
     - The relock budget at ss rested on search reads that were never measured to clear the
       latch's margin, and the moved ss corner is colder still.
     - major
     - The ``fll`` bench runs its search read up to 32 cycles of integration and prints the
       first length that clears twice three sigma of the latch: 10 cycles at tt, 12 at ss and 18
       at ff on the table's die (``signoff sim`` runs at the moved corners), so the model and the
       logic are to use 18.
     - ``fll`` bench read length at every corner; pending: the model bench's ``relock`` row
   * - 60
     - No room was left in the 7e8 budget for the model bench, the corrector and the jitter
       estimate.
     - major
     - The budget is 1e9 device-points with a share for each bench still to be built.
     - the device-points that each bench prints and the README's CI record
   * - 61
     - The first pick of ``band_range`` (band 0 with N = 10 below 2.50 GHz, then band 15 with
       N = 19) left a 7% window at 125 C.
     - major
     - The pick reads band 15 with N = 20 for the lowest setting above 5.00 GHz, then band 0 with
       N = 13 below 3.25 GHz, both at mid-supply, in ``model/band_choice.pick_range``, which every
       bench uses; a band ratio of at least 2.05 at 125 C on every setting keeps band 0 low hot.
     - ``tests/test_band_choice.py``; ``vco`` bench rows ``vco_range_pick`` and
       ``vco_band_ratio``, and the crossings at 125 C
   * - 62
     - A bin change during cold start skipped the pick and left a trial setting.
     - major
     - ``band_range`` carries a valid bit set only by a complete pick; the logic is not built
       here.
     - pending: the logic bench's case of a bin change during the pick
   * - 63
     - The model bench would rerun the ``fll`` bench's trim, read and lock runs, over its share.
     - major
     - The logic uses one read length, the longest that the ``fll`` bench needs at any corner,
       and the model takes the hand-over residue at the ``fll_handover`` bound; the model bench
       measures the FLL's gain from the converters and the comparator alone. Not built here.
     - pending: the model bench
   * - 64
     - The crossings left out fast and hot at low supply, where the band ratio is smallest.
     - minor
     - ``make crossings`` runs ff at 0.665 V and 125 C as well.
     - ``make crossings`` and its record
   * - 65
     - 1e9 device-points take about 38 to 48 minutes on 8 cores, over the specification's aim of
       30 minutes.
     - minor
     - None that keeps every gate; the README records the wall time of each full CI run against
       the aim.
     - the README's CI record

Findings entered with the control logic
---------------------------------------

Five findings of the reviews before design work were not yet in this table. They are entered here
with the part that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 66
     - The gain near zero phase is 14 to 16% above the DC pump current, so a band code set from
       the DC current puts tt, N = 19, band 10 near 8.4 MHz, over 8 MHz.
     - critical
     - The pump table and every loop figure use the detector's measured gain near zero phase.
     - ``model`` bench's bandwidth and margin rows from the measured gain at every band in use;
       ``fault_pump_dac_reversed``
   * - 67
     - The settling run's ring is the fit that gives the model its Kvco, and the agreement figure
       passed a model with C1 doubled (6.6%) or R 40% high (15.9%).
     - critical
     - The model predicts each transistor run from that run's own starting state, and the figure
       is the worst gap as a share of the run's own peak phase error.
     - ``loop`` bench, row model_agreement at every corner; its figures for a model with C1
       doubled and R 40% high; ``tests/test_loop_figures.py``
   * - 68
     - With the comparator held in reset whenever the FLL is open, every read latches ``vmid``, so
       the trim runs to a rail and the search to band 0 or 15.
     - critical
     - The reset is released for each read's integration window.
     - the logic bench's cold start in every bin, whose plant latches a sign only from a released
       window of the right length
   * - 69
     - A trim made at 25 C leaves 1.5% for a one-sigma die and 4.6% for three sigma when it
       relocks at 125 C, and the relock takes about 2.1 us.
     - major
     - The offset trim repeats in the background while locked, in a shadow register.
     - the logic bench's cold_to_hot case (trimmed at -40 C, relocked at 125 C) and its
       background_trim case
   * - 70
     - A narrowed search of two reads over four bands that lands on an edge needs another read,
       and the synchroniser adds two cycles a read, 2.02 us in all.
     - major
     - Three reads over eight bands centred on the prediction, an outward walk from an edge, and
       the synchroniser counted in every read.
     - ``model`` bench, rows relock and cold_start; the logic bench's bin_changes and
       relock_time cases
   * - 71
     - Powered up from zero at ss, 0.665 V and 125 C, the ring latched in common mode and gave
       no clock.
     - critical
     - A 1-fin rvt cross-coupled pair on the rails in every ring stage.
     - ``power_up`` bench at every corner and crossing
   * - 72
     - At tt every even ratio from 8 to 30 miscounted, because a floating node in ``div23``'s
       count stage shared charge into the stage node.
     - minor
     - The p device sits next to the stage node.
     - ratio deck, row divider_ratio_errors (``make divider-decks``)
