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

The blocks of the loop are transistor-level schematics. The lock sampler, the ``vctrl`` monitor,
the duty-cycle corrector and the control logic are not built yet, and
every row that depends on them stands on the pending list ``signoff/pending``. The figures below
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
     - ``pfd``
     - vdd vss ref fb rst up dn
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

Results
-------

All figures come from the schematic with estimated wire loads and junction areas, from the bench
named beside each in the full CI run of 8309d83, at the corners of the locked limits: tt at
0.70 V and 25 C, ss at 0.665 V and -40 C, ff at 0.735 V and 125 C. The table of rows with their limits and
runs is in the README, and each block's note in ``doc/notes/`` gives every figure of its bench.
The bias jitter is an estimate from ``.noise`` and the ring's measured sensitivity, the worst of
the seven speed bins.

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
     - 1.36, 8.28
     - 0.87, 6.46
     - 2.47, 10.58
     - ``vco``
   * - least overlap of adjacent bands (%)
     - 52.6
     - 53.2
     - 41.3
     - ``vco``
   * - band current spread over five seeds (%)
     - 5.70
     - 6.56
     - 5.66
     - ``vco``
   * - bias jitter of both ring bias paths, worst speed bin, estimate (ps)
     - 1.07
     - 1.00
     - 1.12
     - ``vco``
   * - band settling after a two-band step (ns)
     - 9.0
     - 10.1
     - 9.3
     - ``vco``
   * - ring and band DAC power at the band of 4.75 GHz (mW)
     - 1.78
     - 1.64
     - 1.95
     - ``vco``
   * - static phase, worst of nominal and five seeds at three codes (ps)
     - 5.97
     - 7.23
     - 6.06
     - ``pump``
   * - reference spur (dBc)
     - -86.2
     - -86.5
     - -87.6
     - ``pump``
   * - FLL offset before and after the sequencer's trim, worst of five seeds (%)
     - 1.70, 0.26
     - 2.55, 0.22
     - 2.40, 0.33
     - ``fll``
   * - FLL hand-over error, mean and C1's ripple share, worst lock run (%)
     - 0.33
     - 0.54, above the 0.5 of its row
     - 0.33
     - ``fll``
   * - first feedback edge after a reference edge at restart, bins 0 and 6 (ns)
     - 0.117 to 0.475
     - 0.125 to 0.482
     - 0.110 to 0.467
     - ``divider``
   * - first up pulse of the detector after the hand-over's release, bin 0 (ns)
     - 0.516
     - 0.531
     - 0.507
     - ``handover``
   * - peak-to-peak phase error, last 20 cycles of the settling run (ps)
     - 1.51
     - no figure (no operating point at -40 C)
     - 0.01
     - ``loop``
   * - supply power locked at 4.75 GHz, corrector not built (mW)
     - 2.13
     - no figure
     - 2.39
     - ``loop``, ten transistor cycles

Control sequence
----------------

The control logic is not built yet. It runs from the reference alone and will keep to the
following rules.

At reset the bias starts, the FLL offset is trimmed with both converters on ref/2, and a binary
band search reads ``fll_sign`` with ``vctrl`` and the filter's C1 node held at mid-supply, the FLL
open and the pump off. A trim read holds the comparator in reset for 8 cycles while the
converters settle, integrates for 24 and strobes the sign latch once (``strobe``) on the edge
that ends the window; it restarts neither the divider nor the FLL's /2 stages. A search read
changes the band with ``band_fast`` high and, on the same reference edge, restarts the divider
(``div_rst``) and the FLL's /2 stages (``fll_div_rst``) for one cycle; the comparator integrates
from the end of ``band_fast`` and is strobed once. Each read then waits two cycles for the
logic's synchroniser. The FLL then closes with R bypassed, and once it has settled to its residue
the window check steps the band by one wherever the filter's C1 node (``c1``) lies outside 0.40
to 0.60 VDD. At hand-over the logic asserts ``div_rst``, which holds the divider and clears both
of the detector's flops (the ``pfd`` block's ``rst``), opens the FLL and the R bypass, sets
``cp_en`` and releases ``div_rst`` on a reference edge, so that the detector's first pulse
starts at the first feedback edge.

The divider holds the state that it enters on an output edge, so its first feedback edge after a
release on one reference edge comes one count later, 0.11 to 0.49 ns after the next reference
edge at bins 0 and 6 and every corner on the schematic (``divider`` bench, restart phase rows).
The ring's phase at release spreads that edge over one output period. The FLL's ``fll_div_rst``
restarts its two divide-by-two stages, with the divider at a search read, one reference cycle
before its comparator's ``rst`` falls when it closes. While the FLL holds ``vctrl``, the node carries a
triangle at the /2 rate (8 ns) of 5.9 mV peak-to-peak at tt, 2.1 mV at ss and 10.5 mV at ff, and
the filter's C1 node 0.6 to 1.5 mV, at most 0.05% of f (``fll_lock`` design runs, schematic; the
``fll`` bench prints both).

At cold start, after the offset trim, the sequencer picks ``band_range[2:0]``, a full-scale
setting of the ring's whole current in eight steps of about 1.2 times. A binary search of three
reads of band 15 at mid-supply with N = 20 keeps the lowest setting that reads faster than
5.00 GHz, and one read of band 0 at mid-supply with N = 13 on that setting must then read slower
than 3.25 GHz, else ``cal_err`` is set. On the nominal die the pick keeps setting 4 at tt, 6 at
ss and 0 at ff. Every bench picks the setting by this rule (``model/band_choice.pick_range``).

The band that the sequencer keeps is the highest band whose frequency at mid-supply is at or below
the target, followed by the window check. The check steps down below 0.40 VDD and up above
0.60 VDD, repeats in the same direction while the lock stays outside, and never steps back to the
band it has just left. A step beyond band 0 or 15 sets ``cal_err``. Every bench and the loop model
choose bands by this rule (``model/band_choice.py``).

The pump current follows a 6-bit code ``icp[5:0]``, 10 uA at code 0 to about 44 uA at code 63 at
typical in equal steps, set from a resistor of the filter's kind so that Icp·R holds over corners.
The code is taken from the band, the speed bin and the half of the window where the filter's C1
node sits after the window check (below or above 0.50 VDD). ``make pump-code`` writes a first draft
of that table for each corner into ``model/pump_codes.toml``; the logic's single table, with no
corner, is not filled yet.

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
band. Bands 0 and 15 are valid results of any search, since no band lies beyond them. A narrowed
search that ends on another edge of its eight bands goes on outward from the reads already made, and
never restarts the full search. The relock budget therefore holds a second FLL settling of 0.30 us after
a window step, and the relock figure includes that path.

The duty-cycle counter steps no faster than the duty detector's settling time plus the delay of
its two-flop synchroniser at every corner, so that it dithers by one step at most. The duty rows
are taken at the worst code that the counter visits in its final cycle, not at a static search
result.

Loop model
----------

The model is a sampled z-domain loop in Python. It will take the ring gain and the pump current
at every band that the seven speed bins use at the corner being judged, and report the worst
bandwidth and phase margin over those bands, so that a band whose pump current or ring gain falls
away, or a pump DAC whose bits are reversed, shows in the rows.
