# Frequency-locked loop

## Design

Each converter divides its clock by two (`div2`), makes two non-overlapping phases (`nonoverlap`) and switches a capacitor between its held node and ground (`f2i`). An op-amp holds that node at `vbias` through a PMOS source, and a copy of the source delivers the converter's current (about 10 uA at 125 MHz and 0.2 V) to the comparator. The capacitor is 296 fF in the converter plus its share of the trim bank, about 400 fF a side at the middle code. A 1 pF capacitor bypasses the held node.

The source and its copy are 40-fin devices at 40 nm with 18 kOhm in each source, so gm·Rs is near 5. The op-amp is a 48-fin rvt PMOS pair with 34 kOhm loads and an 18 kOhm tail, so it has no mirror or bias chain to mismatch, and its gain of about 5 keeps the hold loop stable with the degenerated source. Its pair is rvt so that the pair keeps about 0.1 V across it above the loads at the slow corner.

The comparator (`fll_comparator`) mirrors the reference current into a sink on its summing node, where the feedback converter sources its own current. The mirror is 64 fins of slvt at 40 nm with 12 kOhm in each source. The difference is integrated on 300 fF around a cascoded common-source stage, so the loop integrates the frequency error. The stage's 80 uA load is a 128-fin PMOS mirrored from a 4-fin diode, which a degenerated quarter-size copy of the mirror feeds, so the load follows the reference current while the output swings from about 0.15 V to 0.6 V. While `rst` is high, the summing node is tied to a quarter-size replica of the output stage and the output to `vmid`.

The output reaches `vctrl` through a T-switch. While `en` is high, two transmission gates in series (12 and 4 fins) connect the output to `vctrl`. While `en` is low, both are off and the middle node is driven by a unity-gain follower of `vctrl` (an slvt NMOS pair of 16 fins with 60 nm PMOS loads), so the gate next to `vctrl` sees only the follower's offset of a few millivolts and the first gate's leakage flows into the follower. Holding the comparator in reset while the loop is open outside reads is left to the logic.

The trim (`fll_trim`) is a 7-bit capacitor bank between the two converters. Each bit's capacitor (1.63 fF times its weight) sits on the reference converter's capacitor when the bit is high and on the feedback converter's otherwise, so a code moves the ratio of the two currents by about 0.47% and the 128 codes span about ± 30%. Code 64 leaves both sides near 400 fF. A higher code raises the reference current, which makes the loop settle with the divided output faster. While `trim_en` is high, the cell passes the reference's divide-by-two output to the feedback converter's phase generator, so both converters run from ref/2 and the comparator sees only the offset.

The sign latch (`sign_latch`) is a StrongARM stage clocked by the reference with a NAND latch behind it. It compares the comparator output with `vmid`, so `fll_sign` is 1 when the divided output is slower than the reference and the frequency must rise.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| ref | in | 250 MHz reference |
| fb | in | divided output |
| en | in | loop closed, the comparator drives `vctrl` |
| rst | in | comparator held at its balance, both divide-by-two stages restarted |
| trim_en | in | both converters on ref/2 for the offset trim |
| trim0 to trim6 | in | trim code, 64 at the middle, higher raises the reference current |
| vbias | in | converter bias, about 0.2 V, gate load only |
| vmid | in | mid-supply reference for the reset and the sign |
| vctrl | inout | ring control node |
| fll_sign | out | 1 when the frequency must rise, latched on the reference edge |

The sequencer must hold `rst` for at least three reference cycles when it closes the loop.

## Matching

Each pair is sized from its share of the 7.5% budget for the offset before trim. The table gives one sigma of the lock error that each pair causes, by hand from the pair's gm/I and degeneration at the operating point (28 mV over the root of the fin count, times gm/I, over 1 + gm·Rs, and for the op-amp the offset over 0.2 V). The seeded runs below measure the whole.

| Pair | Fins, length | Degeneration | tt | ss | ff |
|---|---|---|---|---|---|
| converter source and copy (each converter) | 40, 40 nm | 18 kOhm, gm·Rs 4.5 to 5 | 2.0% | 1.6% | 2.7% |
| op-amp pair (each converter) | 48, 20 nm | resistor loads and tail | 2.0% | 2.1% | 1.9% |
| comparator mirror | 64, 40 nm | 12 kOhm, gm·Rs near 3.4 | 2.2% | 1.9% | 2.8% |
| sum of squares | | | 4.6% | 4.1% | 5.5% |

## Results

RESULTS

## Bench

The `fll` bench (`benches/fll_bench.py`) runs in two parts at each corner.

The offset runs take the `fll` block alone, with `trim_en` high, `vbias` and `vmid` from sources, and a 16.7 kOhm resistor from the comparator's output (through the T-switch) to its summing node. The resistor closes the integrator's loop, so the current through it is the current that the summing node lacks at balance, and the lock error is that current over the reference converter's current, averaged over three converter periods after 32 ns. The supply ramps up in 0.2 ns from zero and the held nodes start at `vbias`, because the comparator's loop has no operating point that ngspice can find at ff. Each of the five named seeds is measured at code 64, then at the code that cancels it, and the search moves on from the best run with the step measured between the runs until the residue is under 0.24% or four runs are made. The step is carried from seed to seed.

The lock runs take the ring, the buffer, the divider, the `fll` block, the filter block and the bias block on transistors, with the mismatch of the seed whose residue is worst and its code. Before them the ring is read at mid-supply in the bands that a binary search reads, and the runs start in the two neighbours of the band nearest the target at a ratio of 19. The divider's supply ramps up in 0.2 ns, the ring starts from a kick, and the converters' held nodes and gates start at the values that the seed's trim run settled to. The comparator is reset for three reference cycles, and the loop closes at 14.5 ns with the filter's R bypass closed and its hold open. The error is taken over the last eight divided periods before 314.5 ns, and the settling time is where the error over four periods last leaves 0.5%.

`error_pct` is the larger of the two runs' errors, and `offset_before_pct` and `offset_after_pct` the largest magnitudes over the seeds. A later `band_fast` port on the ring is added in `VCO_PORTS` alone, tied low.

## Design failures

FAILURES
