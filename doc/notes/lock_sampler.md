# Lock sampler and window monitor

## Lock sampler

The lock sampler (`lock_sampler`) sits behind the phase detector in the `pfd` block. It samples `up` about 100 ps after each reference edge and `dn` about 100 ps after each feedback edge. When the feedback edge is late, `up` stays high past its reset pulse and the sample raises `late`; when it is early, `dn` does and the sample raises `early`. Each flag is one decision a cycle and holds until the next, and the logic takes both through its two-flop synchronisers.

Each side is a delay line of 14 one-fin slvt inverters from its clock (`ref` or `fb`) and a static master-slave flip-flop that takes `up` or `dn` on the delayed rising edge. Eleven stages are 40 nm long and the last three 20 nm. In design runs of the cell behind the detector, the line is 108 ps at tt, 123 ps at ss and 98 ps at ff, and the detector's aligned `up` pulse ends 64, 77 and 56 ps after the reference edge, so the difference between the two, which sets the threshold, moves by about 4 ps over the corners. Twelve slvt stages at 40 nm run 1.23 times slower at ss than at ff and twenty at 20 nm 1.34 times, while 60 nm stages run slower at ff than at tt, so a mix of 40 nm and 20 nm stages follows the pulse.

The flip-flop's input is a two-fin inverter, which gives the master a sharp edge, and two-fin inverters make its clock phases. A one-fin inverter sits between the master and the slave's switch, so the slave's old state never reaches the master while it resolves. The flags come from two-fin inverters on the slave nodes.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| ref, fb | in | reference and divided output, as at the detector |
| up, dn | in | the detector's outputs |
| early | out | `dn` still high about 100 ps after the feedback edge: the feedback edge came early |
| late | out | `up` still high about 100 ps after the reference edge: the feedback edge came late |

The `pfd` block holds the detector and the sampler, with the ports `vdd vss ref fb rst up dn early late`.

The sampler adds 0.20 to 0.28 fF to each of `up` and `dn` (the `input_up_ff` and `input_dn_ff` figures of the `sampler` bench), beside the pump's own input gates of three and four fins and 1 fF of wire. A run of the `pump` bench at tt with `lock_sampler` among its cells gave a static phase of 5.95 ps, -2.50 ps nominal at code 0, and a reset pulse of 45.2 ps, and its `pfd_power_code0_uw` of 11.9 uW now includes the sampler's delay lines, at the bench's 1 ns cycle.

## Window monitor

The window monitor (`vctrl_monitor`) holds three clocked comparators on the filter's `c1` node against `vlo`, `vmid` and `vhi` from the bias block. Each is a StrongARM stage on a two-fin slvt pair, with a four-fin tail and four reset devices, which evaluates while `ref` is high and resets while it is low. A one-fin inverter buffers each of its outputs into a latch of two NOR gates, which holds the decision until the next one. A two-fin inverter drives each `win` output. `ref` reaches the tails and resets through a two-stage buffer of two and four fins.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| ref | in | 250 MHz reference, one decision on each rising edge |
| c1 | in | the filter's C1 node |
| vlo, vmid, vhi | in | 0.40, 0.50 and 0.60 VDD from the bias block |
| win0 | out | c1 below `vlo` |
| win1 | out | c1 above `vmid` |
| win2 | out | c1 above `vhi` |

The `monitor` block (`monitor vdd vss ref c1 vlo vmid vhi win0 win1 win2`) puts 1 fF times `wire_scale` on `vlo`, `vmid`, `vhi` and the three outputs. The 1 fF of `c1` is the filter block's.

The pair is slvt so that it still decides within the high half of `ref` at the bottom of the window (0.40 VDD of 0.665 V at ss), and its two fins keep the charge that a decision moves on `c1` near 0.2 fC, about 10 uV on C1. The comparators themselves trip within about 0.5 mV of their levels at every corner, so the levels set the thresholds.

## Matching

Neither bench runs mismatch seeds. Runs of `flags.sp` and `trip.sp` at tt with each of the five named seeds of `benches/mismatch.py`, on every device of the decks, were made once outside the benches.

The sampler kept its flags with every seed: no cycle at ±50 ps or beyond went unflagged, and none within ±20 ps was flagged. Its thresholds ran from 31 to 37.5 ps over the seeds and both sides, against 33 to 35 ps on the nominal die, so it still keeps at least 11 ps from either bound.

