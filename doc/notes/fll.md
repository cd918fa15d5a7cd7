# Frequency-locked loop

## Design

Each converter divides its clock by two (`div2`), makes two non-overlapping phases (`nonoverlap`) and switches a capacitor between its held node and ground (`f2i`). An op-amp holds that node at `vbias` through a PMOS source, and a copy of the source delivers the converter's current (about 10 uA at 125 MHz and 0.2 V) to the comparator. The copy's gate is taken through 100 kOhm with 40 fF to `vdd`, a pole near 40 MHz on the copy alone, so the converter's charge packets reach the comparator about three times weaker at 125 MHz while the hold loop keeps its own speed. The capacitor is 277 fF in the converter, with 70 fF and its share of the trim bank in `fll_trim`, about 400 fF a side at the middle code. A 1 pF capacitor bypasses the held node.

The source and its copy are 40-fin devices at 40 nm with 18 kOhm in each source, so gm·Rs is near 5. The op-amp is a 48-fin rvt PMOS pair with 34 kOhm loads and an 18 kOhm tail, so it has no mirror or bias chain to mismatch, and its gain of about 5 keeps the hold loop stable with the degenerated source. Its pair is rvt so that the pair keeps about 0.1 V across it above the loads at the slow corner.

The comparator (`fll_comparator`) mirrors the reference current into a sink on its summing node, where the feedback converter sources its own current. The mirror is 64 fins of slvt at 40 nm with 12 kOhm in each source. The difference is integrated on 150 fF around a common-source stage (48 fins of slvt at 60 nm), so the loop integrates the frequency error. The stage's 80 uA load is a 128-fin PMOS mirrored from a 4-fin diode, which a degenerated quarter-size copy of the mirror feeds, so the load follows the reference current while the output swings from about 0.12 V to 0.55 V with a gain near 10. While `rst` is high, the summing node is tied to a quarter-size replica of the output stage and the output to `vmid`.

The output reaches `vctrl` through a T-switch. While `en` is high, two transmission gates in series (24 fins each) connect the output to `vctrl`. While `en` is low, both are off and the middle node is driven by a unity-gain follower of `vctrl` (an slvt NMOS pair of 16 fins with 60 nm PMOS loads), so the gate next to `vctrl` sees only the follower's offset of a few millivolts and the first gate's leakage flows into the follower. Holding the comparator in reset while the loop is open outside reads is left to the logic.

The trim (`fll_trim`) is an 8-bit capacitor bank between the two converters. Each bit's capacitor sits on the reference converter's capacitor when the bit is high and on the feedback converter's otherwise. Beside each bit a dummy node carries the same two switches, driven the other way, with no capacitor. The switches' junctions and wire then move with every bit in both directions and cancel, so a step is the drawn capacitor alone (0.41 fF times the bit's weight) and the bank stays binary at every corner, because the capacitors spread together. A 70 fF capacitor on each side brings both converters to about 400 fF at code 128 with the converters' own 277 fF. A higher code raises the reference current, which makes the loop settle with the divided output faster. While `trim_en` is high, the cell passes the reference's divide-by-two output to the feedback converter's phase generator, so both converters run from ref/2 and the comparator sees only the offset.

The sign latch (`sign_latch`) is a StrongARM stage with a NAND latch behind it, strobed once at the end of each read's integration window by `strobe` (the logic's `fll_strobe`) and never on the other reference edges, since each decision kicks the sampled level. Its input pair is 32 fins a side. It compares the comparator output with the level that the output held when the comparator's reset was released, which a switch samples onto 250 fF while `rst` is high. The read then takes only what the comparator integrated during the read, whatever level the reset leaves. Two 1-fin inverters on each side carry the StrongARM's outputs to the NAND latch, so the latch's swing does not reach the regenerating nodes. `fll_sign` is 1 when the divided output is slower than the reference and the frequency must rise, and it holds until the next strobe.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| ref | in | 250 MHz reference |
| fb | in | divided output |
| en | in | loop closed, the comparator drives `vctrl` |
| rst | in | comparator held at its balance, and the latch's reference sampled |
| fll_div_rst | in | both divide-by-two stages restarted, alone (the logic's `fll_div_rst`) |
| strobe | in | the latch decides on the rising edge (the logic's `fll_strobe`) |
| trim_en | in | both converters on ref/2 for the offset trim |
| trim0 to trim7 | in | trim code, 128 at the middle, higher raises the reference current |
| vbias | in | converter bias, about 0.2 V, gate load only |
| vmid | in | mid-supply reference for the comparator's reset |
| vctrl | inout | ring control node |
| fll_sign | out | 1 when the frequency must rise, latched on the strobe |

The block's subcircuit line is `fll vdd vss ref fb en rst fll_div_rst strobe trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vbias vmid vctrl fll_sign`.

A read holds `rst` high while the converters settle, releases it on a reference edge, and raises `strobe` on the reference edge that ends the integration window, for one cycle. `rst` rises again with the strobe's fall, and the logic's synchroniser takes two more cycles. A trim read, with both converters on ref/2, restarts nothing. A band search read changes the band with `band_fast` high and, on the same reference edge, asserts `div_rst` and `fll_div_rst` for one cycle, so the divider and both divide-by-two stages start together while the band settles; the comparator integrates from the end of `band_fast`.

| Read | Before integration (cycles) | Integration (cycles) | Strobe and synchroniser (cycles) |
|---|---|---|---|
| trim, both converters on ref/2 | 8 with `rst` high | 24 | 3 |
| band search, feedback converter on the divided output | 7 of `band_fast`, the restart in the first | `search_integration_cycles` of the `fll` bench | 3 |

The sequencer must hold `rst` for at least three reference cycles when it closes the loop.

## Matching

Each pair is sized from its share of the 7.5% budget for the offset before trim. The table gives one sigma of the lock error that each pair causes, by hand from the pair's gm/I and degeneration at the operating point (28 mV over the root of the fin count, times gm/I, over 1 + gm·Rs, and for the op-amp the offset over 0.2 V). The seeded runs below measure the whole.

| Pair | Fins, length | Degeneration | tt | ss | ff |
|---|---|---|---|---|---|
| converter source and copy (each converter) | 40, 40 nm | 18 kOhm, gm·Rs 4.5 to 5 | 2.0% | 1.6% | 2.7% |
| op-amp pair (each converter) | 48, 20 nm | resistor loads and tail | 2.0% | 2.1% | 1.9% |
| comparator mirror | 64, 40 nm | 12 kOhm, gm·Rs near 3.4 | 2.2% | 1.9% | 2.8% |
| sum of squares | | | 4.6% | 4.1% | 5.5% |

## Results at the moved corners

The figures in this section come from the schematic at the moved corners, ss at 0.665 V and
-40 C and ff at 0.735 V and 125 C, with the ring on the `band_range` setting that the logic's
pick gives at each corner on the bench's own ring runs. The sections after it were taken at the
former corners, where the slow corner was hot and the fast one cold. The trim figures and the
read lengths come from `make fll-trim` (`signoff sim benches/design.toml fll_trim --corner
tt,ss,ff`, the three corners side by side), which wrote `model/fll_trim.toml`. Offsets are
positive when the divided output would settle fast, and the residue after trim is the servo's at
the code that the search ended on.

| Seed | tt before | tt code | tt after | ss before | ss code | ss after | ff before | ff code | ff after |
|---|---|---|---|---|---|---|---|---|---|
| 11 | -0.33% | 130 | -0.02% | -0.83% | 134 | +0.02% | +0.16% | 128 | +0.30% |
| 23 | +1.34% | 118 | +0.26% | +0.69% | 120 | +0.09% | +2.40% | 105 | +0.33% |
| 37 | +0.35% | 126 | +0.21% | -0.40% | 133 | +0.22% | +1.29% | 116 | +0.28% |
| 41 | -1.70% | 141 | +0.11% | -2.55% | 147 | -0.02% | +1.17% | 117 | +0.18% |
| 59 | -0.92% | 134 | +0.04% | -1.88% | 140 | -0.06% | +1.63% | 112 | +0.20% |

| Figure | tt | ss | ff |
|---|---|---|---|
| worst offset before trim (%) | 1.70 | 2.55 | 2.40 |
| worst offset after trim (%), seed | 0.26, 23 | 0.22, 37 | 0.33, 23 |
| latch spread, rms over the seeds (mV) | 7.46 | 7.20 | 8.02 |
| read margin, twice 3 sigma of the latch (mV) | 44.8 | 43.2 | 48.1 |
| `band_range` setting, read's middle band | 4, 11 | 6, 13 | 0, 12 |
| read's reference (MHz) | 239.751 | 248.262 | 246.488 |
| ring error, slow reads (%) | -4.44 to -4.61 | -5.39 | -4.93 to -4.99 |
| ring error, fast reads (%) | +5.42 to +5.65 | +6.11 to +6.57 | +4.29 to +4.38 |
| first cycle clear of the margin, slow reads | 2 to 3 | 2 | 2 to 3 |
| first cycle clear of the margin, fast reads | 8 to 10 | 11 to 12 | 16 to 18 |
| integration for the margin (cycles) | 10 | none written | 18 |
| whole search read (cycles) | 20 | | 28 |
| wrong strobed signs after 32 cycles | 0 of 10 | 0 of 5 | 0 of 10 |
| device-points, CPU (s) | 2.92e8, 7,570 | 1.38e8, 3,533 | 2.86e8, 6,923 |

At ss only seed 37's slow read found an operating point in `make fll-trim`, so the table holds
no read length for ss. The ss fast reads of seeds 11, 37, 41 and 59 were run afterwards through
the bench's own read with the mended operating point (see the design failures), outside
`make fll-trim`, and they give the ss columns above for the fast side; seed 23's fast read still
found none. The logic uses one read length at every corner, the longest, which is now ff's: 18
cycles of integration, a read of 28 cycles from the band change to the synchronised sign.

The fast reads carry the early rise that the former ss corner showed, now largest at ff, hot.
The comparator's output first rises above its release level and falls back through it only
after a few cycles: for 3 cycles at tt (seed 23, up to +6.4 mV), 5 at ss (up to +21 mV) and 9 at
ff (seed 23: +9.5, +11.5, +23.7, +16.5, +24.8, +12.1, +18.7, +3.2 and +9.0 mV), after which the
output falls by about 5.5 mV a cycle at ff and 8 mV at tt. Every strobed sign after 32 cycles was
right. The slow reads clear the margin after 2 or 3 cycles at every corner.

The `fll` bench (`signoff sim signoff/pll.toml fll --corner ss`, and `--corner ff`) ran on the
same cells and table after the operating point was mended. Schematic, fitted lock runs at ss and
ff from the table's die:

| Figure | ss | ff |
|---|---|---|
| seed, code of the lock runs | 37, 133 | 23, 105 |
| `band_range` setting, band | 6, 13 | 0, 12 |
| start below: band, error (%) | 12, -6.50 | 11, -5.67 |
| mean error from below (%), settling (ns), C1 (V) | +0.22, 282, 0.417 | -0.13, 165, 0.474 |
| start above: band, error (%) | 14, +4.97 | 13, +3.50 |
| mean error from above (%), settling (ns), C1 (V) | +0.53, 217, 0.267 | +0.32, 174, 0.304 |
| `error_pct` | 0.534 | 0.323 |
| `handover_error_pct` | 0.541 | 0.333 |
| FLL power (uW), larger run | 134 | 170 |
| search read at the table's die: integration, whole read (cycles) | 12, 22 | 18, 28 |
| device-points: latch, trim, read, lock | 4.8e6, 8.06e7, 4.68e7, 3.07e7 | 4.8e6, 4.88e7, 4.76e7, 2.48e7 |
| device-points, CPU (s) | 1.63e8, 2,612 | 1.26e8, 2,061 |

At ss the run from above settles with C1 at 0.267 V (0.40 VDD), at the bottom of the window
check, and ends 0.53% fast, which misses the 0.5% of `fll_handover` as the former ss corner did
(0.52%). It is the residue's growth towards the bottom of the window that the comparator's
mirrors are to hold. At ss the trim run of seed 23 stopped at 80 ps with and without `xmu=0.4`
and ran at 10 ps, which took the trim part to 8.06e7 device-points, and the reads of 32 cycles
take 2.3e7 each, so the bench spends more than the plan's 6e7 at ss and ff and more than the 1.10e8 and 1.08e8 of the CI run of 7660469; at ff the trim part is as before (4.88e7) and the read part has grown from 2.9e7 to 4.76e7 with the longer reads. The run at tt
(`--corner tt`) ran side by side with the first runs at ss and ff on a loaded machine and was
stopped at its 40 minutes before the lock runs ended; it printed the table's die (seed 23 on code
118, 1.70% before and 0.26% after trim) and a read of 10 cycles of integration (20 in all), and
no lock figures.

In the full CI run of e061cc7, on the ring with its rail pair in every stage, `error_pct` reads
0.424%, 0.489% and 0.418% and `handover_error_pct` 0.436%, 0.496% and 0.431% at tt, ss and ff, so
`fll_handover` is met at ss with 0.004% to spare. The per-side figures of those lock runs are in
the run's logs and were not copied here.

## Results

All figures come from the schematic, in `signoff sim signoff/pll.toml fll` at each corner (the last runs of each corner, made after the output stage lost its cascode). They were taken on the ring as it was before its bias was split and with the integrator at 300 fF. The runs on the split-bias ring are in the next section. Offsets are the lock error that the converters and comparator alone would leave, positive when the divided output would settle fast.

| Seed | tt before | tt code | tt after | ss before | ss code | ss after | ff before | ff code | ff after |
|---|---|---|---|---|---|---|---|---|---|
| 11 | -0.40% | 65 | +0.21% | -0.64% | 65 | -0.23% | +0.03% | 64 | +0.03% |
| 23 | +1.31% | 61 | +0.21% | +0.86% | 60 | -0.20% | +1.90% | 60 | -0.04% |
| 37 | +0.29% | 64 | +0.29% | +0.22% | 64 | +0.22% | +0.58% | 62 | -0.07% |
| 41 | -1.71% | 67 | +0.01% | -1.41% | 68 | -0.03% | -1.36% | 66 | -0.07% |
| 59 | -0.93% | 66 | +0.18% | -1.39% | 68 | +0.00% | +0.10% | 64 | +0.10% |

| Figure | tt | ss | ff |
|---|---|---|---|
| worst offset before trim (%) | 1.71 | 1.41 | 1.90 |
| worst offset after trim (%) | 0.29 | 0.23 | 0.10 |
| seed of the lock runs | 37 | 11 | 59 |
| start band below | 9 | 13 | 4 |
| start error below (%) | -5.70 | -5.12 | -7.66 |
| error after 300 ns from below (%) | +0.40 | -1.12 | +0.08 |
| start band above | 11 | 15 | 6 |
| start error above (%) | +4.90 | +3.57 | +4.96 |
| error after 300 ns from above (%) | +0.33 | +0.37 | +0.17 |
| `error_pct` | 0.40 | 1.12 | 0.17 |
| settled to 0.5% after (ns), worse run | 260 | 297 | 177 |
| FLL power (uW), larger run | 156 | 109 | 142 |
| device-points | 8.08e+07 | 7.84e+07 | 7.70e+07 |
| CPU (s) | 1620 | 1226 | 1602 |

The worst of five seeds before trim is 1.4% to 1.9%, well inside the hand estimate of 4% to 5.5% sigma, which takes every pair at its largest gm/I. Five seeds do not give the sigma itself. The search left at most 0.29%, with the worst seed at code 64 at tt, where the codes on either side read no better. At ss the run from band 13 approaches its lock point slowly, with a time constant near 160 ns against about 50 ns from the converter and ring gains, and is still 1.1% slow after 300 ns. That meets the 2% of `fll_lock` but not the 0.5% that the hand-over needs, which is specified at tt alone.

The bench is over its budget of 6e7 device-points a corner. The two lock runs carry about 500 devices for 64,000 time points each at the 5 ps step, about 3.4e7 each, so they alone exceed it. The offset runs add about 1e7 and the band reads under 1e6.

## On the split-bias ring

The split ring bias lowered the ring's gain at the lock band (3.6 to 2.8 GHz/V at tt in the `vco`
bench), so the FLL's loop gain fell with it. At tt the runs start in bands 10 and 12, 3.4% slow and
6.7% fast. Three runs at tt (`signoff sim signoff/pll.toml fll --corner tt`) with the integrating
capacitor changed and nothing else:

