# Feedback divider

## Design

The divider is a chain of four TSPC 2/3 cells with range extension, after Vaucher's modular architecture. Cell 0 runs from the gated clock and each later cell from the output of the one before. Each cell has a count flop and a modulus flop on the rising edge of its input. The count flop follows q+ = not(q + mo p), so a cell whose ratio bit is 1 keeps its output low for one extra input period when its modulus flop is set. In the first stage of the count flop the device of the ratio bit p sits next to the stage node and the device of mo below it. In this order the node between them, which floats while p is 0, is never joined to the stage node, so it can't lift that node while the clock is high. The modulus flop follows mo+ = q m. It is high for exactly one input period in each output cycle and is the modulus input of the cell before. Cell 3 has its modulus input tied high.

Cell i takes ratio bit n_i. When n4 is 0, the modulus input of cell 2 is forced high, which drops cell 3 from the chain and gives ratios 8 to 15. When n4 is 1, all four cells count and the ratio is 16 to 31. The modulus output of cell 1 (mo1) rises once per output cycle and stays high for two or three clk cycles. A flop on the ungated clk samples it, so fb rises one clk edge later with the delay of that one flop and its buffer, and stays high as long as mo1.

Every gate is built from devices at 20 nm length, slvt in the first two cells (`div23`), which must follow the ring's highest setting cold, and lvt elsewhere. The first two cells use two-fin devices in their count loop, and the last two mostly one fin.

| Cell | Used as | Ports | Held state |
|---|---|---|---|
| `div23` | cells 0 and 1 | vdd vss clk p m rst fo mo mob | q = 0, mo = 1 |
| `div23_clear` | cells 2 and 3 | vdd vss clk p mb rst rstb fo mo mob | q = 0, mo = 1 |
| `div_ctrl` | restart sampler and flop, clock gate, range extension, feedback flop | vdd vss clk rst n4 mo1 mob1 mo3 clk0 rs rsb mb2 fb | |

## Block ports

`.subckt divider vdd vss clk n0 n1 n2 n3 n4 rst fb`

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| clk | in | full-swing clock from the CML-to-CMOS buffer |
| n0 to n4 | in | ratio, n0 the least significant bit, 8 to 31 |
| rst | in | restart, active high, from a register of the logic clocked by the reference |
| fb | out | divided clock to the PFD and to the divide-by-two of the frequency-locked loop, low while held |

## Restart

The held state is the state that the chain enters on an output edge: q = 0 0 0 0 and mo = 1 1 1 1 from cell 0 to cell 3. From it the modulus output of cell 1 rises on the (N - 1)th rising edge of the gated clock and fb on the Nth clk edge, for every ratio from 8 to 31, so a release on one reference edge puts the first feedback edge near the next one. The ratio bits take no part in the restart.

While the divider is held, the clock of cell 0 is gated low, and every later cell has its clock low as well, because each is clocked by a count flop that is held low. A TSPC output floats while its clock is low, so each flop is set by a single device on its output, an nmos in `div23` and a pmos in `div23_clear`, with no fight. `div23_clear` keeps its stage-2 reset devices, which act only while its clock is high.

The release goes through two flops. The restart sampler samples rst on a falling clk edge delayed by eleven one-fin inverters, about 7 ps a stage at tt. The restart flop samples its output on the next undelayed falling edge, and the clock gate then passes the next rising edge. Counted from the falling edge that the sampler acts on, fb therefore rises N + 1/2 clk periods later, plus the feedback flop's delay. The time from the reference edge to the first feedback edge is the register's clock-to-output, the sampler's setup less its delay, and the feedback flop's delay, plus half a ring period and the ring's phase at release, which spreads it over one ring period. The delay chain sets where that period sits in the window of 0.1 to 0.5 ns. The restart flop bounds its length, because the sampler's output must settle within one ring period of the falling edge at 4.75 GHz and ss.

The feedback flop samples mo1 and `armed`. `armed` is a latch that rs clears and that sets once mo1 has fallen after a release, because mo1 is high in the held state and stays high for the first one or two edges after it. fb stays low while the divider is held and until the first output edge. The latch and the two restart flops change once for each restart, so most of their devices have one fin.

