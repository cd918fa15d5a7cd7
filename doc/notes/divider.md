# Feedback divider

## Design

The divider is a chain of four TSPC 2/3 cells with range extension, after Vaucher's modular architecture. Cell 0 runs from the gated clock and each later cell from the output of the one before. Each cell has a count flop and a modulus flop on the rising edge of its input. The count flop follows q+ = not(q + mo p), so a cell whose ratio bit is 1 keeps its output low for one extra input period when its modulus flop is set. The modulus flop follows mo+ = q m. It is high for exactly one input period in each output cycle and is the modulus input of the cell before. Cell 3 has its modulus input tied high.

Cell i takes ratio bit n_i. When n4 is 0, the modulus input of cell 2 is forced high, which drops cell 3 from the chain and gives ratios 8 to 15. When n4 is 1, all four cells count and the ratio is 16 to 31. The output fb is the modulus output of cell 1 through two inverters. It rises once per output cycle and stays high for two or three clk cycles.

Every gate is built from LVT devices at 20 nm length. The first two cells use two-fin devices in their count loop, and the last two mostly one fin.

| Cell | Used as | Ports | Held state |
|---|---|---|---|
| `div23` | cells 0 and 1 | vdd vss clk p m rst rstb fo mo | q = 1, mo = 0 |
| `div23_clear` | cells 2 and 3 | vdd vss clk p mb rst rstb fo mo mob | q = 0, mo = 1 |
| `div_ctrl` | restart flop, clock gate, range extension, output buffer | vdd vss clk rst n4 mo1 mo3 clk0 rs rsb mb2 fb | |

## Block ports

`.subckt divider vdd vss clk n0 n1 n2 n3 n4 rst fb`

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| clk | in | full-swing clock from the CML-to-CMOS buffer |
| n0 to n4 | in | ratio, n0 the least significant bit, 8 to 31 |
| rst | in | restart, active high, asynchronous to clk |
| fb | out | divided clock to the PFD and to the divide-by-two of the frequency-locked loop |

## Restart

A TSPC flop samples rst on the falling clk edge. While its output is high, the clock of cell 0 is gated low and the output node of every flop is set high. Cells 1 and 2 have their input clock high during the hold. A TSPC output can be set high against a high clock without a fight, because a reset device beside the stage-2 input pulls that stage low through its clock device. It cannot be set low that way. Each flop therefore stores the polarity that is high in the held state, and this is why the chain uses two cell variants.

The held state (q = 1 1 0 0 and mo = 0 0 1 1 from cell 0 to cell 3) lies two edges before an output edge for every ratio from 8 to 31. After rst falls, fb rises on the second rising edge of the gated clock and then every N clk cycles. Counted from rst falling, this is 3 clk rising edges when rst falls in the low clock phase and 2 when it falls in the high phase. fb rises 119 ps after that clk edge at tt, 166 ps at ss and 88 ps at ff, the same delay as in steady running. A rst edge that falls inside the aperture of the restart flop moves the start by one cycle.

## Bench

`benches/divider.sp` drives clk from a pulse source with 25 ps edges through two inverters of 4 and 8 fins on their own supply. The ratio bits and rst come through 1 kOhm, and fb carries 2 fF. The supplies ramp up from zero, the divider runs from a first restart, and a second restart lands on the running divider at a phase that differs for each ratio. Every figure is taken after the second restart. For each ratio, the bench takes the clk period from ten periods at the divider's pin and divides three successive fb intervals by it. Any interval more than a quarter cycle from N counts as an error. A run that stops early or a measurement that fails also counts as an error and prints a line starting with `error:`. The speed sweep at ratio 19 starts at 6.5 GHz, goes up in steps of 0.5 GHz to 14.0 GHz and stops at the first failure. `div_fmax_ghz` is the last step that counted right, or 0 if 6.5 GHz failed. Power is the mean supply current over two output periods at 4.75 GHz and ratio 19. It leaves out the clk input charge, which the driving buffer supplies. Every transient steps at 1/50 of a clk period and is followed by `inventory` and `rusage tranpoints`, from which `benches/deck_cost.py` prints the bench's `device_points`. No node carries a shunt.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| `div_errors` | 0 | 0 | 0 |
| `restart_latency_cycles`, rst in the low phase | 3 | 3 | 3 |
| `restart_latency_early_cycles`, rst in the high phase | 2 | 2 | 2 |
| `restart_latency_spread` over the ratios | 0 | 0 | 0 |
| `fb_delay_ps`, clk rise to fb rise at ratio 19 | 119 | 166 | 88 |
| `fb_high_cycles` at ratio 19 | 3.01 | 3.01 | 3.01 |
| `div_fmax_ghz` | 9.5 | 7.0 | 13.0 |
| `divider_power_mw` | 0.030 | 0.027 | 0.035 |
| `device_points` | 1.79e7 | 1.27e7 | 2.57e7 |
| CPU time of the bench (user and system) | 236 s | 177 s | 486 s |

