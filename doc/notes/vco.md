# Oscillator and buffer

## Design

The ring has four pseudo-differential stages (`ring_stage`). Each stage has two slvt inverters of 128 fins and a cross-coupled pair a quarter of their size, all at minimum length, between its header and footer. The loop closes with a crossing at the first stage. The header and the footer of each stage are split in two. The band devices (112 fins at 40n) take their gates from the filtered band path, and the tuning devices (24 fins at 40n) from the tuning path, so the frequency follows the sum of a fixed band current and a tuning current set by `vctrl`.

`band_dac` holds both bias paths.

- The band path starts from a 2-fin PMOS with its gate at vss, whose current (39 uA at typical) a diode with 2 pF turns into the node `fixed`. Three mirrors in a row then scale it by the band code. The fine stage has a unit of 20 fins and segments of 2 and 4 fins (band0, band1, steps of 10% of the unit), the middle stage multiplies by 1.4 (band2) and the output stage by 2.0 (band3), so a band step is close to a fixed share of the frequency. A segment is switched at its gate by two transmission gates, one to its diode and one to its rail, so no current flows through a switch. The output stage feeds the footer diode `diode_n` (56 fins, 1/8 of the ring's band footers), and a 1:1 copy feeds the header diode `diode_p`.
- Each diode reaches the ring's gates through its own RC filter, 3.5 MOhm and 7 pF, whose pole sits at 6.5 kHz and at 9 kHz with R 20% low and C 10% low. The ideal passives do not move with temperature. The header's capacitor goes to vdd, so `vbp` follows the supply. The operating point charges both capacitors, because no DC current flows through the resistors.
- While the band changes, `band_fast` closes a 64-fin transmission gate across each resistor, and the filter node settles through the diode's 1/gm and the switch. The logic holds `band_fast` for 7 reference cycles (28 ns) after each change of the band code.
- The tuning path runs from `vctrl` into slvt devices at 60n, a unit of 5 fins and segments of 1, 2, 4 and 9 fins for band0 to band3. Each segment has its band bit's switch in its source, with four times its fins, so the tuning gain grows with the band code and no switch touches `vctrl`. The segment weights are a fit to the band path's weights, within 10% for each code. The tuning current goes into a PMOS diode `vtp` (64 fins), which the ring's tuning headers copy at 3:2, and a copy of it into the NMOS diode `vtn` for the tuning footers.

The tuning path has no filter, so it adds no pole to the loop. An off switch across a filter resistor has both of its ends at the same voltage, so only its junction and gate leakage reach the filtered node, and the bench reports the resulting offset across the resistor (`filter_offset_mv`).

`cml2cmos` is two pseudo-differential inverter stages with cross-coupled inverters at each stage. The ring's outputs already swing close to the rails, so the buffer sharpens the edges and keeps outp and outn in antiphase.

| Block | Ports |
|---|---|
| `vco` | vdd vss vctrl band0 band1 band2 band3 band_fast outp outn |
| `cml2cmos` | vdd vss inp inn outp outn |
| `band_dac` (leaf cell) | vdd vss vctrl band0 band1 band2 band3 band_fast vbp vbn vtp vtn |
| `ring_stage` (leaf cell) | vdd vss vbp vbn vtp vtn inp inn outp outn |

The leaf cell `cml2cmos` is the buffer block itself, and `blocks/cml2cmos.sp` defines nothing, because a block of the same name would redefine the cell.

## Bench

`benches/vco_bench.py` is a command bench. Each band runs in its own deck at vctrl = 0.3, 0.5 and 0.7 VDD, with the ring driving the buffer and the buffer driving two 4-fin inverters on each output. The time step is a fiftieth of the period expected from the band below, and the frequency is taken over five cycles after 1.5 ns and checked against the next five (0.5%). A band's tuning curve is the parabola through its three points. For each speed bin the bench takes the band whose lock voltage lies nearest 0.5 VDD inside the window, as the search and the window check would, and the ring's gain at that voltage.

At the band of bin 6 (4.75 GHz) and its lock voltage, the bench then runs the vco block flattened, with the ring and `band_dac` on separate supplies:

- Sensitivity: three short transients with 4 uA drawn from `vtp`, fed into it and none, which give df/f against dI/I of the ring's supply current, and the mean voltages of a stage's top and bottom nodes. The same sensitivity serves both paths, since the frequency follows the ring's total current.
- Noise: `.noise` of `band_dac` driving copies of the ring's band and tuning headers and footers, four of each, whose drains are held at those mean voltages. The copies use the kit's lvt cards with thermal and flicker noise set to zero, so each output carries the noise of its bias path alone. The output of a path is half the sum of its header and footer currents, since the rising and falling edges each take half of the period. `benches/bias_noise.py` turns each spectrum into relative current noise, frequency noise by the measured sensitivity, and phase noise, shapes it by the high-pass 1/(1 + G) of a type-II loop (zero at 0.8 MHz, pole at 20 MHz, closed-loop bandwidth 6 MHz) and integrates it from 10 kHz to 100 MHz. A second run with the copies at their noise gives the share of the ring's own header and footer devices. These figures are estimates from device noise and the measured sensitivity, not a simulation of jitter.
- Band settling: the band code steps by two around the band of bin 6, up and down, through driver inverters, with `band_fast` high for 28 ns from the step. The settling time is the last time that `vbn` or `vbp` lies more than a tenth of the two-band step from its final value, which is the voltage of its diode at the end of the run.

The divider runs and the margin run are as before: band 15 at vctrl = VDD with the divider at ratio 19 behind the buffer, and a second buffer and divider driven at 1.1 times that frequency.

## Results

Every figure below comes from the schematic, from one run of the `vco` bench at each corner (`signoff sim signoff/pll.toml vco --corner CORNER`) on this design. Jitter figures are estimates from `.noise` and the ring's measured sensitivity.

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 at 0.3 VDD, `f_low_ghz` (GHz) | 2.30 | 2.02 | 3.05 |
| band 15 at 0.7 VDD, `f_high_ghz` (GHz) | 6.45 | 4.96 | 8.90 |
| band 15 at VDD, `f_max_ghz` (GHz) | 6.86 | 5.26 | 9.40 |
| least overlap of adjacent bands, `overlap_pct` (%) | 57.3 | 55.5 | 55.8 |
| largest step D / span S, `step_share_max` | 0.43 | 0.45 | 0.44 |
| band of bin 6 (4.75 GHz), its frequency at 0.5 VDD (GHz) | 11, 4.83 | 15, 4.61 | 6, 4.82 |
| lock voltage of bin 6, `lock_vctrl_bin6_v` (V) | 0.323 | 0.392 | 0.343 |
| Kvco there, `kvco_at_lock_ghz_per_v` (GHz/V) | 2.80 | 2.60 | 2.89 |
| band and lock voltage of bin 0 (3.25 GHz) (V) | 4, 0.394 | 8, 0.289 | 0, 0.372 |
| `kvco_per_n_bin0_mhz_per_v` (MHz/V) | 183 | 138 | 133 |
| `kvco_per_n_bin6_mhz_per_v` (MHz/V) | 147 | 137 | 152 |
| their ratio, bin 0 over bin 6 | 1.24 | 1.01 | 0.87 |
| ring and band DAC power at bin 6's band, 0.5 VDD, `vco_power_mw` (mW) | 1.29 | 1.03 | 1.56 |
| buffer power (mW), duty cycle (%) | 0.04, 49.3 | 0.04, 48.7 | 0.05, 49.8 |
| ring sensitivity, df/f over dI/I | 0.81 | 0.80 | 0.84 |
| ring current (mA) | 1.15 | 1.05 | 1.30 |
| band path jitter, `band_path_jitter_ps` (ps) | 0.64 | 0.43 | 0.94 |
| tuning path jitter, `tuning_path_jitter_ps` (ps) | 0.55 | 0.63 | 0.54 |
| both paths, `bias_jitter_ps` (ps) | 0.84 | 0.76 | 1.09 |
| the ring's own headers and footers, `ring_bias_devices_jitter_ps` (ps) | 0.79 | 0.87 | 0.76 |
| band settling after a two-band step, `band_settling_ns` (ns) | 14.7 | 24.7 | 9.6 |
| offset across the filter resistors, `filter_offset_mv` (mV) | 0.80 | 2.18 | 0.20 |
| `f_max_ghz` times 1.1, `div_test_ghz` (GHz) | 7.55 | 5.78 | 10.34 |
| `divider_errors_at_max` | 0 | 0 | 0 |
| `device_points` | 1.77e7 | 1.88e7 | 1.74e7 |
| CPU time of the bench (s) | 233 | 250 | 244 |

The bias paths meet their shares of 1.0 ps each at every corner. The ring's own band and tuning devices add about 0.8 ps, somewhat above the 0.6 ps planned for them, so the bias paths and the ring's headers and footers together give 1.15 ps at typical, 1.16 ps at ss and 1.33 ps at ff, under the ring's 1.5 ps. The ring's inverters are not part of these figures. The band path is worst at ff, where R is 20% low, C 10% low and gm/I of the ring's band devices is highest at -40 C. Its noise there falls as 1/f^2 from 100 kHz on, which is the filter resistors' noise on the capacitors.

Kvco/N of bin 0 is 0.87 to 1.24 times that of bin 6, against 1.75 for a tuning current with no band scaling. The rest of the spread comes from the lock voltage, since the tuning curves steepen with `vctrl`, and from the fit of the tuning weights to the band weights. The band steps reach 0.43 to 0.45 of a band's span, above the 0.4 aimed for, and band 15 at 0.7 VDD reaches 4.96 GHz at ss against the 5.0 GHz aimed for. Both rows of the specification (overlap, range) are met with margin. At ss the leakage of the devices on the filtered nodes (not separated by device) sets 2.2 mV across the 3.5 MOhm resistors, about 0.4 of a band step at `vbn`. The bypass removes that offset while the band changes, and it comes back with the filter's time constant of about 30 us. Over a read of 96 ns it moves the frequency by less than 0.02%, but a 6 MHz type-II loop tracks the slow drift with about 2 ps of phase error at its start, a hand estimate from the drift rate that was not simulated in a loop. The ring and band DAC power at ff (1.56 mW) is above the 1.5 mW budget, which is set at typical.

Every speed bin locks with `vctrl` between 0.43 and 0.59 of VDD, inside the window check's 0.40 to 0.60 VDD, in the band that the bench takes for it.

| Speed bin (N) | 0 (13) | 1 (14) | 2 (15) | 3 (16) | 4 (17) | 5 (18) | 6 (19) |
|---|---|---|---|---|---|---|---|
| tt band, lock voltage (V) | 4, 0.394 | 6, 0.320 | 7, 0.344 | 8, 0.314 | 9, 0.313 | 10, 0.316 | 11, 0.323 |
| tt Kvco/N (MHz/V) | 183 | 154 | 164 | 155 | 151 | 148 | 147 |
| ss band, lock voltage (V) | 8, 0.289 | 9, 0.327 | 10, 0.363 | 12, 0.322 | 13, 0.342 | 14, 0.366 | 15, 0.392 |
| ss Kvco/N (MHz/V) | 138 | 147 | 154 | 136 | 136 | 136 | 137 |
| ff band, lock voltage (V) | 0, 0.372 | 1, 0.370 | 2, 0.372 | 3, 0.376 | 4, 0.374 | 5, 0.356 | 6, 0.343 |
| ff Kvco/N (MHz/V) | 133 | 142 | 150 | 158 | 161 | 156 | 152 |

The tuning curves at typical are in `doc/plots/vco_tuning_tt.png`, drawn by `benches/plot_vco.py` from the bench's command log.

## Divider at the ring's maximum

The run of band 15 with vctrl at VDD also places the divider at ratio 19 behind the buffer's outp, and the margin run places a second one behind a buffer driven by ramps at 1.1 times that frequency. The load inverters stay on both outputs, so the buffer carries more than it will in the loop. Each divider has its own supply, which ramps up from zero together with its ratio and restart inputs, and it leaves restart 2 ns into the run behind the ring and 1 ns into the margin run. The bench takes the first three fb periods after the restart. Each is divided by the clock period at the divider's pin, measured over the 19 clock cycles that follow the fb edge at its start, so a ring that is still settling does not shift the count. A period more than a quarter cycle from 19 is a miscount, and `divider_errors_at_max` sums the miscounts of both runs. A lost fb edge, a failed measurement or a run that stops short ends the bench with an error.

The earlier ring reached 10.1 GHz at ff, and a sweep of the margin run alone found the divider right up to 13.0 GHz there. The new ring's maximum (9.4 GHz at ff) lies below the earlier one at every corner.

## Band current under mismatch

Every band of a die takes its current from one chain in `band_dac`: the reference N9, the mirrors N10 to N11, N14 to N15 to N17, N18 to N19 and N20, and N21 to N22 and N23, then the footer diode N24, its copy N25 into the header diode N26, and the ring's band footers and headers, which copy the two diodes. Its spread is the root mean square over the five named seeds of the band current's departure from nominal. To find the stages that set it, the bench's band-current deck (`band_current_deck`) was run as operating points with the seeded offsets kept on one group of devices and taken off all others, with the copies' drains held at 0.495 and 0.16 V at ss and 0.565 and 0.162 V at ff. Every figure in the first three tables comes from the schematic through these operating points.

| Devices, band 0 (first sizing) | ss (%) | ff (%) |
|---|---|---|
| N9 and N10 | 6.35 | 6.58 |
| N11 and N14 | 9.83 | 11.32 |
| N15 to N18 | 7.97 | 10.27 |
| N19 to N21 | 7.60 | 9.92 |
| N22 to N24 | 5.51 | 7.18 |
| N25 and N26 | 2.65 | 3.51 |
| the ring's band devices | 0.96 | 1.21 |
| all | 16.77 | 20.24 |

At ff, N9 alone gave 3.07%, N10 alone 6.95% and N24 alone 5.69%. The mirrors ran at 0.7 to 3 uA a fin with gm/I of 12 to 20 per volt at ss, so every pair was a large share.

| Sizing | ss, band 0 (%) | ss, band 15 (%) | ff, band 0 (%) | ff, band 15 (%) |
|---|---|---|---|---|
| first sizing | 16.77 | 17.20 | 20.24 | 20.65 |
| 1: N9 32 fins, N10 128 fins | 13.65 | 14.18 | 16.82 | 17.35 |
| 2: N9 16 fins, N10 64 fins, mirror devices at 4 times their fins and the same currents | 8.95 | 8.86 | 10.91 | 10.52 |
| 3a: N9 16 fins, N10 256 fins, mirror devices at 16 times their fins, source resistors on the three inner mirrors | 6.14 | 4.86 | 7.92 | 5.52 |
| 3 (kept): as 3a with the diodes N24 to N26 at 112 fins | 4.94 | 4.20 | 6.34 | 4.77 |

Sizing 1 took the reference to 1.6% but left the mirrors. Sizing 2 halved each mirror's share. A further factor of 4 in fins alone took only about a quarter off the inner mirrors' shares at ff, because gm/I there approaches its weak-inversion limit (39 per volt at -40 C). Sizing 3 therefore adds resistors under N14 to N23, with resistance times fins equal within each mirror (288, 224 and 120 kOhm), so only their ratios count. Resistors sized for a 0.15 V drop at ss dropped about 0.3 V at ff, where N9 at full drive carries 2.8 times its ss current, and put N11 and N15 into triode, so resistors 20% high lowered the band current at ff by 14%. The kept values drop about 0.11 V at ff on band 15 and 0.06 V at ss, which gives gm·Rs of about 1.3 at ss and 3.5 at ff, and resistors 20% high lower the band current by 1.1 to 1.5% at every corner. N11 (142 fins) sets the nominal band current within about 1% of the first sizing at tt and ff and 2% above it at ss. The diodes of 112 fins halve the ring's copy ratio to 4:1 and cost 0.12 mA at band 0 and 0.42 mA at band 15 at tt.

| Devices, band 0 (kept) | ss (%) | ff (%) |
|---|---|---|
| N9 | 1.37 | 1.21 |
| N10 and N11 | 2.68 | 3.42 |
| N14 to N17 | 0.63 | 0.51 |
| N18 to N20 | 1.75 | 1.45 |
| N21 to N23 | 1.13 | 1.05 |
| N24 | 3.17 | 4.08 |
| N25 and N26 | 1.85 | 2.49 |
| the ring's band devices | 0.95 | 1.22 |

What is left comes from the pairs that can't carry a resistor. N24, N25 and N26 mirror into the ring's band devices, which have none, and they run at the ring's current density. N24 weighs twice, since its offset reaches the footers directly and the headers through N25. N10 and N11 carry no resistor because N9 works in triode (0.41 V across it at ss against a saturation voltage of 0.48 V) and would follow a resistor under N10: a drop of about 0.1 V under N10 and N11 raised the band current's change for resistors 20% high from 2.6% to 5.7% at ss. The ring's own band devices give 0.95% at ss and 1.22% at ff, most of the 1.5% by themselves. Larger diodes cost power in proportion, and the ring and band DAC already take 1.86 mW at tt. Only source resistors under the ring's band devices, matched by resistors under N24 and N26, or a full-scale trim of the band current, can reach 1.5%. `ring_stage` is unchanged here.

Sizings 3a and 3 were each run on the bench at all three corners (`signoff sim signoff/pll.toml vco --corner CORNER`). Sizing 3a gave a band current spread of 7.28% at tt, 6.09% at ss and 7.92% at ff, band 15 at 0.60 VDD over the seeds at ss of 4.634 GHz and a power of 1.66 mW at tt. The kept sizing 3 gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| `band_current_sigma_pct` (%) | 5.84 | 4.89 | 6.34 |
| `band15_check_hi_seeds_min_ghz` (GHz) | 6.009 | 4.675 | 8.262 |
| `band0_check_lo_seeds_max_ghz` (GHz) | 2.358 | 2.175 | 3.091 |
| `seed_rings_stopped` | 1 | 3 | 0 |
| `f_low_ghz` (GHz) | 2.306 | 2.055 | 3.020 |
| `f_high_ghz` (GHz) | 6.486 | 5.000 | 8.906 |
| `overlap_pct` (%) | 57.10 | 52.34 | 55.68 |
| `step_share_max` | 0.429 | 0.477 | 0.443 |
| `bias_jitter_ps` (ps) | 0.930 | 0.746 | 1.115 |
| `band_settling_ns` (ns) | 9.02 | 14.47 | 5.85 |
| `vco_power_mw` (mW) | 1.859 | 1.510 | 2.459 |
| `divider_errors_at_max` | 0 | 0 | 0 |

The range, overlap, divider, jitter and settling rows are met at all three corners, and the power at tt is within 2.0 mW. The band current's spread and band 15 at 0.60 VDD over the seeds at ss (4.67 GHz against 4.75) are still missed, and the band step stays above 0.4 of a span, most at ss. Band 0 at 0.40 VDD over the seeds at ff is now met (3.09 GHz, the nominal run). At ss the rings of seeds 11, 23 and 41 at band 0 and 0.40 VDD stop or drift, and they do so with the first sizing as well (the bench's `seed_frequency` run on both), so those seeds are missing from the band 0 row at ss. At tt seed 23 stops at band 0, which was not compared with the first sizing.