| Device group | Fins | Reason |
|---|---|---|
| sampling delay, eleven inverters | 1 | about 7 ps a stage at tt; the count sets the first edge's place in the window |
| restart sampler and restart flop | 1, 2 in stage 2 and the output pull-up | one change a restart; stage 2 falls before the output stage pulls down |
| run, rs, rsb drivers | 2 | rs drives four clear devices, four stage-2 gates and the latch |
| arming latch | 1 | one change a restart; rs clears it one gate before the cells set mo1 |
| feedback flop | 2, 1 in the stage-1 pull-down | the clock edge pulls q low through stage 3, which starts fb; stage 1 has a whole cycle to fall |
| fb buffer | 3 | 1 fF and the next stage with edges near 20 ps |

## Benches

The restart bench is `benches/divider/restart.sp`, the `divider` bench of `signoff/pll.toml`. The ring clock is a pulse source at N times 250 MHz through `benches/driver.sp` with `benches/load.sp` on it. The reference is a pair of pulse sources through the same driver, and it clocks the logic's register. The register is the kit's DFFHQNx1_ASAP7_75t_R, instantiated by its own name, so signoff serves it from the kit's SPICE netlist with the layout's parasitics. Its ports run as in that netlist (VSS VDD CLK D QN), not as in the CDL. Its input comes through the driver with 1 fF, and its inverted output drives rst over 1 fF. fb carries 1 fF and `benches/load.sp`. The supplies of the divider and the register ramp up from zero. The deck runs with KLU, which takes about a quarter of the CPU of the default solver on the register's extracted network.

Bins 0 and 6 hold four restarts each, and every restart is a transient of its own from the supply ramp, so the register's input only rises. The control section stops each transient at 0.8 ns, places the assert and release edges with `alter` and resumes to 0.65 ns after the reference edge one count after the release. The first feedback edge against the reference edge one count after the release edge is a saw-tooth in the ring's phase: on each side of the sampler's aperture it falls one for one with the time u from a clk falling edge to the restart's falling edge at the divider, and the two sides lie one ring period apart. The first two restarts of bin 0 are placed at u = 40 ps and 120 ps, and each later restart halves the bracket on the aperture, carried into bin 6. `benches/divider_restart.py` reads the restarts from the log, checks that each side lies on one line, a ring period apart, and takes the least and greatest offsets at the edges of the final bracket, so the two figures bound the extremes over every phase.

The hand-over bench is `benches/divider/handover.sp`, the `handover` bench of `signoff/pll.toml`, on the divider, the register, the detector, the pump at code 0, the filter and the bias. It follows the plan's hand-over at bin 0. The reference runs at 250 MHz, the register asserts div_rst on one edge, which holds the divider and clears the detector, cp_en rises while they are held, and the next edge releases div_rst. A second detector with its rst tied low sees the same ref and fb and stands in for the fb load of the frequency-locked loop's divide-by-two. `benches/divider_handover.py` reads the waveforms and prints the first up pulse that ends after the release, the first feedback edge against the reference edge one count after it, the uncleared detector's pulse, u and the device-points. It fails when div_rst does not fall exactly once on a reference edge, or when a pulse or an edge is missing.

Bin 0 is the bin whose first edge lands latest (0.4750 ns against 0.3301 at tt), so it sets the longest pulse. The deck releases at one ring phase, with u 11 to 14 ps past the sampler's aperture at every corner (about 58, 80 and 44 ps at tt, ss and ff in the restart bench), so its first edge lies 6 to 8 ps inside the restart bench's greatest at bin 0. The greatest pulse over every phase is therefore that greatest edge plus up's tail less its start, 0.524, 0.549 and 0.505 ns at tt, ss and ff. Without the clear the up flop is set by the edge that asserts div_rst and holds until the first feedback edge, 8.5 ns later.