| Integrator | Error from below | Error from above | `error_pct` | Device-points | CPU (s) |
|---|---|---|---|---|---|
| 300 fF | +0.38% | +0.69% | 0.69 | 8.40e7 | 1671 |
| 200 fF | -0.55% | -0.31% | 0.55 | 8.5e7 | about 1600 |
| 150 fF | -0.49% | -0.41% | 0.49 | 8.52e7 | 1585 |

With 300 fF the run from above had not settled after 300 ns, and `fll_handover_tt` missed its
0.5%. The integrator is now 150 fF, which meets it at tt with little margin, and both runs then end
slow by about 0.4% to 0.5%. The offset and trim figures at tt (worst 1.67% before and 0.29% after
trim) did not move.

## Results with the strobed latch

`model/fll_trim.toml` was written by `signoff sim benches/design.toml fll_trim` (the run of
`make fll-trim`), at tt and ss side by side and at ff by itself after the read's operating point
was mended there, on the cells with the strobed latch. The figures come from the schematic.
Offsets are positive when the divided output would settle fast, and the residue after trim is
the servo's at the code that the search ended on.

| Seed | tt before | tt code | tt after | ss before | ss code | ss after | ff before | ff code | ff after |
|---|---|---|---|---|---|---|---|---|---|
| 11 | -0.33% | 130 | -0.02% | -0.69% | 136 | +0.24% | +0.13% | 127 | +0.05% |
| 23 | +1.34% | 118 | +0.26% | +0.73% | 118 | +0.29% | +1.95% | 114 | +0.09% |
| 37 | +0.36% | 126 | +0.23% | +0.25% | 128 | +0.33% | +0.65% | 124 | +0.17% |
| 41 | -1.69% | 140 | +0.00% | -1.66% | 144 | +0.18% | -1.29% | 137 | +0.06% |
| 59 | -0.92% | 134 | +0.04% | -1.66% | 142 | +0.12% | +0.20% | 126 | +0.03% |

| Figure | tt | ss | ff |
|---|---|---|---|
| worst offset before trim (%) | 1.69 | 1.66 | 1.95 |
| worst offset after trim (%), seed | 0.26, 23 | 0.33, 37 | 0.17, 37 |
| strobed latch, rms over the seeds (mV) | 7.46 | 7.76 | 7.34 |
| read's middle band, reference (MHz) | 10, 246.6 | 14, 237.9 | 5, 242.8 |
| one band step, slow and fast (%) | -4.81 to -5.00, +5.23 to +5.50 | -4.64 to -4.80, +3.45 to +3.65 | -5.55 to -5.64, +7.19 to +7.44 |
| integration for twice 3 sigma of the latch (cycles) | 10 | over 20 | 6 on the six reads that ran |
| whole search read (cycles) | 20 | over 30 | 16 on those six |
| wrong strobed signs after 20 cycles | 0 of 10 | 0 of 10 | 0 of 6 |

Every residue after trim is within 0.33%, against the 0.5% of `fll_offset_after`. At ss the slow
reads cleared the margin after 3 or 4 cycles, while on the fast side the comparator's output first
rose over the 5 cycles after its release (seed 23: +8, +20, +25, +30 and +31 mV, and up to 40 mV
for seed 11) and fell back through its release level only after 18 to 20 cycles. At tt the fast
reads rose by 3 to 18 mV over the first 3 cycles before they fell. The same early rise helps the
slow side and costs the fast one, so it acts like an offset towards a slow ring, larger at ss.
Ten tt reads and ten ss reads strobed the right sign after 20 cycles, so it is the margin for
the latch's offset that ss does not reach, not the sign. The rise follows the restart of the
divider and the /2 stages while the band settles, which points at the feedback converter still
settling 7 cycles after the restart at ss. That was not taken further here.

