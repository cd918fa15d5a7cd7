# Oscillator and buffer

## Design

The ring has four pseudo-differential stages (`ring_stage`). Each stage has two slvt inverters of 128 fins and a cross-coupled pair a quarter of their size, all at minimum length, between a header and a footer of 128 fins at twice the minimum length. The loop closes with a crossing at the first stage. The header and footer copy the currents of two diodes in `band_dac` 16 times, so the frequency follows the DAC current.

`band_dac` sums a fixed current and the tuning current. The fixed current comes from a 2-fin PMOS with its gate at vss, filtered by 2 pF on its NMOS diode. The tuning current comes from a 1-fin slvt NMOS driven by `vctrl`, with a 5-fin NMOS in its source that limits it above the window. The sum is then scaled by three mirrors in a row. The first has a unit weight and segments of 10% and 20% (band0, band1), the second multiplies by 1.45 (band2), and the third by 2.05 (band3), so each band step is close to a fixed share of the frequency. A segment is switched at its gate. One transmission gate ties it to the diode and another to its source rail, so no current flows through a switch.

The fixed current was chosen for its corner behaviour. A PMOS at full drive falls at the slow corner about as much as the slope of the slvt tuning device does, so a band's span as a share of f moves by -16% to +3% over the corners. A resistor-referenced current would have kept the curves closer together, but it made the span at the slow corner a quarter smaller than at typical. The wider spread of the curves is covered by larger band steps.

`cml2cmos` is two pseudo-differential inverter stages with cross-coupled inverters at each stage. The ring's outputs already swing close to the rails, so the buffer sharpens the edges and keeps outp and outn in antiphase.

| Block | Ports |
|---|---|
| `vco` | vdd vss vctrl band0 band1 band2 band3 outp outn |
| `cml2cmos` | vdd vss inp inn outp outn |

The leaf cell `cml2cmos` is the buffer block itself, and `blocks/cml2cmos.sp` defines nothing, because a block of the same name would redefine the cell.

## Results

The bench `benches/vco.sp` runs every band at vctrl = 0.3, 0.5 and 0.7 VDD and band 15 at VDD. The ring drives the buffer, and the buffer drives two 4-fin inverters on each output. A second buffer is driven by ramps at 1.1 times the ring's reachable maximum. Power is taken at the band whose mid-window frequency is nearest 4.75 GHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 at 0.3 VDD (GHz) | 2.30 | 2.06 | 3.03 |
| band 15 at 0.7 VDD (GHz) | 6.90 | 5.32 | 9.50 |
| band 15 at VDD (GHz) | 7.35 | 5.60 | 10.14 |
| least overlap of adjacent bands (%) | 62.1 | 59.9 | 61.4 |
| largest step D / span S | 0.38 | 0.40 | 0.39 |
| band nearest 4.75 GHz | 10 | 14 | 5 |
| its frequency at 0.5 VDD (GHz) | 4.75 | 4.73 | 4.70 |
| its Kvco (GHz/V) | 3.22 | 2.71 | 3.29 |
| buffer duty cycle there (%) | 49.5 | 48.9 | 49.9 |
| ring and band DAC power (mW) | 0.93 | 0.78 | 1.15 |
| buffer power (mW) | 0.04 | 0.04 | 0.05 |
| buffer test frequency, swing (GHz, % of VDD) | 8.08, 102 | 6.16, 101 | 11.15, 102 |

A band spans 17% to 21% of f at typical, which is somewhat above the 16% aimed for. The fast corner puts band 15 at VDD above 10 GHz, so the first divider cell must follow 11.2 GHz there.

The tuning curves at typical are in `doc/plots/vco_tuning_tt.png`, drawn by `benches/plot_vco.py` from the bench's log.

## Divider at the ring's maximum

The run of band 15 with vctrl at VDD also places the divider at ratio 19 behind the buffer's outp, and the margin run places a second one behind the margin buffer's outp. The load inverters stay on both outputs, so the buffer carries more than it will in the loop. Each divider has its own supply, which ramps up from zero together with its ratio and restart inputs, and it leaves restart 2 ns into the run behind the ring and 1 ns into the margin run. The parameter `divider_run` leaves the divider out of the other 48 runs through `.if`, because its 171 devices would more than double their time.

The bench takes the first three fb periods after the restart. Each is divided by the clock period at the divider's pin, measured over the 19 clock cycles that follow the fb edge at its start, so a ring that is still settling does not shift the count. A period more than a quarter cycle from 19 is a miscount, and `divider_errors_at_max` sums the miscounts of both runs. A lost fb edge, a failed measurement or a run that stops short ends the bench with an error.

| Figure | tt | ss | ff |
|---|---|---|---|
| `f_max_ghz`, band 15 at VDD | 7.35 | 5.60 | 10.14 |
| `div_test_ghz`, 1.1 times that | 8.08 | 6.16 | 11.15 |
| `divider_errors_at_max` | 0 | 0 | 0 |
| highest frequency divided right behind the margin buffer (GHz) | 9.5 | 7.0 | 13.0 |
| CPU time of the bench | 4 min 51 s | 4 min 58 s | 5 min 9 s |

The highest frequency comes from a sweep of the margin run alone in steps of 0.5 GHz, which was run once at each corner and is not part of the bench. At the next step (10.0, 7.5 and 13.5 GHz) every output period was 20 clk cycles long. The divider therefore follows the ring's maximum with 29%, 25% and 28% to spare, and it needed no change. The divider's own bench finds the same limits with its inverter drive.

## Design failures

**Bias not settled under `uic`.** Every run started from zero volts, and the 2 pF filter on the fixed current needed about 10 ns to charge, so the ring ran at half its frequency during the measurement. The runs now solve the operating point with the ring's `.ic` kick and release it, which starts the bias settled.

**Switches in the segment drains.** Transmission gates of 2 fins in series with the DAC segments dropped 0.2 V at 60 uA and pushed the segments into triode, so band 15 reached 3.9 GHz instead of about 6 GHz. The segments are now switched at their gates, where no current flows.

**Two-bit additive coarse DAC.** Bits 2 and 3 as one mirror with additive weights cannot follow a geometric series. With steps of 1.31 and 1.72, code 12 came out below code 11. Bits 2 and 3 now have a multiplying mirror each.

**Differential pair for proportional tuning.** A tail-current pair with its inputs near mid-supply leaves almost no voltage across the tail at 0.7 V, so it was dropped in favour of a single tuning device.

**Span lost at the slow corner.** With a resistor-referenced fixed current, a band's span at ss was 0.74 of its value at tt, because the slvt tuning device loses a third of its slope there. The fixed current is now a PMOS at full drive, which tracks that slope.

**Ring at its speed limit at ss.** With junction areas in the netlist, an lvt ring with a half-size latch was 40% slower than the first estimate, and at ss its frequency rose only as the 0.4th power of the current near 5 GHz. The slvt inverters and a quarter-size latch keep the frequency at a given current within 5% over the corners up to about 6 GHz.

**Floating load outputs.** The outputs of the load inverters carried no capacitance, and the transient at ff and -40 C stopped with a time step too small at an unrelated node. Each load output now has 0.5 fF.

**Results lost with the plot.** Vectors made with `let` after a transient are destroyed with its plot, so the maximum frequency vanished before it was printed. Results are now kept in vectors made before the first run, by indexed assignment.

**Comparison read as a redirection.** A count of miscounts written as a sum of comparisons in `let` printed 0 where 2 was due, because the control language takes `>` outside an `if` as output redirection and wrote a stray file instead. The bench now counts each miscount in its own `if`.
