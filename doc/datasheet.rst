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
the FLL offset-trim DAC, the duty-cycle corrector and the control logic are not built yet, and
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
     - vdd vss vctrl band0 band1 band2 band3 outp outn
   * - ``cml2cmos``
     - ``cml2cmos``
     - vdd vss inp inn outp outn
   * - ``divider``
     - ``div23``
     - vdd vss clk n0 n1 n2 n3 n4 rst fb
   * - ``pfd``
     - ``pfd``
     - vdd vss ref fb up dn
   * - ``pump``
     - ``charge_pump``
     - vdd vss up dn band0 band1 band2 band3 en vref vctrl
   * - ``filter``
     - ``loop_filter``
     - vdd vss vctrl vmid hold fll_en
   * - ``bias``
     - ``bias_gen``
     - vdd vss en ibias vbias vmid vlo vhi
   * - ``fll``
     - ``f2i``, ``fll_comparator``
     - vdd vss ref fb en rst vbias vmid vctrl fll_sign

Results
-------

All figures come from the schematic with estimated wire loads and junction areas. The CI runs
are made by ``signoff run signoff/pll.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - band 0 at 0.30 VDD (GHz)
     - 2.30
     - 2.06
     - 3.03
     - ``vco`` bench
   * - band 15 at 0.70 VDD (GHz)
     - 6.90
     - 5.32
     - 9.50
     - ``vco`` bench
   * - band 15 at VDD, the ring's maximum (GHz)
     - 7.35
     - 5.60
     - 10.14
     - ``vco`` bench
   * - least overlap of adjacent bands (%)
     - 62.1
     - 59.9
     - 61.4
     - ``vco`` bench
   * - divider miscounts at the maximum and 1.1 times it
     - 0
     - 0
     - 0
     - ``vco`` bench
   * - ring and band DAC power near 4.75 GHz (mW)
     - 0.93
     - 0.78
     - 1.15
     - ``vco`` bench
   * - pump current at band 0 (uA)
     - 14.5
     - 11.9
     - not run
     - ``pump`` bench
   * - up and down mismatch over the window (%)
     - 0.08
     - 0.34
     - not run
     - ``pump`` bench
   * - FLL error 300 ns after closing, worse side (%)
     - 0.43
     - 0.80
     - no operating point
     - ``fll`` bench
   * - phase error at the start of the settling run (ps)
     - 118.8
     -
     -
     - ``loop`` bench, settling run
   * - peak-to-peak phase error, last 20 cycles (ps)
     - 0.035
     -
     -
     - ``loop`` bench, settling run
   * - model against transistors, vctrl (% of the step)
     - 1.1
     -
     -
     - ``loop`` bench
   * - supply power locked at 4.75 GHz, corrector not built (mW)
     - 1.10
     -
     -
     - ``loop`` bench, ten transistor cycles

Control sequence
----------------

The control logic is not built yet. It runs from the reference alone and will keep to the
following rules.

At reset the bias starts, the FLL offset is trimmed with both converters on ref/2, and a binary
band search reads ``fll_sign`` with ``vctrl`` and the filter's C1 node held at mid-supply, the FLL
open and the pump off. Each read restarts the divider and both /2 stages on a reference edge,
waits 8 cycles and integrates for 24. The FLL then closes with R bypassed, and once it settles the
window check steps the band by one wherever ``vctrl`` lies outside 0.40 to 0.60 VDD. At hand-over
the divider restarts on a reference edge, the FLL and the R bypass open, and the pump starts.

The FLL's comparator is held in reset for at least three reference cycles when the FLL closes.
A single cycle leaves its summing node about 80 mV short of balance, and the loop then overshoots
by about 2% before it settles.

A change of speed bin narrows the search to two reads over four bands around the predicted band.
Bands 0 and 15 are valid results of any search, since no band lies beyond them. A narrowed search
that ends on another edge of its four bands goes on outward from the reads already made, and never
restarts the full search. The relock budget therefore holds a second FLL settling of 0.30 us after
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