In the CI run of 7660469 the reads stop at 17 cycles of integration, the plan's longest at ss.
On the table's worst die they gave 10 cycles at tt (a read of 20) and 6 at ff (16), as above, and
at ss no read of up to 17 cycles cleared 46.5 mV, while both strobed signs there were right
(seed 37: -4.79% slow, +3.46% fast). Schematic, `fll` bench.

At ff four of the ten reads found no operating point (seeds 11 and 41 on one side, seed 23 on
both) with the trim's converter nodes, with `noopiter`, with `gmin=1e-13` and with the block's
supply ramped from zero, so `make fll-trim` wrote no read length for ff; the six that ran, the
worst seed 37 on both sides among them, cleared the margin after 6 cycles. The cause of the
operating point's failure at ff lies outside the `fll` block, since a ramped supply of the block
did not help, and it was not found.

At ss the trim of seed 37 ended on the middle code and its residue read +0.33% there after the
search against +0.25% before it, so the same code read 0.08% apart at the two ends of one run.

## Results of the trim table with the latch clocked on every edge

`model/fll_trim.toml` was written by `signoff sim benches/design.toml fll_trim --corner tt,ss,ff`
(the run of `make fll-trim`) on the committed cells. Seed 23 aborted at ff at 5 ps, so ff was
made again by itself with the trim runs started at 4 ps, where seed 59 aborted in turn and ran at
3 ps; the bench now retries an aborted run at 4 ps and then at 3 ps. The figures come from the schematic.
Offsets are positive when the divided output would settle fast, and the residue after trim is the
servo's at the code that the search ended on.

| Seed | tt before | tt code | tt after | ss before | ss code | ss after | ff before | ff code | ff after |
|---|---|---|---|---|---|---|---|---|---|
| 11 | -0.33% | 130 | -0.02% | -0.69% | 135 | +0.12% | +0.13% | 127 | +0.05% |
| 23 | +1.35% | 117 | +0.13% | +0.74% | 118 | +0.28% | +1.95% | 114 | +0.09% |
| 37 | +0.35% | 126 | +0.22% | +0.25% | 125 | +0.23% | +0.65% | 124 | +0.16% |
| 41 | -1.70% | 141 | +0.11% | -1.66% | 143 | +0.08% | -1.30% | 137 | +0.05% |
| 59 | -0.91% | 134 | +0.05% | -1.66% | 141 | +0.01% | +0.19% | 126 | +0.02% |

| Figure | tt | ss | ff |
|---|---|---|---|
| worst offset before trim (%) | 1.70 | 1.66 | 1.95 |
| worst offset after trim (%), seed | 0.22, 37 | 0.28, 23 | 0.16, 37 |
| latch spread, rms over the seeds (mV) | 7.76 | 8.23 | 7.68 |
| search read for twice 3 sigma of the latch (cycles) | 11 | over 20 | 9 |

Every residue after trim is within 0.3%, against the 0.5% of `fll_offset_after`. The lock runs
of the `fll` bench start from the worst seed of each corner at its code.

## Results with the eight-bit bank, first runs

The figures below come from the schematic, in `signoff sim signoff/pll.toml fll` at tt, ss and ff on commit 47987ff, the three corners side by side, with the lock figures at ss from a second run on commit 9a68b7f (the trim figures of both ss runs agree), and `signoff sim signoff/pll.toml trim_bank` at each corner. Offsets are the lock error that the converters and comparator alone would leave, positive when the divided output would settle fast. The residue after trim is the servo's at the code that the search ended on.

| Seed | tt before | tt code | tt after | ss before | ss code | ss after | ff before | ff code | ff after |
|---|---|---|---|---|---|---|---|---|---|
| 11 | -0.40% | 131 | +0.01% | -0.66% | 137 | +0.23% | +0.07% | 128 | +0.08% |
| 23 | +1.32% | 118 | +0.18% | +0.83% | 119 | +0.30% | +1.94% | 115 | +0.19% |
| 37 | +0.28% | 127 | +0.26% | +0.22% | 128 | +0.25% | +0.61% | 124 | +0.13% |
| 41 | -1.68% | 141 | +0.04% | -1.41% | 144 | +0.13% | -1.31% | 137 | +0.03% |
| 59 | -0.90% | 135 | +0.06% | -1.39% | 142 | +0.04% | +0.14% | 126 | -0.05% |

| Figure | tt | ss | ff |
|---|---|---|---|
| worst offset before trim (%) | 1.68 | 1.41 | 1.94 |
| worst offset after trim (%) | 0.26 | 0.30 | 0.19 |
| latch spread, rms over the seeds (mV) | 7.76 | 8.23 | 7.68 |
| smaller band step at the sequencer's band (%) | 5.01 | 3.88 | 6.24 |
| trim read (cycles) | 32 | 32 | 32 |
| search read for twice 3 sigma of the latch (cycles) | 13 | over 20 | 10 |
| `trim_bank` carry steps (LSB) | 0.992 to 1.000 | 0.980 to 1.000 | 0.996 to 1.000 |
| seed of the lock runs | 37 | 23 | no operating point |
| start below: band, `vctrl` (VDD) | 9, 0.5 | 14, 0.5 | |
| error after 300 ns from below (%) | +0.20 | +0.17 | |
| start above: band, `vctrl` (VDD) | 11, 0.5 | 15, 0.7 | |
| error after 300 ns from above (%) | +0.48 | +0.32 | |
| `error_pct` | 0.48 | 0.32 | |
| settled to 0.5% after (ns), worse run | 298 | 239 | |
| FLL power (uW), larger run | 157 | 117 | |
| device-points | 4.09e+08 | 4.05e+08 | |
| CPU (s) | 4714 | 4453 | |

Every residue after trim is within 0.30% and all but one are positive. The search ends on the highest code whose read asks for more reference current, and the servo's balance lies about one or two codes below the reads' (see the design failures), so the residue leans positive by up to about 0.2%. The middle-code offset is taken 33 ns after a start from zero, and a start from the operating point moved it by up to 0.2% on the same seeds, so it is good to about that. The two-point slope between the offsets before and after gives 0.11% to 0.14% a code at tt (seed 37, one code from the middle, left out), 0.06% to 0.10% at ss and 0.10% to 0.15% at ff, rough because the residue carries the reads' lean. The design's own estimate from the seven-bit runs is 0.125%, 0.086% and 0.144% a code.

At ss no read of up to 20 cycles (4 of settling and 16 of integration) cleared 49.4 mV in all ten runs, so the bench stopped there on this commit and printed no summary rows (its trim figures above are the per-seed lines of that run). At ss the output climbs about 4 to 5 mV a cycle against one band step, with a ripple of about ± 20 mV between odd and even cycles. Every run clears 30 mV (twice 3 sigma of the pair alone) from 12 cycles of integration on, and some do not clear 49 mV within 16. The bench now prints the read's failure and goes on. Its second run at ss (commit 9a68b7f) gave the same trim figures and a band step of 3.88%, and again no read of up to 20 cycles cleared 49.4 mV. At ff the lock runs found no operating point from bands 4 and 6 with any of the three option sets, so that run printed the trim figures above and no lock figures. Starting the lock decks with `rst` high did not cure it (see the design failures).

## Results on the seven-bit bank

The figures below come from the schematic, in one run of `signoff sim signoff/pll.toml fll --corner
tt,ss,ff` on the split-bias ring with the integrator at 150 fF and the trim bank redrawn (see the
design failures). The three corners ran side by side, each with its seeds and its lock runs in
parallel, so the CPU figures carry some load from each other.

| Seed | tt before | tt code | tt after | ss before | ss code | ss after | ff before | ff code | ff after |
|---|---|---|---|---|---|---|---|---|---|
| 11 | -0.17% | 64 | -0.17% | -0.51% | 65 | -0.09% | +0.30% | 63 | -0.23% |
| 23 | +1.56% | 61 | -0.10% | +1.03% | 61 | +0.04% | +2.18% | 61 | +0.29% |
| 37 | +0.51% | 63 | +0.07% | +0.34% | 63 | +0.19% | +0.83% | 62 | -0.33% |
| 41 | -1.44% | 66 | -0.23% | -1.23% | 67 | -0.02% | -1.06% | 66 | +0.33% |
| 59 | -0.65% | 65 | -0.04% | -1.19% | 67 | +0.03% | +0.39% | 63 | -0.13% |

| Figure | tt | ss | ff |
|---|---|---|---|
| worst offset before trim (%) | 1.56 | 1.23 | 2.18 |
| worst offset after trim (%) | 0.22 | 0.19 | 0.33 |
| seed of the lock runs | 41 | 37 | 41 |
| band nearest the target | 11 | 15 | 6 |
| start below: band, `vctrl` (VDD), error (%) | 10, 0.5, -3.41 | 14, 0.5, -7.01 | 5, 0.5, -4.69 |
| error after 300 ns from below (%) | -0.31 | +0.01 | +0.47 |
| start above: band, `vctrl` (VDD), error (%) | 12, 0.5, +6.71 | 15, 0.7, +4.18 | 7, 0.5, +7.27 |
| error after 300 ns from above (%) | -0.21 | +0.08 | +0.65 |
| `error_pct` | 0.31 | 0.08 | 0.65 |
| last left 0.5% over four periods (ns), worse run | 131 | 170 | 298, not settled |
| FLL power (uW), larger run | 143 | 132 | 165 |
| device-points | 8.04e+07 | 8.30e+07 | 8.78e+07 |
| CPU (s) | 1825 | 1835 | 2015 |