The ratio, speed and power decks under `benches/divider/` run by `make divider-decks` (with `benches/divider/decks.toml`) at tt, ss and ff. They drive clk through the same driver and load, ramp the supplies from zero, and bring rst through 1 kOhm. `ratios.sp` lets the divider run from a first restart and lands a second one on the running divider at a phase that differs for each ratio, at every ratio from 8 to 31, and writes clk, fb and rst of each run. `benches/divider_ratios.py` counts the clk rising edges in each of the first three output periods after the second release, and from that release to the first fb edge. It prints the counts of each ratio and `divider_ratio_errors`, the number of periods over all ratios whose count differs from N, which the row `divider_ratio_errors` of `benches/divider/decks.toml` holds at 0. A ratio that did not run to its stop time, or whose waveform is missing, short or unreadable, fails the bench. `speed.sp` steps the clock at ratio 19 from 6.5 GHz by 0.5 GHz up to the first failure. `power.sp` takes the mean supply over two output periods at ratio 19 and 4.75 GHz, the clk to fb delay and fb's width.

## Results

The figures below come from the schematic at tt (0.70 V, 25 C), ss (0.665 V, -40 C) and ff (0.735 V, 125 C), with the slvt `div23` cells whose count stage has the p device next to the stage node, the eleven-stage delay chain and the detector's clear. Each bench was run alone at one corner, by `signoff sim signoff/pll.toml divider --corner <corner>`, `signoff sim signoff/pll.toml handover --corner <corner>` and `signoff sim benches/divider/decks.toml ratios --corner <corner>` (and `power`). Every row holds at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| `restart_phase_min_ns`, least first edge over bins 0 and 6 | 0.1171 | 0.1253 | 0.1100 |
| `restart_phase_max_ns`, greatest first edge over bins 0 and 6 | 0.4750 | 0.4817 | 0.4667 |
| first edge at bin 0 (ns) | 0.1649 to 0.4750 | 0.1733 to 0.4817 | 0.1581 to 0.4667 |
| first edge at bin 6 (ns) | 0.1171 to 0.3301 | 0.1253 to 0.3368 | 0.1100 to 0.3216 |
| `restart_aperture_bracket_ps`, width of the final bracket | 2.06 | 0.53 | 1.10 |
| `device_points` of the restart bench | 3.78e6 | 3.77e6 | 3.78e6 |
| `handover.up_pulse_ns`, first up pulse after the hand-over's release | 0.5175 | 0.5319 | 0.5079 |
| `handover.first_edge_ns`, first feedback edge after the reference edge | 0.4675 | 0.4724 | 0.4647 |
| `handover.up_start_ps` and `up_tail_ps`, up's rise after the reference edge and its fall after the feedback edge | 21.9, 71.8 | 26.5, 86.0 | 18.8, 62.0 |
| `handover.uncleared_up_pulse_ns`, the same pulse from a detector whose rst is tied low | 8.518 | 8.532 | 8.508 |
| `handover.after_clock_ps`, u of the hand-over's release | 70.8 | 84.1 | 60.7 |
| `device_points` of the hand-over bench | 1.79e6 | 1.79e6 | 1.79e6 |
| `ratios.divider_ratio_errors`, miscounted periods over ratios 8 to 31 | 0 | 0 | 0 |
| `restart_extra_cycles`, clk edges beyond N to the first edge at ratio 19 | 1 | 1 | 1 |
| `restart_extra_spread` over the ratios | 0 | 0 | 0 |
| `device_points` of the ratio deck | 3.82e7 | 3.82e7 | 3.82e7 |
| `fb_delay_ps`, clk rise to fb rise at ratio 19 | 20.6 | 24.0 | 18.0 |
| `fb_high_cycles` at ratio 19 | 3.04 | 3.05 | 3.04 |
| `divider_power_mw` | 0.046 | 0.039 | 0.059 |

The ratio deck counts N clk edges in every period at every ratio and corner. The restart bench took 94 s, 84 s and 78 s of CPU at tt, ss and ff, the hand-over bench 40 s, 44 s and 35 s, and the ratio deck 767 s, 827 s and 795 s. The restart and hand-over benches together spend 5.57e6 device-points a corner against the divider's share of 5e6, since the detector in the hand-over deck now holds the lock sampler. The ratio deck is outside CI, run by `make divider-decks`. The trim bank's carries read 0.987 to 1.000 of bit 0 at ss and 0.995 to 1.000 at ff. Most of the divider's power is in the sampling delay, which toggles with clk.