The window comparators did not hold. Over the seeds their trip points lay up to 39 mV from their levels, and one reached the end of the search's span of ±32 mV about 0.60 VDD, because a two-fin pair differs by about 20 mV sigma of threshold (28 mV over the root of its fin count) and the two-fin latch devices add to it. A pair of about 70 fins a side would bring the pair's share to 3.3 mV sigma, with the latch devices scaled to match, and a decision would then put roughly 35 times the charge on `c1`, still under 0.5 mV on C1; a comparator with offset correction is the other way. The 10 mV row can only be met on a real die by one of these.

## Benches

The `sampler` bench (`benches/sampler_bench.py`) drives the `pfd` block through the bench driver, with the detector's clear held low and the pump's input gates (two over one fin on `up`, two over two on `dn`) and 1 fF on every net between blocks. Each run of `benches/sampler/flags.sp` holds up to sixteen cycles of 1 ns, with the feedback edge a set offset from the reference edge, and both flags are read 0.9 ns into each cycle. A cycle of 1 ns holds both edges, the detector's pulse and both decisions, and the flags hold between decisions whatever the period. The detector and the sampler ramp up from zero, since the detector's held nodes have no operating point of their own.

The first run takes 0, ±20, ±50 and ±60 ps, then ±28, ±36 and ±44 ps. The second takes three whole picoseconds inside the bracket that the first leaves on each side, first upwards after a clean cycle and then downwards after a flagged cycle of 60 ps, so that each error is met after both decisions. A flag on either side that does not grow with the error fails the bench, which catches a threshold that follows the last decision. `benches/sampler/input.sp` ramps `up` and `dn` with both clocks low and reads the charge they draw as a capacitance.

| Figure | Meaning |
|---|---|
| `missed_flags_50ps` | cycles at ±50 ps or beyond without the right flag |
| `false_flags_20ps` | cycles within ±20 ps with either flag |
| `wrong_flags` | cycles flagged on the wrong side, or with both flags |
| `threshold_late_ps`, `threshold_early_ps` | midpoint between the largest clean and the smallest flagged error of each side |
| `flags_<run><cycle>_<m or p><offset>ps` | each cycle's flags, as early + 2 late, by run (`sweep` or `fine`) and cycle |
| `input_up_ff`, `input_dn_ff` | the sampler's load on the detector's outputs |

The `monitor` bench (`benches/monitor_bench.py`) runs `benches/monitor/trip.sp`, the `monitor` and `bias` blocks with `ref` through the bench driver at 250 MHz and `c1` held by a source, which stands in for C1. A binary search of six reads for each comparator in one transient moves `c1` while `ref` is low and reads the latched output at the next move, over ±32 mV about the comparator's share of VDD, so each trip point is known to ±0.5 mV. The bench repeats the search from the printed reads and fails if the deck's trip point disagrees or lies at the end of the span. The charge that each decision puts on `c1` is the current of its source, integrated from 0.2 of a period before each rising edge of `ref` to 0.58 of a period after it.

| Figure | Meaning |
|---|---|
| `threshold_error_<comparator>_mv`, `threshold_error_max_mv` | trip point less 0.40, 0.50 or 0.60 VDD |
| `level_error_<comparator>_mv` | the bias level less its share of VDD |
| `comparator_offset_<comparator>_mv`, `comparator_offset_max_mv` | trip point less the bias level |
| `kickback_fc` | largest charge that a decision of the three comparators puts on `c1` |
| `kickback_net_fc` | charge left on `c1` at the end of the decision that leaves the most |
| `kickback_uv` | `kickback_fc` on C1 at the corner's `cap_scale` |

## Results

The figures below come from the schematics (no layout exists), from `signoff sim signoff/pll.toml sampler --corner <corner>` and `signoff sim signoff/pll.toml monitor --corner <corner>`.

| Corner | Missed flags at ±50 ps and beyond | Flags within ±20 ps | Wrong flags | Late threshold (ps) | Early threshold (ps) | Load on `up` and `dn` (fF) | Device-points |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 33 | 35 | 0.233 | 4.71e6 |
| ss | 0 | 0 | 0 | 33 | 33 | 0.201 | 4.71e6 |
| ff | 0 | 0 | 0 | 33 | 35 | 0.278 | 4.71e6 |