At ss band 15 runs at 4.60 GHz with `vctrl` at mid-supply, 3.2% below the 4.75 GHz target, so
the binary search ends on band 15, which the sequencer takes as a valid result, and no band
starts above the target. The run from above then starts in band 15 with the filter charged to
0.70 VDD, the top of the window, where the ring runs 4.2% fast. From there the FLL settles at
0.392 V (0.59 VDD). A trim step is 0.55% to 0.61% a code at tt and about 0.68% at ff in these
runs, so a residue of a third of a percent is what the step allows. At ff the worse run ends at
+0.65%, of which the worst seed's trimmed offset is +0.33%. The 298 ns at ff is not a settling
time. It is the last time that the error over four periods left 0.5%, and the run from above was
still moving at 300 ns (see Lock runs and the design failures).

## Settling at ss before the bias split

On the ring before its bias was split, the loop did not settle to 0.5% within 300 ns at ss from a band below. Three attempts were recorded, each a lock run at ss of 300 ns after closing:

| Attempt | Change | Error after 300 ns |
|---|---|---|
| 1 | T-switch of 12 and 4 fins, cascoded output stage | -1.82% from band 12 (seed 23's mismatch on every block) |
| 2 | T-switch of 24 fins | +0.09% from band 12, +2.60% from band 14 |
| 3 | output stage without cascode, mismatch on the FLL alone | -1.12% from band 13, +0.37% from band 15 |

The best figure was attempt 3's, 1.12%, which met `fll_lock`. The run from band 13 started 5.1% slow and needed `vctrl` near 0.40 V, and it approached that point with a time constant near 160 ns. On the present ring, with the integrator at 150 fF, both runs at ss settle to 0.5% within 170 ns.

## Bench

`benches/fll_bench.py` runs in two ways at each corner. With `--search` (`make fll-trim`, the
three corners side by side) it measures the latch, trims the five named seeds by the sequencer's
search through the strobed sign latch, runs a band search read on the ring for every seed at its
trimmed code, and writes the worst seed after trim, its final code and its settled nodes, with the
worst offsets before and after trim and the read's length, into `model/fll_trim.toml`, a
generated table that is committed. Without it, as the `fll` bench of CI, it runs four parts side
by side, each in a folder of its own, and prints the device-points of each
(`latch_part_device_points` and so on):

| Part | Runs | Figures |
|---|---|---|
| latch | `benches/fll/latch.sp`, each named seed | `latch_sigma_mv`, `latch_worst_mv` |
| trim | `benches/fll/trim.sp`, each named seed | `offset_before_pct`, `offset_after_pct`, `worst_seed`, each seed's code |
| read | `benches/fll/search_read.sp` for the table's worst seed, one band step slow and one fast | `search_integration_cycles`, `search_read_cycles`, `read_wrong_signs` |
| lock | `benches/fll/lock.sp`, described under Lock runs | `error_pct`, `handover_error_pct`, `settle_ns`, `power_uw` |

The lock runs and the read take the die of the table, so that they can run beside the search,
and the bench fails if this run's search ends on another worst seed or code than the table's.
The table is therefore made again after every change of the FLL's cells.

The trim runs take the `fll` block alone in `benches/fll/trim.sp`, with `trim_en` high, `en` low, `vbias`, `vmid` and `vctrl` from sources, the reference, `rst`, `strobe` and `fll_div_rst` through the bench driver, and every trim bit from a source through 1 kOhm, like the static lines. The bits change only on a read's first edge, while `rst` holds the comparator, so their edges do not reach a figure, and the eight drivers would add 32 of the deck's 277 devices to every time point. Seed 23 at tt read +1.3407% before and +0.2592% after trim on code 118 with the bits through 1 kOhm, in 9.67e6 device-points, against +1.3404%, +0.2593%, code 118 and 1.09e7 with the drivers (`signoff sim` of the trim deck alone and of that seed's search, this machine). The deck holds a copy of the block (`fll_servo`) with both converter currents measured and a 16.7 kOhm servo, a current source with a scheduled enable, from the comparator's output to its summing node. The bench checks that the copy follows `blocks/fll.sp` element for element, and the copy keeps the block's instance names, so every device draws the same mismatch as in the lock runs. Each seed runs in one transient, which the control section stops and resumes between reads:

1. `fll_div_rst` falls on the first reference edge and is never asserted again, since a trim read restarts nothing. The middle code (128) runs with the servo closed for 14 reference cycles. The current through the servo over the last six, as a share of the reference converter's current, is the offset before trim.
2. The servo opens and the search runs eight trim reads, most significant bit first. Each read is 35 cycles: 8 of settling with `rst` high, 24 of integration, the strobe's cycle and two for the logic's synchroniser, with `rst` high again from the strobe's fall. After each strobe the control section reads `fll_sign` and schedules the bit changes on the next read's first reference edge, clearing the bit when the sign is 1 and setting the next one.
3. The servo closes again at the final code for 10 cycles, and the current over the last six gives the residue after trim. The converters' held nodes and gates over the same cycles are the settled values that start the lock runs and the reads.

`benches/fll/latch.sp` runs the sign latch alone with each seed. Before every decision its reference input samples mid-supply for two reference cycles, as the comparator's reset does, so no earlier decision has kicked it. The other input (150 fF, as on the comparator's output) then moves to the trial level and the latch is strobed once. A binary search of ten such decisions over ± 20 mV gives the input-referred offset, with the sampling switch's charge. The five seeds' root mean square is taken as the latch's sigma. The latch runs alone, so its devices draw other offsets than the block's latch in the trim runs, and the figures give a spread, not the offset of each seed's latch.

`benches/fll/search_read.sp` runs a band search read with the ring, buffer and divider on transistors, the filter holding `vctrl` and C1 at `vmid` from the bias block, and the `fll` block alone carrying the seed's mismatch, from the seed's settled nodes and code. The ring runs on the `band_range` setting that the logic's pick (`pick_range` in `model/band_choice.py`) gives on the bench's own reads of the nominal ring, with the three bits from sources through 1 kOhm. The middle band is the sequencer's band for 4.75 GHz on that setting (band 1 or 14 past the ends), and the reference period is set, in whole picoseconds, so that the ring at the middle band and mid-supply runs exactly on the target. The slow read changes the band from the band above the middle to the band below it, and the fast read the other way, so each read starts a band step on the wrong side and ends a band step on its own side. The band changes on a reference edge with `band_fast` high for 7 cycles. `div_rst` and `fll_div_rst` are high until the next edge, `rst` falls at the end of `band_fast`, and the deck prints the comparator's output against its release level at each of 32 edges, the divided ring's error over 8 periods of the integration, and the sign strobed after 32 cycles. The logic uses one read length at every corner, the longest that any corner needs, so every read runs to 32 cycles of integration and the bench prints, for each read, the sign that a strobe at each cycle would latch and the first cycle from which it clears the margin (`read_clears_seed<seed>_<side>`). `search_integration_cycles` is the shortest integration after which every run's output stands on its own side of the release level by at least twice three sigma of the latch, and stays there. `search_read_cycles` adds the 7 cycles of `band_fast` and the 3 of the strobe and synchroniser, the whole read from the band change to the synchronised sign.

Every deck of `benches/fll` runs by itself at typical with the values of its `.param` lines (`make fll-decks`). The trim deck runs at a maximum step of 80 ps, the plan's 50 steps a reference cycle, with `chgtol=1e-16`. Seed 23 at tt read +1.3404% before and +0.2593% after trim on code 118 there, against +1.3480% and +0.2695% at 5 ps. ngspice stops about one trim run in five with too small a time step at 80 ps, at a point that moves with any change of the run. Such a run is made again with `xmu=0.4`, a trapezoidal rule damped a little (seed 41 at ss: -1.6599% and +0.1813% on code 144, against -1.6560% and +0.1875% at 5 ps), and then at 10 ps, since the whole trim run at 5 ps took 250,517 time points, 6.1e7 device-points (seed 23 at the moved ss corner in `make fll-trim`), over the 5e7 that one run may take. The device-points of a run that ngspice stopped count in the bench's total. The latch and read decks run at 5 ps, since at 10 ps the ring's frequency moved by about 0.8% (seed 23 at tt read -5.72% and +4.28% against -4.99% and +5.24% at 5 ps). The read's operating point is taken as the lock runs' is, with 2,000 Newton iterations a step (`itl1=2000`), then with `noopiter` and with `gmin=1e-13` as well, and at last with the `fll` block's supply ramped from zero (`fll_ramp=1`), as in the trim runs. A read that finds none on any of them is listed (`read_without_operating_point`) and leaves no read length, in `make fll-trim` and in the `fll` bench alike (see the design failures).

`offset_before_pct` and `offset_after_pct` are the largest magnitudes over the seeds.

## Lock runs

The lock runs are made by `benches/fll_lock.py`, whose one entry `lock_figures(corner, seed,
code, settled, transistor)` the `fll` bench calls beside its trim runs with the worst seed
after trim of the table, its code and the converters' nodes that its trim run settled to
(`SETTLED_NODES`). Each run is
the deck `benches/fll/lock.sp`, which runs by itself at typical with its default parameters
(`make fll-decks`). The deck holds the ring, buffer and divider on transistors, or with
`ring_model=1` the loop bench's behavioural ring and divider (`benches/ring_divider_model.sp`)
with the coefficients of a fit. The `fll`, filter and bias blocks are on transistors in both, and
the `fll` block alone carries the seed's mismatch, with the same draw for each device as in its
trim runs.

| Corner | Runs in CI | Maximum step | Run after the loop closes |
|---|---|---|---|
| tt | both sides on the fitted ring, then the side that settled last on transistors | 10 ps fitted, 5 ps on transistors | 350 ns |
| ss | both sides on the fitted ring | 10 ps | 400 ns |
| ff | both sides on the fitted ring | 10 ps | 300 ns |

`make fll-transistor` runs both sides on transistors at tt, ss and ff (`--transistor`).

`make fll-transistor` was run on commit 7660469's cells (the trim deck with its bits through
1 kOhm, the reads still integrating 20 cycles, since the run had read the bench before they were
cut to 17), from the table's dies: seed 23 on code 118 at tt and seed 37 on codes 128 and 124 at
ss and ff. Its trim part ended every seed on the table's code at every corner. Schematic, on
transistors from both sides:

| Corner | Start below, above (%) | Mean error below, above (%) | Settling below, above (ns) | Hand-over error, worst (%) | `vctrl` ripple (mV) | Power (uW) |
|---|---|---|---|---|---|---|
| tt | -6.51, +3.61 | +0.263, +0.482 | 302, 286 | 0.500 | 5.47 | 127 |
| ss | -4.82, +6.29 | +0.239, +0.317 | 329, 246 | 0.321 | 1.93 | 132 |
| ff | -9.17, +3.24 | +0.239, +0.276 | 243, 247 | 0.307 | 12.45 | 181 |

The transistor runs spent 9.44e7, 1.07e8 and 8.17e7 device-points at tt, ss and ff, with the band
reads and fits, and the whole run 1.81e8, 1.91e8 and 1.69e8 (4,462, 4,720 and 4,421 s of CPU a
corner). At ss the run from above on transistors ends 0.32% off, where the fitted run from above in
the CI run of 39e347c ended 0.51% off, so the fitted ring errs long there; the hand-over at tt on transistors from above reads
0.4995%, 0.0005% inside the limit.

In the full CI run of 56eb432 the fitted runs from below and above ended +0.16% and +0.34% off at
tt (seed 37 at code 126), +0.08% and +0.26% at ss and +0.14% and +0.23% at ff, and settled in 278
and 242 ns, 279 and 319 ns, and 247 and 183 ns. At tt the run from below settled last, and on
transistors it ended +0.30% off in 298 ns. The hand-over errors were 0.35%, 0.27% and 0.25%
(schematic).

The band comes from the nominal ring, read by the oscillator bench's tuning deck
(`benches/vco/tuning.sp`), by the sequencer's rules (`model/band_choice.py`): `pick_range` first
takes the `band_range` setting, and `choose` then takes the band on that setting. Every ring run
and lock deck of the corner uses that setting, its bits from sources through 1 kOhm. The pick
reads band 0 below 13 x 250 MHz, where the tuning deck's first guess leaves too few edges, so
such a read is made again from a guess of 1.5 GHz. One run
starts one band below it and one run one band above, each with `vctrl` and C1 held at `vmid`
until the loop closes. Past band 0 or 15 the run starts in the band itself with C1 at the
window's edge (0.30 or 0.70 VDD) and the hold switch open, and the bench fails if the ring there
does not lie on the far side of the target. Each start band is read at 0.30, 0.40, 0.50, 0.60
and 0.70 VDD, and a cubic through the five points is both the fitted ring of that run and the
ring's gain for C1's share of the ripple. Before the sign latch took its sampled reference, a
10 ps step moved the mean error of the fitted-ring run at ff from band 6 by 0.014% against 5 ps,
with the same settling time and ripple; with that latch the fitted-ring run at ff stopped at the
first reference edge at 10 ps (see the design failures). With the charge tolerance of the trim
runs (`chgtol=1e-16`) the fitted runs step at 10 ps, to keep the bench near its share, and a run
that ngspice stops with too small a time step is made again at 5 ps. On seed 37 at code 126 at
tt (`signoff sim` of the fitted runs alone) the run from below ended +0.1644% off at 10 ps
against +0.1617% at 5 ps, and the run from above +0.3342% against +0.3392%, with the same ripple
and 1.22e7 device-points a run against 2.12e7. The settling time from below read 278 ns at
10 ps against 226 ns at 5 ps (the figure is the last time the error left a band of 0.1% about
the residue), and the one from above read 246 ns at both. The fitted runs at ff stepped at 10 ps
to their ends. At 80 ps the run at tt stopped within its first 3 ns with `chgtol` at 1e-16 and
1e-18, with `xmu=0.4`, `itl4=100`, gear integration and a slower driver input.

The logic's steps are placed just after reference edges, as the sequencer makes them. The
comparator's `rst` is high from the start, as the logic holds it while the loop is open, the divider restarts one reference cycle
before the loop closes, and at 13.05 ns `en` rises while `rst` and `hold` fall with the filter's
R bypass closed. The divider's supply ramps up in 0.2 ns, the transistor ring starts from a
kick, the fitted ring's phase starts at zero by `.ic`, and the converters' held nodes and gates
start where the trim run left them. The operating point is taken with 2,000 Newton iterations
a step (`itl1=2000`, see the design failures). Where none is found the run is made again
with `noopiter`, then with `gmin` lowered to 1e-13, as in the offset runs, and where none of
those converges from the trim's converter nodes the three are tried again with those nodes at
the deck's own starting values (a run at ff with gates started at 0.28 V found no operating
point with any option, and the deck's 0.363 V did); the bench prints which start each run took. The settling time
decides the length of the runs (see Settling).

| Figure | Meaning |
|---|---|
| `band` | the sequencer's band |
| `start_band_<run>`, `start_vctrl_<run>_of_vdd` | each run's start band and C1 level, the runs named `fitted_below`, `fitted_above`, `transistor_below` and `transistor_above` |
| `start_error_<run>_pct` | the ring's error at the start, from the tuning deck |
| `mean_error_<run>_pct` | mean error over the last ten feedback periods (five pairs), positive when fast |
| `settle_<run>_ns`, `vctrl_ripple_<run>_mv`, `c1_ripple_<run>_mv`, `c1_ripple_<run>_pct`, `handover_error_<run>_pct`, `vlock_<run>_v` | each run's settling, ripple, hand-over and mean C1 |
| `mean_error_pct`, `error_pct` | the mean of the worst run, signed and its magnitude; the line `worse run:` names it |
| `settle_ns` | the latest settling time after the loop closes |
| `vctrl_ripple_mv`, `c1_ripple_mv` | largest peak-to-peak over 8 ns spans of the last ten periods, worst run |
| `c1_ripple_pct` | half of C1's peak-to-peak through the fitted gain at the run's mean C1, as a share of 4.75 GHz, worst run |
| `handover_error_pct` | the mean's magnitude plus C1's share, worst run |
| `power_uw` | the FLL's supply power from the close to the end, largest run |
| `lock_device_points`, `transistor_device_points`, `lock_cpu_s` | the band reads, the fits and the fitted runs (both transistor runs with `--transistor`), the transistor run at tt, and the CPU of them all |
| `offset_device_points` | the five offset runs |

## Settling

The /2 stages make the feedback periods alternate, so every error is taken over whole pairs of
feedback periods. The mean error is the error over the last five pairs. The settling time is the
time after the close from which the error over every two consecutive periods stays within 0.1%
of that mean, and a run whose error still leaves that band inside the last five pairs fails, since
it has no residue yet. The hand-over waits for `settle_ns`.

| Corner, ring | Start below: band, `vctrl` (VDD), error | Mean error, settling | Start above: band, `vctrl` (VDD), error | Mean error, settling |
|---|---|---|---|---|
| tt, transistors | 9, 0.5, -6.51% | -0.25%, 282 ns | 11, 0.5, +3.61% | -0.07%, 246 ns |
| ss, fitted | 14, 0.5, -4.82% | +0.34%, 228 ns | 15, 0.7, +6.29% | +0.18%, 254 ns |
| ss, transistors | 14, 0.5, -4.82% | +0.30%, 257 ns | 15, 0.7, +6.29% | +0.21%, 230 ns |
| ff, fitted | 4, 0.5, -9.17% | +0.31%, 185 ns | 6, 0.5, +3.24% | +0.56%, 197 ns |
| ff, transistors | 4, 0.5, -9.17% | +0.32%, 169 ns | 6, 0.5, +3.24% | +0.66%, 174 ns |

The rows come from `signoff sim benches/design.toml fll_lock --corner <corner>` on the committed
design with the worst seed after trim and its code from the results above (tt and ff seed 41 at
code 66, ss seed 37 at code 63) and the converters started at the deck's defaults, the rows on
transistors at ss and ff with `FLL_TRANSISTOR=1`, which is what `make fll-transistor` runs once
the `fll` bench passes its trim to the lock runs. They are figures of the schematic. The trimmed
offsets of those seeds were -0.23% (tt), +0.19% (ss) and +0.33% (ff), so every run but the one
from above at ff ends within 0.16% of its offset. At ff the fitted ring and the transistor ring
agree within 0.01% from below and 0.10% from above.

The loop approaches its lock point slowly. After the error first crosses zero the comparator's
output overshoots, and it returns with a time constant of about 60 ns at ff, so a run from a band
step settles in 185 to 255 ns on the fitted ring and in 169 to 282 ns on transistors, the
longest at tt, just inside the plan's 0.30 us for the FLL. With the comparator's integrator at 75 fF the run at ff from band 4 settled at 181 ns, as at
150 fF, so a faster integrator is no remedy (see the design failures).

## Ripple

While the FLL holds `vctrl`, the node carries a triangle at the /2 rate (8 ns). The comparator
integrates the difference of the two converters' charge packets, and to hold its output away from
`vmid` the packets must arrive apart by about Cint·(vctrl − vmid)/I (2 ns at ff for 0.14 V), so the
triangle grows with the distance of the lock point from mid-supply and with the packets' share of
current at 125 MHz, not with the integrating capacitor. C1 sits behind the filter's R bypass
(0.45 to 0.87 kOhm) and sees about a seventh to a fifteenth of the triangle on `vctrl`. After the
hand-over the frequency follows C1, so its ripple counts in `handover_error_pct`.

| Corner, ring | `vctrl_ripple_mv` | `c1_ripple_mv` | `c1_ripple_pct` | `handover_error_pct` | `power_uw` | `lock_device_points` |
|---|---|---|---|---|---|---|
| tt, transistors | 5.87 | 0.59 | 0.021 | 0.276 | 141 | 8.28e7 |
| ss, fitted | 2.07 | 0.75 | 0.021 | 0.356 | 131 | 1.84e7 |
| ss, transistors | 1.88 | 1.54 | 0.042 | 0.339 | 131 | 7.12e7 |
| ff, fitted | 10.49 | 1.51 | 0.051 | 0.607 | 161 | 1.62e7 |
| ff, transistors | 10.06 | 1.38 | 0.046 | 0.707 | 161 | 6.06e7 |