The speed deck costs 2.5e7 device-points a corner and was last run with lvt `div23` cells at the earlier corners (ss at 125 C, ff at -40 C), where every step counted right up to 13.5 GHz at every corner and the output was lost at 14.0 GHz at ss. The study with doubled wire loads has not been run.

The window of 0.1 to 0.5 ns less one ring period leaves 92 ps at bin 0 and 190 ps at bin 6, and the first edge moves by about 15 ps between ff and ss, so the margins are 11 to 25 ps at the bottom (bin 6) and 18 to 33 ps at the top (bin 0). The frequency-locked loop hands over with a residue of up to 0.5%, which moves the first edge by (N + 1/2) ring periods times the residue, 20.8 ps at bin 0 and 20.5 ps at bin 6. At the corners where the margins are least, with the residue's sign that hurts, the window is missed:

| Run | Least first edge (ns) | Greatest first edge (ns) |
|---|---|---|
| ss, ring 0.5% slow (`--at residue=-0.005`) | 0.1462 | 0.5048 |
| ff, ring 0.5% fast (`--at residue=0.005`) | 0.0905 | 0.4451 |

These come from `signoff sim signoff/pll.toml divider --corner ss --at residue=-0.005` and the same at ff with 0.005, on the schematic, outside CI, with the eleven-stage chain and the kit's extracted register. With the residue the first edge must sit within 2.5 ps at every corner, against the 15 ps that it moves between ff and ss, so the restart rows are held at the exact frequency and the relock budget must carry the residue's 21 ps. The other two combinations of corner and sign were not run.

## At the ring's maximum

The first cell must follow the ring at band 15 with vctrl at VDD, with 10% to spare. The `vco` bench (`benches/vco_bench.py`) checks this with the divider at ratio 19 behind the real CML-to-CMOS buffer, once behind the ring at that setting and once behind a second buffer driven at 1.1 times the ring's frequency there. Its figure `divider_errors_at_max` counts the miscounted output periods of both runs. Each run now lasts 92 ring periods after the release, since the first feedback edge comes one count after it.

| Corner | Ring's maximum (GHz) | Test frequency (GHz) | `divider_errors_at_max` |
|---|---|---|---|
| tt | 8.500 | 9.349 | 0 |
| ss | 6.734 | 7.407 | 0 |
| ff | 10.706 | 11.777 | 0 |

These come from the schematic, from the divider part of the `vco` bench (`divider_at_maximum` in `benches/vco_bench.py`) in its run at each corner (`signoff sim signoff/pll.toml vco --corner tt,ss,ff`) on the ring with its rail pair and the `div23` cells with the p device next to the stage node. If the feedback flop took mo1 one clk period late at some speed, every output edge would move alike and the count would stay right.

## Design failures

**A whole count with the first edge from the gated chain.** The first attempt kept the restart flop on the falling clk edge, held the chain one count before the output edge of cell 0's modulus flop, and took fb from that flop through a three-input gate with the run and started signals. At tt and bin 6 the first edge came 0.21 to 0.25 ns after the reference edge at its least, where about 0.12 ns is needed, because the register's 52 ps, the restart flop's setup and 73 to 81 ps from clk to fb all add up. A window of 0.4 ns less a ring period leaves room for that sum only between 100 and 192 ps at every corner, a ratio of 1.92 between ss and ff, while gate delays here change by about 1.9, so no count of whole or half periods holds it. The restart is therefore sampled late, on a falling edge delayed by an inverter chain, and fb comes from a flop on the ungated clock, so that the sum nearly cancels.

**Delay chain limited by the restart flop.** With fb still from the gated chain the chain had to reach about 130 ps at tt, and the sampler's output then settles after the next falling edge at ss and bin 6, so the restart flop would take it a cycle late there. The feedback flop on the ungated clock cut clk to fb to 21 ps and the chain to nine stages.

**Kit register in the CDL's port order.** The deck instantiated the kit's DFFHQNx1 in the port order of the kit's CDL (CLK D QN VDD VSS), while signoff serves the kit's SPICE netlist, whose ports run VSS VDD CLK D QN. The register held QN under 0.18 V and the run stopped, which was first taken for a fault of the extracted netlist and worked around with a renamed copy of the schematic netlist. The deck now takes the cell by its own name in the SPICE netlist's order, so the restart phase includes the register's parasitics.