Each threshold is the middle of a 2 ps bracket. The sampler thus keeps at least 13 ps from either bound at every corner.

| Corner | Trip less 0.40 VDD (mV) | Trip less 0.50 VDD (mV) | Trip less 0.60 VDD (mV) | Largest comparator offset (mV) | Charge of a decision (fC) | Net charge of a decision (fC) | On C1 (uV) | Device-points |
|---|---|---|---|---|---|---|---|---|
| tt | -3.5 | 0.5 | -5.5 | 0.52 | 0.275 | -0.167 | 12.5 | 3.83e6 |
| ss | -3.5 | 5.5 | -4.5 | 0.40 | 0.213 | 0.209 | 8.8 | 3.83e6 |
| ff | -4.5 | -10.5 | -6.5 | 0.42 | 0.168 | 0.104 | 8.5 | 3.83e6 |

The trip points are known to ±0.5 mV. They follow the bias block's levels, which lie 3.1 to 4.1 mV below 0.40 VDD, 4.6 to 6.1 mV below 0.60 VDD, and 1.0 mV above, 5.7 mV above and 10.2 mV below 0.50 VDD at tt, ss and ff. The monitor therefore misses 10 mV at ff on the middle comparator by the bias block's `vmid` alone (see Design failures). A net charge of 0.2 fC a cycle on C1 is a current of about 50 pA, which moves the static phase by about 10 fs at 20 uA.

## Design failures

**Sampling before the pulse ended.** The first sampler had a line of eight lvt inverters, 52 ps at tt in a design run, while the detector's aligned `up` pulse ends 64 ps after the reference edge, so every cycle was flagged. The line was lengthened.

**Threshold spread with lvt stages.** With 16 lvt stages, design runs put the threshold at 37 ps at tt, 43 ps at ss and 27 ps at ff, 7 ps from the bounds, because lvt inverters run 1.44 times slower at ss than at ff and the detector's pulse 1.37 times. Twenty slvt stages at 20 nm brought the ratio to 1.34 and the threshold to 34, 37 and 31 ps.

**Cost in the pump bench.** That sampler had 128 devices, and a run of the `pump` bench at tt with the sampler in the `pfd` block took 1.46e7 device-points, about half as much again as without it. Stages of 40 nm carry about 8 ps each and spread over the corners about as the detector's pulse does, so the line is now eleven of them and three of 20 nm, and the cell has 108 devices. The same run then took 1.38e7 device-points, still above the bench's share of 1.1e7 in the plan.

**Threshold that followed the last decision.** With one-fin devices in the data path, the master was still moving when the clock closed it, and the slave's old state, met through the slave's switch, decided it. At tt in the bench a 30 ps error read clean after clean cycles, while 28 ps read flagged after a flagged one. Neither the fixed cycles nor an upward ladder showed it. A one-fin buffer now sits between the master and the slave, and the data path and clock phases have two fins. The bench meets each error of its fine ladder after a clean and after a flagged cycle, and at tt, ss and ff both sweeps agree.

**No operating point at ss.** With the detector and the sampler powered from the start, the operating point of a design run at ss failed through gmin and source stepping. The flags deck ramps their supply from zero.

**Hysteresis of the window comparators.** With the StrongARM outputs driving a latch of NAND gates directly, each output's load depended on the state that the latch held, and a comparator tripped 3 to 9 mV away from its level depending on the last decision, even against ideal levels. One-fin inverters now buffer both outputs into a latch of NOR gates, and the trip points lie within 1 mV of the levels from either side.

**Middle level low at ff.** The bias block's `vmid` is 10.2 mV below 0.50 VDD at ff, so the middle comparator trips 10.5 mV low although it adds only 0.3 mV. In an operating point of `bias_gen` alone, the divider's middle tap, which the follower copies, lies 4.4, 3.9 and 5.2 mV below 0.50 VDD at tt, ss and ff, so the follower itself moves `vmid` by +5.4, +9.6 and -5.0 mV. The monitor cannot correct a level it is given. The mend belongs to the bias block, either a follower with less offset or the divider's middle tap brought out for the monitor's gate; until then the row is open at ff.