Before the copy was filtered the triangle on `vctrl` was 22 to 30 mV at tt and 26 to 46 mV at ff,
and C1 carried 2.4 to 4.8 mV. Four ways were tried at ff on the fitted ring from band 4 (seed 41,
code 66, 250 ns after the close), with the lock deck and a changed copy of the cells:

| Copy of the converter's source | /2 stages restarted | `vctrl` (mV) | C1 (mV) | Mean error | Settling |
|---|---|---|---|---|---|
| unfiltered | by `rst` | 26.2 | 2.88 | +0.39% | 181 ns |
| 100 kOhm and 100 fF, a 16 MHz pole | with the divider | 4.5 | 1.01 | +0.14% | 194 ns, overshoot +2.0% |
| 100 kOhm and 40 fF, a 40 MHz pole | by `rst` | 8.4 | 1.05 | +0.31% | 185 ns |
| 100 kOhm and 40 fF | with the divider | 9.4 | 1.31 | +0.32% | 190 ns |

The 40 MHz pole is kept. It cuts the triangle about three times without slowing the loop, and C1's
share of f is now at most 0.05%. The stronger filter overshot further and moved the mean by 0.2%,
and a larger capacitor on `vbias` (10 pF, run from above at ff) moved nothing.

The mean error depends on where the loop locks. At ff the run from below locks at 0.51 V and
ends at its trimmed offset, while the run from above locks at 0.33 V and ends 0.23% (fitted) to
0.33% (transistors) above it, so `fll_handover` misses 0.5% at ff. A DC sweep of the comparator
alone with equal ideal input currents moves its balance by only 0.02% between 0.15 V and 0.6 V at
ff, so the output stage's gain is not the cause. The packets of the two converters arrive apart by
Cint·(vctrl − vmid)/I, which differs in sign between the two runs, while the trim measures the
offset with both converters on the same edges. Starting the fitted ring's phase a quarter and a half of a
reference cycle later moved the mean of the run from above at ff from +0.56% to +0.68% and
+0.64%, so the residue depends by at least 0.13% there on where the two converters' packets fall
against each other, which the trim does not see. The cause is not found yet. The trim bank's off
switches, which couple the two converters' capacitors, are one candidate that no run has tested.

`error_pct` is the larger of the two runs' errors, and `offset_before_pct` and `offset_after_pct` the largest magnitudes over the seeds. The lock part is reached through one function, `lock_figures(corner, seed, code, settled)`, with the worst seed after trim, its code and its settled nodes. A later `band_fast` port on the ring is added in `VCO_PORTS` alone, tied low.

## Design failures

### Output stage swing cut by a degenerated load

The first output stage took its load as an 8-times copy of the reference converter's degenerated source, which drops 0.18 V in its resistor. In a lock run at tt from band 12 (seed 41), `vctrl` stalled near 0.45 V, where the load left its saturation, and the loop ended at +1.65% after 300 ns while still moving. The load is now a 128-fin PMOS mirrored from a 4-fin diode with no resistor, fed by a degenerated quarter-size copy of the comparator's mirror, and the stage swings from about 0.15 V to 0.6 V.

### Cascode gate too low

With the cascode's diode at 2 fins and 40 nm, its gate sat at 0.29 V, the pull-down device went into triode and the summing node had to rise to 0.4 V to sink 80 uA. A 1-fin diode at 60 nm fed by 8 fins brought the gate to about 0.39 V, and the summing node then balanced within about 10 mV of the mirror's voltage. The cascode was later removed (see below).

### Output stage weak at the bottom of the window

With the cascode, the stage's gain fell below about 7 once the output went under 0.25 V at ss. The run at ss from band 14 (seed 23, code 59), which must lock near 0.25 V, had `vctrl` falling at about 0.3 mV/ns and ended at +2.60% after 300 ns, while the run from band 12 ended at +0.09%. A DC sweep of the comparator with a 5 uS load showed the same gain or better without the cascode, and better still with the pull-down at 60 nm, because the cascode's 0.1 V of headroom was worth more than its output resistance. The pull-down is now 48 fins at 60 nm with no cascode.

### Hold loop ringing with the degenerated source

Degenerating the converter's source cut its transconductance to about 45 uS, and with the first op-amp (an NMOS mirror load, gain near 50) the hold loop rang at about 25 MHz with a slow decay. The op-amp now has resistor loads and a gain near 5, and the hold capacitor is 1 pF.

### Op-amp tail from a mirrored bias

The first resistor-loaded op-amp took its tail current from a 2-fin bias chain. Under seed 11 a 3.2-sigma draw on that chain starved the tail, the reference converter lost regulation and its held node rose to 0.35 V. The tail is now a resistor, which carries no mismatch.

### Trim step about half its design value

With 0.94 fF steps the trim moved the current ratio by 0.27% a code at tt instead of 0.47%, because the op-amp's finite gain lets the held node fall as the current rises and the switches add capacitance on each side. The steps are now 1.63 fF with 296 fF in each converter, and a run of seed 23 at codes 48, 64 and 80 gave 0.471% a code at tt. On the present design the step reads 0.55% to 0.61% at tt, and the converter capacitor is 277 fF (see the trim bank below).

### Slow start of the comparator's bias filter

The output stage's bias came through 100 kOhm and 400 fF from the reference converter's gate, and the offset read by the servo drifted by 2.7% over 100 ns while that node settled. The load diode now takes its current from the comparator's own mirror, with no filter.

### No operating point at ff with an ideal servo

An ideal transconductance from the comparator's output into its summing node gave no operating point at ff, and all nodes came out as NaN. The offset runs now close the loop with a 16.7 kOhm resistor and measure its current, and they start from a supply ramped up from zero with the held nodes at `vbias`.

### Time step above 10 ps

The offset runs aborted at a reference edge with a maximum step of 15 ps or 25 ps (time step too small). The trim deck did the same with its search, at 15 ps and 20 ps on a reference edge and at 50 ps before the first one, with ngspice naming the bench driver's input node. Gear integration aborted at 20 ps and 50 ps as well, and reference edges of 100 ps instead of 20 ps at the source changed nothing. With `uic` the runs went through but never stepped above the 2 ps print step, five times the points of a 10 ps run. At 10 ps a whole search still aborted about once a microsecond: seed 41 at tt at 341 ns and 549 ns in two runs, and all five seeds at tt between 353 ns and 897 ns in the first bench run. A larger capacitor on the driver's input and a sine at the driver's input did not help either. The trim and latch decks therefore run at 5 ps. Seed 23 at tt gave +1.230% before and +0.185% after trim at 5 ps, against +1.232% and +0.187% at 10 ps (with 100 ps edges at the reference source), on the same code (118).

The node that ngspice names is not the cause. It is the first node in the deck's order, and a
small deck of the driver alone, a 4-fin inverter into a 28-fin load with a 20 ps pulse, aborted
the same way at 10, 20, 40 and 80 ps and gave another named node (the supply once) for each small
change of the netlist, with trap and with gear, with KLU, and with `itl4` at 50 and 100. Every
abort came at a time point just after a step that had crossed a gate's whole edge. ngspice's
default charge tolerance, 1e-14 C, is about a hundred times the charge of a kit-sized node
(0.15 fF at 0.7 V is 1e-16 C), so its truncation error control never sees such a node switch,
and after the Newton failure that follows, ngspice starts each shorter step from the failed
iterate rather than the last accepted point, so no step recovers. With `chgtol=1e-18` the small
deck ran at every step from 10 ps to 80 ps, and so did the offset runs at every seed at tt. The
trim runs at 80 ps then passed their reference edges, at 2.5e7 device-points a seed and 362 s
of CPU against 6.2e7 at 5 ps (seed 23 at tt: +1.3478% before and +0.1291% after trim on code 117
at 80 ps, +1.3476% and +0.1293% on the same code at 5 ps), with 260 time points a reference cycle, 210 of them within 300 ps
of the edges. The control section's steps of the trim levels between reads still aborted them.
With the levels stepping at once, 7 of the 15 trim runs of `make fll-trim` aborted 8 to 24 ps
after a step before that run was stopped; with 100 ps edges on the levels (10 kOhm and 10 fF), 10
of the 15 aborted 105 to 121 ps after a step, as the trim drivers switched. `chgtol=1e-17` aborted
at a reference edge in the deck of that time.

The control section had stepped the levels with `alter` on DC sources, which gives ngspice no
breakpoint, so the first step after a change could be 80 ps long across the driver's edge. Each
bit's level is now a pulse source whose edge the control section schedules for the next read's
first reference edge (`alter @vlevelN[pulse]`), and the servo closes through a current source
whose enable is a scheduled ramp, so every change in the trim deck is a source breakpoint. With
that, seed 23 at tt ran at 80 ps with `chgtol=1e-16` and `1e-18`, and the only aborts left came
with looser control (`chgtol=1e-15`, or `1e-16` with `trtol=20` or `reltol=2e-3`), each within
the first 5 ns. They named the driver's input node `xref.gate`. A driver without its 1 kOhm and
1 fF input aborted the same way with the node `xref.inverted`, and at `chgtol=1e-16` it changed
the figures by under 0.01% and the cost by 2%, so the driver was left as it is. The trim deck runs
at 80 ps with `chgtol=1e-16`, 1.09e7 device-points a seed against 8.4e7 at 5 ps. Seed 23 at tt
(`signoff sim` of the trim deck with the sign latch of the next paragraph) read +1.3404% before
and +0.2593% after trim on code 118 at 80 ps, and +1.3480% and +0.2695% on the same code at 5 ps,
within 0.011%. A run that ngspice stops with too small a time step is run again at 5 ps.