## Design failures

**Sized on a netlist without junction areas.** The first sizing used a hand-written copy of the cells without the junction areas that the netlist build adds, where the ring ran about 40% faster at a given current. On the cell netlist band 15 reached 3.7 GHz at 0.5 VDD instead of 5.3 GHz. The sizes were then set on the built cell netlist.

**Mirror chain at full current.** With the old chain's ratios carrying the whole band current, the DAC drew 0.88 mA at band 15, 0.33 mA of it in the reference, sum, fine and middle stages. The chain now runs at the reference's level, and the output stage multiplies the middle stage's current by 2.5.

**Band range short at the corners.** Band steps of 6% of the unit (weights 1.06, 1.25 and 1.55) left band 15 at 0.7 VDD at 4.5 GHz at ss while band 0 at 0.3 VDD was at 3.4 GHz at ff, because the PMOS reference spreads by about 1.5 from ss to ff. The weights are back at steps of 10% of the unit, 1.4 and 2.0.

**Header filter too slow at ss.** With 12 pF, and 10 pF after it, `vbp` was still 26% of a two-band step from its final value when a 24 ns bypass ended at ss. The header diode follows the footer diode through N25 and settles after it. The capacitors are now 7 pF, the bypass switches 64 fins and the bypass 28 ns.

**Filter resistor noise at ff.** With 1.5 MOhm and 7 pF, the band path gave 1.44 ps at ff against 0.98 ps at typical, most of it between 100 kHz and 10 MHz, where the resistors' noise on the capacitors falls as 1/(R C^2 f^2). The resistors are now 3.5 MOhm, which also moves the pole to 6.5 kHz.