These come from the schematic, run by `signoff sim signoff/pll.toml divider --corner <corner>` one corner at a time, with the loop bench running beside it. At the first step that fails, every output period at ratio 19 is 20 clk cycles long. The ratio runs cost 8.8e6 device-points a corner and each speed step about 1.0e6, so the bench stays above 1e7 at every corner, and at ff, where the sweep takes 15 steps, it costs 2.6e7. The study with doubled wire loads has not been run.

## At the ring's maximum

The first cell must follow the ring at band 15 with vctrl at VDD, with 10% to spare. The `vco` bench (`benches/vco_bench.py`) checks this with the divider at ratio 19 behind the real CML-to-CMOS buffer, once behind the ring at that setting and once behind a second buffer driven at 1.1 times the ring's frequency there. Its figure `divider_errors_at_max` counts the miscounted output periods of both runs.

| Corner | Ring's maximum (GHz) | Test frequency (GHz) | `divider_errors_at_max` | Highest behind the buffer (GHz) |
|---|---|---|---|---|
| tt | 7.35 | 8.08 | 0 | 9.5 |
| ss | 5.60 | 6.16 | 0 | 7.0 |
| ff | 10.14 | 11.15 | 0 | 13.0 |

The last column comes from a sweep of the margin run in steps of 0.5 GHz, run once at each corner outside the bench. It agrees with `div_fmax_ghz`, so the buffer's edges cost no speed. The divider as built holds 25% or more above the ring's maximum at every corner.

## Design failures

**Glitch on held-high flop outputs.** With two-fin devices in every output stage, the modulus flop output of cell 0 dipped to 0.14 V at each clock edge while it held high, and the modulus signal spiked to 0.5 V into the count flop. The output stage pulls down through its clock device before its stage-2 node has fallen. The fix was one-fin output pull-downs behind a two-fin stage 2 in every flop whose output holds high across edges, which keeps the dip above 0.4 V. The count flop of cells 0 and 1 keeps two fins, because its output never stays high across an edge. After this change the divider also counted right at 7.0 GHz at ss, where it had failed before.

**Weak keeper on the restart flop.** A long one-fin keeper on the restart flop's output did not stop the same dip, so it was removed and the flop was resized as above. The remaining dip comes at the falling clk edge, while the clock gate is closed by clk itself.

**No operating point at ff.** At ff and -40 C the operating point failed with every stepping method. The restart flop alone reproduced it, because its held dynamic nodes float at DC. The bench now ramps every supply and input from zero, which makes the initial point trivial, and ignores fb edges before the restart that it measures.

**Failed run that looked measured.** When the transient failed, the measurements read the old plot and returned 0 instead of failing, so a sentinel value did not catch it. The bench now clears old plots before each run and checks that the run reached its stop time.

**Speed by binary search.** A binary search over 6.5 to 13.5 GHz cut the speed sweep to four runs, but at ss it returned 13.5 GHz: the divider counted right at 10, 12, 13 and 13.5 GHz there, while it counts 20 at 7.5 GHz. The failure is not monotonic in frequency, so the sweep goes up step by step again and stops at the first failure.

**Time step too small at ss.** At ss, ratio 31 aborted with a time step too small on the source that drove n0 with no series resistance. The run completed once every ratio bit was driven through 1 kOhm.