### Latch decisions that followed the last one

With the reference of each decision sampled afresh for two cycles, the latch deck still ended
within 0.03 mV of one of the search's first points (0, ± 5 or ± 10 mV) on every seed at tt, and
the same points moved with the search's span (± 17 mV gave 8.5 and 4.2 mV). A deck that made
each trial decision after a forced one read the nominal latch's trip between -1 and 0 mV after
a 1 and between 1.3 and 3.3 mV after a 0, with the same input difference before the strobe. The
NAND latch's outputs swing during the decision that changes its state, and they coupled back
through its input gates into the StrongARM's outputs while these regenerated, which favoured
the last decision. Two 1-fin inverters on each side now carry `set` and `reset` to the NAND
latch. The nominal latch then tripped between 0.3 and 1.3 mV after either decision, and the
seeds read the same offsets with spans of ± 20 and ± 17 mV (9.75, 7.75, -4.99, 4.70 and 8.72 mV
at tt).

### A zero resistor in the integrator

To damp the loop, 200 kOhm was placed in series with the 300 fF capacitor. The run from band 12 at tt (seed 41) then swung the wrong way between 75 ns and 125 ns and ended at -1.04% after 300 ns, against +0.44% without it, so the resistor was taken out.

### T-switch resistance near the loop's crossover

With the T-switch at 12 and 4 fins, the two gates in series measured about 2.9 kOhm at tt and 4.4 kOhm at ss with 0.4 V on both sides, a pole with 22.9 pF at 2.4 MHz at tt, close to the loop's crossover near 3.5 MHz. The runs from band 12 rang with a period of about 400 ns and ended at +1.50% at tt and -1.82% at ss after 300 ns. Both gates are now 24 fins, about 0.37 kOhm each at tt.

### Band reads under the seed's mismatch

The first bench applied the worst seed's mismatch to every block of the lock runs. At ss, seed 11 then put band 15 of the ring at 4.00 GHz and band 12 at 3.37 GHz at mid-supply, against 4.57 GHz for band 12 under seed 23, so the target lay outside every band and the bench failed. That spread belongs to the ring's own matching, which the `vco` bench covers. The lock runs now carry the mismatch on the `fll` block alone.

### Trim search misled at the middle code

Code 64 has only the top bit set, so the first step away from it crosses the largest carry of the binary bank and its size can differ from the others. At ss the step measured between codes 64 and 61 for seed 23 was 0.215%, and the code taken from it left -0.56%. At ff the same carry reversed for seed 37, whose offset read +0.578% at code 64 and +0.598% at code 63, so the bank was not monotonic there. The search now iterates from its best run with the step measured against its nearest neighbour, steps past codes already tried, and makes up to four runs a seed.

### Top bit of the trim bank one step light

The bank's bits were drawn at exactly 1.63 fF times their weight. Each bit's two switches and its wire add about 0.33 fF whatever its weight (0.50 fF and 0.85 fF for the wider switches of bits 5 and 6), so the six lower bits together carried about 1.6 fF more than their weight against the top bit. A small-signal run of the cell alone at tt gave a step of 0.16 of bit 0 at the carry from code 63 to 64 and 0.25 at the carry from 31 to 32, which matches the flat step that seed 37 read between codes 63 and 64 at tt. Every bit above bit 0 is now drawn at its weight times 1.96 fF (bit 0 with its switches and wire) less its own switches and wire, and the converter's own capacitor went from 296 fF to 277 fF to keep about 400 fF a side. The `trim_bank` bench (`benches/trim_bank.py`) reads each bit's weight from the split between the two sides at code 0 and with each bit alone, with both sides held at 0.2 V, and prints the step at each carry in units of bit 0. It gave 0.99 to 1.00 at tt, 1.02 to 1.09 at ss and 0.87 to 0.97 at ff, where the capacitors' ±10% moves the drawn part and not the switches'. `fll_trim_carry_min` and `fll_trim_carry_max` hold it between 0.5 and 1.5.

### No start above the target at ss

On the split-bias ring, band 15 runs at 4.60 GHz at ss with `vctrl` at mid-supply, so the binary search ended on band 15 and the bench, which started its runs in the two neighbours of the nearest band, failed with no band above the target, and its rows at ss were void in the first full CI run. Past band 15 (or 0) the run now starts in that band with the filter charged to the window's edge, where the ring runs 4.2% fast at ss.

### Lock runs at ff ended before they settled

On the ring with the split bias, the lock run at ff from band 7 ended at +0.65% after 300 ns, 0.32%
above the worst seed's trimmed offset, with `vctrl` still moving, and the note gave 298 ns as its
settling time, which was only the last time that its error over four periods left 0.5%. The
waveforms of that run show the error crossing zero at 115 ns,
swinging to -0.24% at 146 ns and back to +0.60% at 250 ns. Three things made it so.

- The comparator's reset also restarts both /2 stages, and the bench closed the loop at 14.5 ns,
  halfway between reference edges, with the divider restarted at the same moment. The reference
  converter began its first packet at once and the feedback converter 0.65 ns later (tt, band 10),
  and the integrator took that difference as a phase step, which moved `vctrl` by about 60 mV and
  the frequency by about 3% before the loop pulled it back.
- After the error first crosses zero the output overshoots, and the return has a time constant of
  about 60 ns at ff, so a run from a band step settles in about 190 ns there.
- The mean itself lies above the trimmed offset where the loop locks below mid-supply. On the
  fitted ring at ff with the copy unfiltered the run from below ended at +0.39% and the run from
  above at +0.48%, against +0.33%.

The logic's steps now sit just after reference edges, and the divider restarts one reference
cycle before the loop closes. In the lock deck at tt from band 10 on the nominal block, which
starts 0.5% slow, that cut the swing from +3.0% (close at 14.5 ns) to +1.15%. A separate
restart of the /2 stages with the divider, one cycle before the comparator's reset falls, removed the swing there altogether (a copy of the block with the stages on their own
line, tt, band 10, seed 41: from -0.66% straight to +0.1% with no overshoot), and a `div_rst`
port on the `fll` block for it is left to the block's owner. The runs are now as long as their
settling needs and fail when the error still moves over the pairs that give the mean. The copy
of each converter is filtered (see Ripple), after which the run from below at ff ends at +0.31%
at its trimmed offset of +0.33%. The run from above at ff still ends at +0.56% (fitted ring),
which is not explained yet (see Ripple).

### No operating point for the fitted ring

The fitted ring's phase node (`xring.lag`) has a current source and a capacitor alone, so the
deck with the fitted ring had no operating point (singular matrix at `xring.lag` and `vctrl`).
It now starts at zero by `.ic`, as in the loop bench's settling run.

### Restart line with no load at ff

With the fitted ring the divider's restart line drove nothing, and at ff the run stopped with a
time step too small at the restart's edge on the driver's input. Every line of the sequencer now
carries its 1 fF wire.

### Integrator at 75 fF

At ff (fitted ring, band 4, seed 41) the integrator at 75 fF crossed zero sooner but overshot to
+1.8% and settled at 181 ns against 185 ns at 150 fF. With the copy's filter at a 16 MHz pole
as well, the run rang (+3.5% to -0.7%). The integrator stays at 150 fF.

### Lock runs at tt shorter than the settling

At tt on transistors (seed 41, code 66, bands 9 and 11 around band 10) runs of 150 ns after the
close, before the copy was filtered, both still left 0.1% of their mean at the end (+0.43% from
band 9 and -0.39% from band 11 over the last ten periods). With the filtered copy and 250 ns the run from band 9 settled
at 206 ns to -0.39%, and the run from band 11 was still moving (-0.57% at 163 ns, -0.17% at
259 ns), so the bench failed on it. The runs at tt are now 350 ns long.

### Trim step spread over corners