**Kvco/N between bins 0 and 6.** The tuning weights fitted to the band weights (a unit of 5 fins and 1, 2, 4, 9) give 1.24 at typical. A unit of 4 fins with a diode of 56 fins gave 1.02 at typical, but Kvco rose to 3.4 GHz/V at 4.75 GHz, the tuning path to 0.72 ps and the largest band step to 0.47 of a span, so the first weights were kept.

**Band step above 0.4 of a span.** The largest step between adjacent bands stays at 0.43 to 0.45 of a band's span against the 0.4 aimed for, with the range rows met. Three sizings were run. Steps of 6% of the unit gave 0.29 to 0.31 but left band 15 at 4.5 GHz at ss. Steps of 10% with a tuning diode of 80 fins gave about 0.48 at typical and 0.50 at ss between bands 7 and 8 in a short sweep, and the present 64 fins give 0.43 to 0.45. A unit of 4 fins in the tuning path gave 0.47 at typical. More tuning gain would close the gap at the cost of Kvco and of the tuning path's noise, and a reference current that spreads less than the full-drive PMOS over the corners would allow smaller steps.

**Bias not settled under `uic`.** Every run started from zero volts, and the 2 pF filter on the fixed current needed about 10 ns to charge, so the ring ran at half its frequency during the measurement. The runs now solve the operating point with the ring's `.ic` kick and release it, which starts the bias settled.

