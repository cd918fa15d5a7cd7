wasabi-relock clock multiplier
==============================

wasabi-relock multiplies a 250 MHz reference by an integer N of 13 to 19 (speed bins 0 to 6) to
3.25 to 4.75 GHz for the clocking of a DRAM PHY. It is a pre-layout design on the ASAP7
predictive 0.7 V FinFET models, for a supply of 0.665 to 0.735 V and -40 to 125 °C.

A four-stage pseudo-differential current-starved ring is tuned coarsely by a 4-bit current DAC
(the band) and finely by ``vctrl``. A tri-state PFD and a replica-biased charge pump drive a
second-order passive filter. A CML-to-CMOS buffer restores full swing for the divider, a chain of
TSPC 2/3 cells with range extension. Fast relock comes from a frequency-locked loop (FLL) after
Ueno, Asai and Amemiya's on-chip reference: two switched-capacitor frequency-to-current
converters, one clocked by the reference and one by the divided output, balance on a current
comparator that drives ``vctrl``, so the lock point rests on the ratio of two equal capacitors.

Status
------

The blocks of the loop, the lock sampler and the window monitor are transistor-level schematics,
and the control logic is synthesisable SystemVerilog (``rtl/pll_ctrl.sv``). The duty-cycle
corrector, the random-jitter estimate and the logic's flow are not built yet, and every row that
depends on them stands on the pending list ``signoff/pending``. The figures below
name the run that made them and say whether they come from the model or the schematic. Nothing is
laid out, so no figure is from an extracted layout.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Leaf cells
     - Ports
   * - ``vco``
     - ``ring_stage``, ``band_dac``
     - vdd vss vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast outp outn
   * - ``cml2cmos``
     - ``cml2cmos``
     - vdd vss inp inn outp outn
   * - ``divider``
     - ``div23``, ``div23_clear``, ``div_ctrl``
     - vdd vss clk n0 n1 n2 n3 n4 rst fb
   * - ``pfd``
     - ``phase_detector``, ``lock_sampler``
     - vdd vss ref fb rst up dn early late
   * - ``pump``
     - ``charge_pump``
     - vdd vss up dn icp0 icp1 icp2 icp3 icp4 icp5 en vref vctrl
   * - ``filter``
     - ``loop_filter``
     - vdd vss vctrl c1 vmid hold fll_en
   * - ``bias``
     - ``bias_gen``
     - vdd vss en ibias vbias vmid vlo vhi
   * - ``fll``
     - ``f2i``, ``fll_comparator``, ``fll_trim``, ``div2``, ``nonoverlap``, ``sign_latch``
     - vdd vss ref fb en rst fll_div_rst strobe trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6
       trim7 vbias vmid vctrl fll_sign
   * - ``monitor``
     - ``vctrl_monitor``
     - vdd vss ref c1 vlo vmid vhi win0 win1 win2

Results
-------

