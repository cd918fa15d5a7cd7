# Frequency-locked loop

## Design

Each converter divides its clock by two (`div2`), makes two non-overlapping phases (`nonoverlap`) and switches a 400 fF capacitor between its held node and ground (`f2i`). A PMOS-input op-amp holds that node at `vbias` through a PMOS source of 8 fins at 60 nm, and a copy of the source delivers the converter's current (about 10 uA at 125 MHz and 0.2 V) to the comparator. A 2 pF capacitor bypasses the held node.

The comparator (`fll_comparator`) mirrors the reference current into a sink on its input node, where the feedback converter sources its own current. The difference is integrated on a 300 fF capacitor around a cascoded common-source output stage, so the loop integrates the frequency error instead of leaving a proportional one. The output stage is biased from a filtered copy of the reference converter's gate at eight times its current, so it balances at the mirror's bias over every corner and can slew the 22.9 pF of the filter at about 3 V/us. While `rst` is high, transmission gates tie the input node to a quarter-size replica of the output stage and the output to `vmid`, so the integrator restarts from its balance point. While `en` is high, a 12-fin transmission gate connects the output to `vctrl`, and otherwise `vctrl` is left to the pump.

The sign latch (`sign_latch`) is a StrongARM stage clocked by the reference with a NAND latch behind it. It compares the comparator output with `vmid`, so `fll_sign` is 1 when the divided output is slower than the reference and the frequency must rise.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| ref | in | 250 MHz reference |
| fb | in | divided output |
| en | in | loop closed, the comparator drives `vctrl` |
| rst | in | comparator held at `vmid`, both divide-by-two stages restarted |
| vbias | in | converter bias, about 0.2 V, gate load only |
| vmid | in | mid-supply reference for the reset and the sign |
| vctrl | inout | ring control node |
| fll_sign | out | 1 when the frequency must rise, latched on the reference edge |

## Results

All figures below come from the schematic at the typical corner. The converter bench (`fll_sign`) restarts both divide-by-two stages after 200 ns and reads the latch 32 reference cycles later.

| Figure | Value |
|---|---|
| `sign_slow` (feedback 1% slow) | 1 |
| `sign_fast` (feedback 1% fast) | 0 |
| `converter_ua` | 10.08 |
| `current_per_pct_na` (smaller of the two runs) | 66 |

The loop bench (`fll`) runs the ring, the buffer and the divider on transistors at a ratio of 19. It first reads the divided frequency with `vctrl` at `vmid` in the bands that a binary search would read, which always includes the two bands around the target. The two runs then start in the neighbours of the band nearest the target, one below and one above, with `vctrl` held at `vmid`. The comparator is reset for three reference cycles, and the loop closes at 202.5 ns and runs for 300 ns more. The final error is taken over the last eight divided periods, and the settling time is where the error over four periods last leaves 0.5%.

| Figure, typical corner | Below | Above |
|---|---|---|
| starting band | 9 | 11 |
| starting error (%) | 5.59 | 5.02 |
| starting error in band steps | 1.03 | 0.97 |
| final error (%) | 0.43 | 0.25 |
| settled to 0.5% after (ns) | 74 | 126 |
| FLL power (uW) | 134 | 134 |

Both runs end with the divided output slow, at -0.43% and -0.25%, and both still drift slowly. The loop appears to settle towards a systematic offset of about -0.3%, which is the part that the offset trim is meant to take out. The run costs 17 min 44 s of CPU time at the typical corner. The slow and fast corners have not been run.

Band 10 sits 0.17% below the target at typical, so band 11 above it starts 0.97 of a band step off. A start a full step above would need band 12, whose floor is about 4.90 GHz with `vctrl` at 0, so the loop could not reach the target from it. The bench therefore starts in the neighbours of the nearest band and fails when a start lies less than half a band step off, which is the least that such a start can be.

The sequencer must hold `rst` for at least three reference cycles when it closes the loop.

## Design failures

### Comparator too weak to integrate

The first comparator had a single common-source stage of minimum length behind the summing node. Its transimpedance was about 3 MOhm, so the loop gain at DC was near 3 and a locked loop would keep most of its starting error. The balance point also sat near 0.47 V, far from `vmid`. The mirror, the output stage and the converter sources were moved to 60 nm, the output stage was cascoded, and its load is now a copy of the reference converter's current, so the stage balances when the summing node sits at the mirror's bias. The transimpedance near balance rose to about 15 MOhm.

### Unequal loads on the converter gates

Filtering the reference converter's gate for the output stage's load loaded that op-amp with 100 kOhm and 400 fF, and the reference current fell by 0.5% at equal frequencies. An equal filter now loads the feedback converter's gate.

### Slow start of the output stage's bias

With a 200 kOhm and 1 pF filter on the reference gate, the output stage's load took more than 300 ns to settle after the converters started, and the integrator sat at a rail meanwhile. The filter is now 100 kOhm and 400 fF, which still takes the 125 MHz ripple of the gate down to about 2 mV.

### Reset too weak for the integrating capacitor

While the loop is open the integrator rails, so the reset must move the charge of the 300 fF capacitor within one reference cycle. A one-fin gate to the mirror's diode could only draw the 10 uA of the reference current, and the summing node was still 0.2 V low when the reset ended, which threw the output up by 0.1 V when the loop closed. The summing node is now reset to a quarter-size replica of the output stage through four fins, and the output to `vmid` through four fins.

### Hold switch driven by a buffer

In the first loop bench the hold switch's PMOS gate came from a two-inverter buffer, so the switch never opened and `vctrl` settled 30 mV short of lock. The bench now drives it from a single inverter.

### Below-target start far from the ring

In the run at a ratio of 13 that started from band 11, the divided output ran at 384 MHz, far above the 228 MHz expected. The ring cells had been replaced between the two runs, and the new band 11 gives 4.995 GHz at `vmid`, which is 384 MHz after division by 13. The divider counted right. The bench now reads the ring at `vmid` in the same run and picks its starting bands from those reads.

### Read window too short for the lower bands

A read that took nine divided edges within 42 ns failed at band 8, whose divided period is 4.5 ns. Reads now take five edges, which also covers band 4 at the slow corner.

### Edge loop ended by a failed measurement

The loop over the divided edges stopped when a measurement found no further edge, and signoff voided the run because of that failed measurement. The bench now measures the last edge first and stops there.

### Overshoot after a one-cycle reset

With a reset of one reference cycle, the run from below overshot to +2.1% and was still 0.58% slow 300 ns after the loop closed. While the loop is open the output rails high, and pulling it to `vmid` kicks the summing node down through the 300 fF capacitor. The replica could bring it back only to 0.26 V against a balance of 0.34 V, so the output stage ran `vctrl` up until the summing node recovered. A larger integrating capacitor made it worse, as the node then recovered more slowly. These node voltages come from a run in which a behavioural divided oscillator stood in for the ring and the divider and reproduced the overshoot. With a reset of three cycles the summing node ends within 20 mV of balance there, and on transistors the overshoot from below fell to +0.43%.

### Run time near the limit

With a 2 ps time step the bench took 28.5 min of CPU time at typical, close to the 30 min that signoff allows a run. At 4 ps, which still gives about 50 steps a ring cycle, it takes 17.7 min. The reads moved by about 0.1%.