**Falling register input in the extracted cell.** With the restarts of a bin in one transient, the register's input fell back before each next assert, and at some of those falls the run stopped with a time step too small (restart 4 of bin 6 at tt, restart 2 of bin 0 at ff), with the default solver, KLU, gear or a higher iteration limit, and at each of the four placements of the fall that were tried. A charge tolerance of 1e-16 C carried tt through but not ff. Each restart is now a transient of its own, in which the input only rises, and the input carries the 1 fF of a net between blocks.

**First edge late at ss with the extracted register.** The extracted register put every first edge 9 ps later at tt and 13 ps later at ss than the schematic copy had, and the greatest at 0.5004 ns at ss. Two more delay stages (eleven) move the saw-tooth about 18 ps earlier at ss and 11 ps at ff, to 0.4823 ns at most and 0.1109 ns at least.

**Hand-over deck at ff.** With the detector, pump, filter and bias powered from the start, the operating point at ff failed through gmin and source stepping, and with a maximum step of a 50th of the bin 0 period the run stopped at the reference's falling edge at the register. Their supply ramps from zero with the divider's, and the step is a 50th of the period at 4.75 GHz, as in the restart bench.

**Large time steps.** Steps of a 25th and a 12th of the ring period cut the time points by a quarter, but a run at ff aborted with a time step too small on the clock driver's input node. The bench keeps a 50th of a period at 4.75 GHz for both bins.

**A phase sweep.** Six evenly spaced ring phases in one transient cost 4.2e6 device-points for one bin and left the extremes up to a sixth of a period (35 to 51 ps) from the true ones. The search of the sampler's aperture bounds them to about 1 ps for 3.4e6 for both bins.

**Launch guess.** With a guess of 80 ps from the reference source to the restart at the divider, the first restart at ff landed just before a clk falling edge instead of 30 ps after one, and told nothing about the aperture. The guess is 60 ps, and the first placement 40 ps.

**Extra toggle with the ratio bit at 0 at tt.** After the `div23` cells moved to slvt devices, the ratio deck at tt found short periods at every even ratio, 7, 8, 7 at ratio 8, 9, 10, 9 at ratio 10 and 15, 16, 12 at ratio 16, 17 miscounted periods over ratios 8 to 31. The deck had been run at ss and ff alone after that change, and it covered only ratios 8, 13 to 19 and 31. In cell 0 with n0 at 0, the mo device of the count flop's first stage sat next to the stage node and the p device below it, and in alternate output cycles the node between them was left at about 0.54 V. On the clock edge where mo0 rose and q fell, mo joined that node to the stage node, which rose to about 0.23 V while clk0 was still high. The slvt device of stage 2 partly discharged its node at that level, q rose again to about 0.45 V, and the cell toggled once more than it should. The p device now sits next to the stage node, which then stays below 5 mV, and the ratio deck runs every ratio from 8 to 31 under its own row.

These earlier failures of the first landing still describe the cells:

**Glitch on held-high flop outputs.** With two-fin devices in every output stage, the modulus flop output of cell 0 dipped to 0.14 V at each clock edge while it held high, and the modulus signal spiked to 0.5 V into the count flop. The output stage pulls down through its clock device before its stage-2 node has fallen. The fix was one-fin output pull-downs behind a two-fin stage 2 in every flop whose output holds high across edges, which keeps the dip above 0.4 V. The count flop of cells 0 and 1 keeps two fins, because its output never stays high across an edge.

**No operating point at ff.** At ff and -40 C the operating point failed with every stepping method, because the restart flop's held dynamic nodes float at DC. Every bench ramps the divider's supply from zero, which makes the initial point trivial.

**Failed run that looked measured.** When a transient failed, the measurements read the old plot and returned 0 instead of failing. The decks clear old plots before each run and check that each run reached its stop time.

**Speed by binary search.** A binary search of the clock frequency returned 13.5 GHz at ss on the first landing, where the divider miscounted at 7.5 GHz and counted right again from 10 GHz. The speed deck steps up one frequency at a time and stops at the first failure.

**Time step too small at ss.** At ss, ratio 31 aborted with a time step too small on a source that drove n0 with no series resistance. Every ratio bit is driven through 1 kOhm.