All figures come from the schematic with estimated wire loads and junction areas, from the bench
named beside each in the full CI run of e061cc7, at the corners of the locked limits: tt at
0.70 V and 25 C, ss at 0.665 V and -40 C, ff at 0.735 V and 125 C. The table of rows with their limits and
runs is in the README, and each block's note in ``doc/notes/`` gives every figure of its bench.
The bias jitter is an estimate from ``.noise`` and the ring's measured sensitivity, the worst of
the seven speed bins. The ``model`` bench's figures come from the loop model, with the ring, pump,
FLL and delays measured on the schematic at that corner, and its relock and cold start from the
logic closed around that model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - band_range setting that the pick keeps on the nominal die
     - 4
     - 6
     - 0
     - ``vco``
   * - band 0 of setting 0 at 0.30 VDD, band 15 of setting 7 at 0.70 VDD (GHz)
     - 1.28, 8.16
     - 0.83, 6.37
     - 2.31, 10.41
     - ``vco``
   * - least overlap of adjacent bands (%)
     - 52.5
     - 53.2
     - 41.2
     - ``vco``
   * - band current spread over five seeds (%)
     - 5.69
     - 6.55
     - 5.65
     - ``vco``
   * - bias jitter of both ring bias paths, worst speed bin, estimate (ps)
     - 1.09
     - 1.11
     - 1.25
     - ``vco``
   * - ring frequency 130 to 150 ns after power-up in the reset state, band 0 of setting 0 (GHz)
     - 1.36
     - 0.87
     - 2.41
     - ``power_up``
   * - band settling after a two-band step (ns)
     - 8.7
     - 10.1
     - 9.0
     - ``vco``
   * - ring and band DAC power at the band of 4.75 GHz (mW)
     - 1.87
     - 1.64
     - 2.10
     - ``vco``
   * - static phase, worst of nominal and five seeds at three codes, at the lock voltage of N = 19 (ps)
     - 4.97
     - 8.51
     - 4.78
     - ``pump``
   * - reference spur (dBc)
     - -86.7
     - -85.6
     - -87.6
     - ``pump``
   * - FLL offset before and after the sequencer's trim, worst of five seeds (%)
     - 1.70, 0.26
     - 2.55, 0.22
     - 2.40, 0.33
     - ``fll``
   * - FLL hand-over error, mean and C1's ripple share, worst lock run (%)
     - 0.44
     - 0.50
     - 0.43
     - ``fll``
   * - first feedback edge after a reference edge at restart, bins 0 and 6 (ns)
     - 0.117 to 0.475
     - 0.125 to 0.482
     - 0.110 to 0.467
     - ``divider``
   * - first up pulse of the detector after the hand-over's release, bin 0 (ns)
     - 0.518
     - 0.532
     - 0.508
     - ``handover``
   * - peak-to-peak phase error, last 20 cycles of the settling run (ps)
     - 0.72
     - 5.96
     - 0.21
     - ``loop``
   * - model against the transistor runs, worst gap over the run's peak phase error (%)
     - 15.85
     - 17.04
     - 14.82
     - ``loop``
   * - supply power locked at 4.75 GHz, corrector not built (mW)
     - 2.15
     - 1.88
     - 2.49
     - ``loop``, ten transistor cycles
   * - closed-loop bandwidth over every bin, band and half, through the one pump table (MHz)
     - 5.43 to 7.83
     - 4.98 to 8.36, outside 5 to 8
     - 4.83 to 6.46, below 5
     - ``model``
   * - least phase margin (deg)
     - 63.6
     - 61.4
     - 62.5
     - ``model``
   * - relock, worst of the 42 bin changes (us)
     - 1.64
     - 1.87
     - 1.48
     - ``model``
   * - cold start, reset release to lock (us)
     - 3.73
     - 3.97
     - 3.58
     - ``model``
   * - lock sampler threshold, late and early (ps)
     - 33, 35
     - 33, 33
     - 33, 35
     - ``sampler``
   * - window monitor trip less 0.40, 0.50 and 0.60 VDD (mV)
     - -3.5, 0.5, -5.5
     - -3.5, 5.5, -4.5
     - -4.5, -10.5, -6.5
     - ``monitor``

Control sequence
----------------

