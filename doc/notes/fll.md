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

The loop bench needs the ring at 4.75 GHz, which the present ring does not reach (band 13 gives 3.31 GHz at `vmid`). The same bench was run at a ratio of 13 instead, with 3.25 GHz as the target. Starting in band 14 at `vmid`, 7.0% above the target and 5.8% beyond the neighbouring band, the loop settled to within 0.5% in 177 ns and ended 0.31% off after 300 ns, with the FLL drawing 134 uW. Starting in band 11, the divided output ran at 384 MHz before the loop closed, far above the 228 MHz that the ring's frequency in that band gives, so that run says nothing about the FLL.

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