**Switches in the segment drains.** Transmission gates of 2 fins in series with the DAC segments dropped 0.2 V at 60 uA and pushed the segments into triode, so band 15 reached 3.9 GHz instead of about 6 GHz. The segments are now switched at their gates, where no current flows.

**Two-bit additive coarse DAC.** Bits 2 and 3 as one mirror with additive weights cannot follow a geometric series. With steps of 1.31 and 1.72, code 12 came out below code 11. Bits 2 and 3 now have a multiplying mirror each.

**Differential pair for proportional tuning.** A tail-current pair with its inputs near mid-supply leaves almost no voltage across the tail at 0.7 V, so it was dropped in favour of a single tuning device.

**Ring at its speed limit at ss.** With junction areas in the netlist, an lvt ring with a half-size latch was 40% slower than the first estimate, and at ss its frequency rose only as the 0.4th power of the current near 5 GHz. The slvt inverters and a quarter-size latch keep the frequency at a given current within 5% over the corners up to about 6 GHz.

**Floating load outputs.** The outputs of the load inverters carried no capacitance, and the transient at ff and -40 C stopped with a time step too small at an unrelated node. Each load output now has 0.5 fF.

**Span lost at the slow corner.** With a resistor-referenced fixed current, a band's span at ss was 0.74 of its value at tt, because the slvt tuning device loses a third of its slope there. The fixed current is a PMOS at full drive, which tracks that slope.

**Results lost with the plot.** In the earlier deck bench, vectors made with `let` after a transient were destroyed with its plot, so the maximum frequency vanished before it was printed. That bench kept its results in vectors made before the first run. The command bench now keeps them in Python.

**Comparison read as a redirection.** In the earlier deck bench, a count of miscounts written as a sum of comparisons in `let` printed 0 where 2 was due, because the control language takes `>` outside an `if` as output redirection and wrote a stray file instead. The command bench counts miscounts in Python, and its decks compare vectors with `gt`.