The control logic ``pll_ctrl`` runs from the reference alone, with an asynchronous active-low
reset. Every output is a register. ``fll_sign``, ``win``, ``early``, ``late`` and ``duty_sign``
pass through two-flop synchronisers, and ``speed_bin`` must change in step with ``ref_clk``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - ref_clk, rst_n
     - in
     - 1
     - reference clock, reset
   * - speed_bin
     - in
     - 3
     - 0 to 6, N = 13 + speed_bin; a change starts a relock, 7 is ignored
   * - fll_sign
     - in
     - 1
     - latched FLL sign, 1 when the divided output is slower than the reference
   * - duty_sign
     - in
     - 1
     - duty detector sign
   * - win
     - in
     - 3
     - C1's node below 0.40 VDD, above 0.50 VDD, above 0.60 VDD
   * - early, late
     - in
     - 1
     - lock sampler flags
   * - band, band_range
     - out
     - 4, 3
     - band code and full-scale setting
   * - hold, fll_en, fll_rst, trim_en, cp_en
     - out
     - 1
     - mid-supply hold, FLL closed with the R bypass, comparator reset, offset trim on ref/2,
       pump on
   * - div_rst, fll_div_rst, fll_strobe, band_fast
     - out
     - 1
     - divider held with the detector cleared, restart of the FLL's /2 stages alone, sign latch
       strobe, band filter bypassed
   * - trim
     - out
     - 8
     - FLL offset trim, 128 in the middle
   * - icp
     - out
     - 6
     - pump code from the logic's one table
   * - n
     - out
     - 5
     - division ratio, 13 to 20
   * - dcc_code
     - out
     - 6
     - corrector code, held at 32 until the corrector is built
   * - lock, cal_err
     - out
     - 1
     - lock, failed calibration

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Content
   * - bin
     - 3
     - 0
     - speed bin being served
   * - band, band_range, range_valid
     - 4, 3, 1
     - 0
     - band, full-scale setting, set by a complete pick
   * - trim_code, trim_valid
     - 8, 1
     - 128, 0
     - committed offset trim, set by a complete trim at reset
   * - trim_trial
     - 8
     - 128
     - trial code of a trim search, the shadow register while locked
   * - stored_band, stored_valid
     - 7 x 4, 7
     - 0
     - one band for each bin, stored at lock, with its valid bit
   * - bin_error, range_error
     - 7, 1
     - 0
     - failed calibration in each bin and a failed pick, whose OR is ``cal_err``
   * - dcc_code
     - 6
     - 32
     - corrector code

At reset the bias starts (50 cycles with ``band_fast`` high), and the FLL offset is trimmed with
both converters on ref/2 by eight reads, most significant bit first, where a read that latches 1
clears its bit. A trim read holds the comparator in reset for 8 cycles, integrates for 24,
strobes the sign latch once (``fll_strobe``) on the edge that ends the window and takes the sign
two cycles later; it restarts neither the divider nor the FLL's /2 stages. A search read changes
the band, the setting or the ratio with ``band_fast`` high for 7 cycles and, on the same reference
edge, restarts the divider (``div_rst``) and the FLL's /2 stages (``fll_div_rst``); the
comparator is released 10 cycles after the change and integrates for 18, the longest that the
``fll`` bench needs at any corner (``make fll-trim``). A trim read takes 35 cycles and a search
read 31. After the pick of ``band_range`` (below), a binary band search of four reads runs with
``vctrl`` and the filter's C1 node held at mid-supply, the FLL open and the pump off, and keeps
the highest band whose read is slow. The FLL then closes with R bypassed, its comparator in reset
for 3 cycles, and after 80 cycles the window check steps the band by one wherever the filter's C1
node (``c1``) lies outside 0.40 to 0.60 VDD on two successive edges, each step with another 80
cycles of settling. At hand-over the logic asserts ``div_rst`` for one cycle, which holds the
divider and clears both of the detector's flops (the ``pfd`` block's ``rst``), opens the FLL and
the R bypass, sets ``cp_en`` and ``icp`` and releases ``div_rst`` on the next reference edge, so
that the detector's first pulse starts at the first feedback edge. Lock is declared after 64
clean cycles of the lock sampler and lost after 4 flagged cycles in 16; a loss starts a relock
in the same bin. From the reset release the hand-over comes 663 cycles (2.65 us) later without a
window step.

At cold start, after the offset trim, the sequencer picks ``band_range[2:0]``, a full-scale
setting of the ring's whole current in eight steps of about 1.2 times. A binary search of three
reads of band 15 at mid-supply with N = 20 keeps the lowest setting that reads faster than
5.00 GHz, and one read of band 0 at mid-supply with N = 13 on that setting must then read slower
than 3.25 GHz, else ``cal_err`` is set. A read within about 1.5% of its decision can go either
way, so a die may keep the setting below the nominal pick. On the nominal die the pick keeps setting 4 at tt, 6 at
ss and 0 at ff. Every bench picks the setting by this rule (``model/band_choice.pick_range``).