On the seven-bit bank a code moved the lock error by 0.60% at tt, 0.41% at ss and 0.68% at ff (the former bench's servo runs at codes 48, 64 and 80 with seed 23), against about 0.98% from the capacitors alone. The converters' held nodes, read in the same runs, fell as the capacitance rose: by 0.13% a code at tt, 0.17% at ss and 0.12% at ff on each side, a quarter to a third of the capacitor's share. The hold loop's gain is therefore about 2.7 at tt, 1.3 at ss and 3.1 at ff, and it takes most of the step at ss. The rest at ss is the switched capacitor's incomplete settling through its 4-fin switches, which carries about 0.90 of f·C·V at ss against 0.93 at tt. Switches of 12 fins raised the step at ss only to 0.45% (and to 0.70% at ff), so the converters were left as they are and the bank is sized for the spread. A step of 0.41 fF then gives about 0.14% at ff and 0.09% at ss, and 127 steps span about ± 11% at ss.

### Bank step below the switches' parasitics

A bit's two 1-fin switches and its wire add about 0.33 fF, which moves with the bit and does not spread with the capacitors, against a step of 0.41 fF. Drawing each bit at its weight less that parasitic would have left the carries to an estimate of 0.33 fF good to a few hundredths. Each bit now has a dummy node with the same switches, driven the other way, so the parasitics cancel and the step is the capacitor alone. The `trim_bank` bench gives carries of 0.99 to 1.00 of a step at tt.

### Reads offset by the comparator's reset level

The first search compared the comparator output with `vmid`. While `rst` is high, the output stage's 80 uA fights the reset switch, so the output sits 25 to 35 mV below `vmid` (0.31 V against 0.34 V at tt, with `vmid` itself drawn 12 mV down through its source), and every read started that far on the side of "less reference current". With seed 23 at tt the search ended on code 121, about seven codes above the servo's balance, and left +0.56%. The latch now samples the output while `rst` is high and compares against that level, and the same seed ended on code 118 with +0.18%. A sampling capacitor of 50 fF was tried first. It was enlarged to 250 fF, which took the switch's charge from 1.4 mV to 0.4 mV.

The servo's balance and the reads' still differ by about two codes (0.2%), because the servo holds the comparator's output near its summing node (0.25 V) and a read runs near the reset level (0.31 V), and the comparator's currents follow its output level a little. The residue is the servo's, which is the nearer of the two to the loop in lock.

### Latch offset from the bench's input

The first latch runs drove the input through 1 kOhm alone and read 12 mV of offset on the nominal die, because the pair's kick during a decision moved that input and not the sampled one. The input now carries 150 fF, like the comparator's output, and the nominal die reads 0.0 mV.

### Latch offset inherited from step to step

In the latch deck the held input is sampled once, and the pair kicks it at every decision. Each step of the search then inherits the decisions before it, and four of the five seeds ended within 0.02 mV of the search's first points (± 5 mV and ± 10 mV) at every corner. A deck that sampled mid-supply again before every step read 0.0 mV on four of the five seeds at tt, which is no more credible. Neither gives a clean offset. The bench keeps the first, whose spread (7.8 mV rms) is above the pair's own 4.9 mV sigma, so the search read's margin errs long. A clean figure needs a held node that the pair cannot kick, or a ramp read over many sampled cycles.

### Trim runs over the bench's budget

The trim decks run five seeds of 1.15 us each at a 5 ps step on 265 devices, about 6.2e7 device-points a seed and 3.1e8 a corner, and the whole bench spent 4.09e8 at tt, against the plan's 5e7 for the bench and 1e8 for any bench at one corner. At 10 ps it would be about half (see the time step above). The reads are the plan's (33 cycles with the latching edge, eight of them), so the lever left is the step, or fewer devices in the trim deck (the eleven bench drivers carry 44 devices, the eight trim bits 32 of them). At 80 ps with the charge tolerance of the time step's note the search would cost about 1.25e8 a corner where it ran, which with the lock runs is still above the bench's share at every corner and takes the whole run past 7e8, so the search stays in `make fll-trim`.

At 80 ps the trim deck of seed 23 at tt took 39,297 time points for its 304 reference cycles
with the bench drivers on its bits (`signoff sim` of the trim deck alone) and 39,466 with the bits
through 1 kOhm (`signoff sim` of that seed's search), about 130 a cycle against the plan's 50. On a 300 ns cut of that deck at tt
(ngspice alone, outside the bench), from 100 to 300 ns, the half nanosecond after each rising
reference edge took about 41 points and the one after each falling edge about 25, out of 109 a
cycle, and the steps between edges ran at the 80 ps maximum. The reference's pulse source puts four
breakpoints into each cycle, so the same cut was run with the reference from a sine and from a
smooth tanh step into the same bench driver, which have none: both stopped with too small a time
step at the driver's gate, at 0.92 ns and 3.0 ns. The trim bits were moved from eight bench
drivers to sources through 1 kOhm (32 of the deck's 277 devices), which brought the trim part at
tt from 5.58e7 to 4.99e7 device-points with the same code and residue (see Bench).

Three attempts at the trim part's share are recorded: looser time-step control (`chgtol=1e-15`,
or `trtol=20`, or `reltol=2e-3`, under Time step above 10 ps) stopped the runs within their first
5 ns; a reference without breakpoints stopped at the driver's gate; the trim bits through
1 kOhm cut the part by 11%. The plan's 2e7 for the five seeds' search assumed 50 time points a
cycle. At 130 a cycle on the deck's 245 devices, five seeds of 304 cycles take about 4.8e7, which
the CI run of 7660469 gave (4.99e7, 4.65e7 and 4.94e7 at tt, ss and ff, with the reruns of runs
that ngspice stopped). With the read on the ring (2.9e7 to 3.0e7 for two runs at 5 ps on 640
devices) and the lock runs, the bench spent 1.57e8 at tt, 1.10e8 at ss and 1.08e8 at ff against
the plan's about 1e8 and 6e7, and the whole run 6.54e8 with the fault against 7e8. The bench's
share stays pending (`fll_device_points`) with those figures; the lever left is the reference
edges' share of the time points, which needs a way through the driver's gate without source
breakpoints.

### No operating point for the lock runs at ff

With the sampled reference in the latch, the lock runs at ff found no operating point from bands 4 and 6 with any of the three option sets (commit 47987ff), and `rst` started low, which left the sampled node with no path. The lock decks now start with `rst` high for 2 ns, but a second run at ff (commit 9a68b7f) again found no operating point from band 6 with any option set (the same trim figures, and a search read of 10 cycles), so the cause is still open. The old bench's lock runs at ff had their operating points before the latch, the trim bank and the bench driver changed.

The lock deck of `benches/fll/lock.sp` now holds `rst` high from the start, as the logic holds the
comparator in reset while the loop is open, and the fitted-ring run at ff (seed 41 at code 128,
`signoff sim benches/design.toml fll_lock --corner ff`) found its operating point on the second
option set from both bands. At 10 ps it then stopped at the first reference edge with a time step
too small at the bench driver's gate, as the trim decks do, and at 5 ps it ran to its end
(3.19e7 device-points for both runs, the ring reads and the fits).

### Lock runs at tt over the bench's share

The two transistor lock runs at tt cost 8.28e7 device-points in 350 ns, against the bench's 5e7,
because the loop takes up to 282 ns to settle there. An 8 ps step cut them only to 5.73e7 and
moved the means by 0.036% and 0.045% (`signoff sim benches/design.toml fll_lock --corner tt`,
seed 41, code 66, before the eight-bit bank). The slowest pole lies at the comparator's output,
which drives C1 through its own output resistance, the two gates of the T-switch and the filter's
R bypass, about 2 kOhm and a pole near 2e7 /s, below the loop's crossover near 4e7 /s (hand
estimate and a small linear model of the loop, not committed). The integrator does not move it,
which is why 75 fF was no faster. The attempts below changed a copy of the comparator, on the
fitted ring at ss and ff and on transistors at tt, with seed 41 at code 66 (ss: seed 37, code 63)
on the seven-bit bank; settling and mean are from below and from above.

| Attempt | Corner | Settling (ns) | Mean error (%) | `vctrl` ripple (mV) | Hand-over (%) | Power (uW) |
|---|---|---|---|---|---|---|
| as built (80 uA, 24-fin gates) | tt / ss / ff | 282, 246 / 228, 254 / 185, 197 | | 5.87 / 2.07 / 10.49 | 0.276 / 0.356 / 0.607 | 141 / 131 / 161 |
| stage at 160 uA | ff | 166, 182 | +0.31, +0.48 | 11.53 | 0.539 | 239 |
| integrator of 200 fF from the T-switch's middle node, 48-fin gates | tt / ss / ff | 175, 126 / 232, 255 / 162, 118 | | 9.04 / 3.16 / 16.02 | 0.349 / 0.485 / 0.587 | 209 / 194 / 239 |
| stage at 160 uA, 48-fin gates, runs of 250, 300 and 220 ns | tt / ss / ff | 170, 183 / 179, 234 / 154, 154 | -0.39, -0.22 / +0.21, +0.28 / +0.34, +0.50 | 9.04 / 3.43 / 14.36 | 0.421 / 0.289 / 0.563 | 208 / 196 / 239 |
| as the last with a 100 fF integrator | ss / ff | 231, 195 / 173, 174 | | 4.61 / 17.78 | 0.370 / 0.625 | 196 / 239 |

The last but one cut the tt runs to 6.51e7, still over the share before the trim is added, and it
raised the triangle on `vctrl` at every corner while the hand-over at ff still missed 0.5%, so the
comparator was left as built. At ss the loop is limited by its own gain where the ring's gain is
low, with a single time constant of 45 to 65 ns after the first crossing, which the output stage
does not move. An integrator from the T-switch's middle node leaves the output with no feedback
while `en` is low, which would change the trim reads, and one from `vctrl` would couple the
summing node's swing during the background trim into `vctrl` while the PLL is locked; neither is
kept. The plan's bench table now runs both sides on the fitted ring at every corner and only the
side that settles last on transistors at tt, which brought the bench at tt to 9.42e7
device-points, within its share of about 1e8 (`signoff sim signoff/pll.toml fll --corner tt`:
6.3e6 for the offsets, 4.31e7 for the band reads, fits and fitted runs, 4.48e7 for the transistor
run from below, which settled last on the fitted ring at 278 ns).

### Lock run at ss from the searched code still moving

With the trim table's worst seed at ss (seed 23 at code 118) the lock run of 300 ns after the
close still left its residue at 276 ns, inside the window of its mean, and the bench failed it
(`signoff sim signoff/pll.toml fll --corner ss` on the committed table). The runs are now 400 ns
at ss and 300 ns at ff; tt stays at 350 ns.

### No operating point at the moved ss corner

At ss at -40 C, nine of the ten search reads of `make fll-trim` found no operating point with
any of the former option sets (none, `noopiter`, `noopiter gmin=1e-13`) or with the `fll`
block's supply ramped, and in the first `fll` run at ss the fitted lock runs found none from
either start band with any option set or converter start. Every attempt ended with every node at
NaN after gmin and source stepping. On seed 37's fast read (ngspice alone, outside the bench)
the deck converged without the `fll` block, and the trim deck converges with the `fll` block
alone, but the two together did not, whether the ring started from its `.ic` or a `.nodeset`,
from the deck's own converter values, with the `fll` block and its drivers on a ramped supply, or
with 50 gmin and source steps. With every supply ramped and no `.ic` the deck converged, but the
ring did not start and the band's filtered bias stayed near zero. With 2,000 Newton iterations a
step in place of 100 (`itl1=2000`) the same read converged, and so did seed 41's and seed 59's,
while seed 41's slow read and seed 23's fast read still did not within 10 minutes each. The
option changes no figure, since it only lets the Newton steps run longer, so both the reads and
the lock runs now take it on every try. With it four of the five fast reads at ss ran
(seed 23's found no operating point on any try), and in the `fll` bench at ss both lock runs
converged on the first try and seed 37's two reads on the second and third. The cause of the
failure without it, which needs the `fll` block and the ring's or the bias's blocks together at
-40 C, was not found, and a read that still fails is listed and leaves no read length.