The band that the sequencer keeps is the highest band whose frequency at mid-supply is at or below
the target, followed by the window check. The check steps down below 0.40 VDD and up above
0.60 VDD, repeats in the same direction while the lock stays outside, and never steps back to the
band it has just left. A step beyond band 0 or 15 moves ``band_range`` one setting that way,
keeps its valid bit, drops every stored band and runs a full search, a recalibration; a step
beyond setting 0 or 7 sets ``cal_err``. Every bench and the loop model choose bands by this rule
(``model/band_choice.py``).

The pump current follows a 6-bit code ``icp[5:0]``, 10 uA at code 0 to about 44 uA at code 63 at
typical in equal steps, set from a resistor of the filter's kind so that Icp·R holds over corners.
The code is taken from the band, the speed bin and the half of the window where the filter's C1
node sits after the window check (below or above 0.50 VDD), from one table of the logic keyed by
speed bin, band and half, since the logic cannot know its corner. ``make pump-table`` fills it
(``model/pump_codes.toml``) from the plant files of tt, ss and ff that ``make plant`` writes with
the model bench's measurement, choosing for each key the code that centres the bandwidth over
every corner where that key occurs, and ``model/pump_rom.py`` writes it into
``rtl/pump_codes.svh``. Keys that no corner reaches take the code of the nearest filled band of the
same bin and half.

After every change of the band code, ``band_fast`` is held high for 7 reference cycles (28 ns),
which bypasses the band filter's resistors so that the band settles before the next read. The
offset trim searches the 8-bit code of ``fll_trim`` on ``fll_sign`` with ``trim_en`` high, which
puts both converters on ref/2, most significant bit first, and a read that latches 1 clears its
bit. Code 128 is the middle, and a higher code raises the reference converter's current. The sign
latch compares the comparator's output with the level that the output had when ``rst`` was
released, once for each strobe, and holds ``fll_sign`` until the next strobe.

The FLL's comparator is held in reset while the FLL is open and no read is in progress, and for
at least three reference cycles when the FLL closes. A single cycle leaves its summing node about
80 mV short of balance, and the loop then overshoots by about 2% before it settles.

A change of speed bin narrows the search to three reads over eight bands centred on the predicted
band, which is the bin's stored band where it is valid, else the present band plus the change in
N. A bin change during the trim or the pick at reset waits for the pick's end, and a relock
without a valid trim or setting runs the trim or the pick first. Bands 0 and 15 are valid results of any search, since no band lies beyond them. A narrowed
search that ends on another edge of its eight bands goes on outward from the reads already made, and
never restarts the full search. The relock budget therefore holds a second FLL settling of 0.30 us after
a window step, and the relock figure includes that path. A full search that has not locked 4 us
after it starts sets ``cal_err`` and drops the bin's stored band, and a later lock in that bin
clears it.

While the loop is locked, the offset trim repeats in the background every 1000 cycles, with both
converters on ref/2 and the FLL's output switch off, in the shadow register ``trim_trial``. The
``trim`` port carries the trial code only while a background read runs, and the committed code
takes the result after the last read. A change of speed bin or a loss of lock discards the search
and puts the committed code back on the same edge.

The duty-cycle counter steps no faster than the duty detector's settling time plus the delay of
its two-flop synchroniser at every corner, so that it dithers by one step at most. The duty rows
are taken at the worst code that the counter visits in its final cycle, not at a static search
result.

Loop model
----------

The model is a sampled z-domain loop in Python (``model/pll_model.py``). The ``model`` bench
measures at its corner the ring on the setting that the pick keeps (every band at 0.30 to 0.70
VDD), the detector's gain near zero phase at three codes scaled over every code by the DAC's DC
ratio, the FLL's converters and integrator, and the divider's and detector's delays, and reports
the worst bandwidth and phase margin over every bin, both bands that a bin can end on and both
halves of the window, through the logic's one pump table, on the continuous and the sampled
model. It then writes a plant file of that corner and closes the logic around it in cocotb
(``model/plant.py``), which gives the relock time over all 42 bin changes with the hand-over
residue at 0.5% of either sign, and the cold start. The ``logic`` bench closes the logic around
the committed plant files of ``model/plant/`` in fifteen cases, among them a bin that can't
calibrate, and the ``reset`` bench checks every output for unknown bits after reset in Icarus.
