# Oscillator and buffer

## Design

The ring has four pseudo-differential stages (`ring_stage`). Each stage has two slvt inverters of 128 fins and a cross-coupled pair a quarter of their size, all at minimum length, between its header and footer. The loop closes with a crossing at the first stage. The header and the footer of each stage are split in two. The band devices (112 fins at 40n) take their gates from the filtered band path, and the tuning devices (24 fins at 40n) from the tuning path, so the frequency follows the sum of a fixed band current and a tuning current set by `vctrl`. Each stage's top and bottom nodes are joined through 10 kOhm (R1, R2) to the nodes `top_common` and `bottom_common`, which the four stages share. The resistors carry the small DC current by which a stage's header and footer differ under mismatch, so that the stages keep one common mode (see the design failure "Ring lost at band 0 under mismatch"). A second cross-coupled pair of 1-fin rvt devices sits on the rails in each stage, outside the header and footer. It has full gate drive wherever a stage's two outputs sit together near its top or its bottom, so that state splits and the ring can't hold its common-mode latch, while its small load slows the running ring by 1.5% to 6.4% (see the design failure "Common-mode latch at power-up").

`band_dac` holds both bias paths.

- The band path starts from a 16-fin PMOS at 46n with its gate at vss, at full drive (about 0.3 mA at typical), sized for about 1% sigma of current. A 256-fin diode with 2 pF turns it into the node `fixed`, and a 142-fin copy feeds the sum stage. Three mirrors in a row then scale it by the band code. The fine stage has segments of a tenth and a fifth of its unit (band0, band1), the middle stage multiplies by 1.4 (band2) and the output stage by 2.0 (band3), so a band step is close to a fixed share of the frequency. The sum, fine and middle mirrors have sixteen times the fins of the first sizing and source resistors of one kind, with resistance times fins equal within each mirror (288, 224 and 120 kOhm), which drop about 0.06 V at ss and 0.11 V at ff, so only their ratios count. A segment is switched at its gate by two transmission gates, one to its diode and one to its rail, so no current flows through a switch. The output stage feeds the footer diode `diode_n` (112 fins, 1/4 of the ring's band footers), and a 1:1 copy feeds the header diode `diode_p`.
- Each diode reaches the ring's gates through its own RC filter, 3.5 MOhm and 7 pF, whose pole sits at 6.5 kHz and at 9 kHz with R 20% low and C 10% low. The header's capacitor goes to vdd, so `vbp` follows the supply. The operating point charges both capacitors, because no DC current flows through the resistors.
- While the band changes, `band_fast` closes a 64-fin transmission gate across each resistor, and the filter node settles through the diode's 1/gm and the switch. The logic holds `band_fast` for 7 reference cycles (28 ns) after each change of the band code.
- The tuning path runs from `vctrl` into slvt devices at 60n, a unit of 5 fins and segments of 1, 2, 4 and 9 fins for band0 to band3. Each segment has its band bit's switch in its source, with four times its fins, so the tuning gain grows with the band code and no switch touches `vctrl`. The segment weights are a fit to the band path's weights, within 10% for each code. The tuning current goes into a PMOS diode `vtp` (64 fins), which the ring's tuning headers copy at 3:2, and a copy of it into the NMOS diode `vtn` for the tuning footers.

- `band_range` scales the whole ring current, band and tuning paths together, by about 1.2 a setting over eight settings (1.2^7 = 3.58 from the lowest to the highest). Three diodes of the band path are split, each into a fixed part and a segment that is switched at its gate and is on while its bit is low: the sum diode (711 fins and 142, 1.20 times for band_range0), the fine stage's diode (296 and 131, 1.44 times for band_range1) and the middle stage's diode (154 and 166, 2.08 times for band_range2). Each segment has a source resistor of the same resistance times fins as its diode, so the settings rest on ratios of devices and resistors of one kind and move together over corners and mismatch, as the band weights do. The tuning diode `vtp` is split the same way, 40 fins with segments of 16, 25 and 57 fins, which follows the band path's scale within 10% at every setting, so a band's span stays close to a fixed share of its frequency. Setting 0 carries 0.42 times the band current of the design before the setting was added, and setting 7 1.51 times.

The logic picks the setting at cold start (`model/band_choice.pick_range`): a binary search of three reads of band 15 at mid-supply with N = 20 for the lowest setting that reads faster than 5.00 GHz, then one read of band 0 at mid-supply with N = 13, which must read slower than 3.25 GHz. Four settings can't serve. Between the corners one setting moves band 15 at mid-supply by about 1.8 times, and a die 3 sigma out in band current (about 19%) needs 3.5 times, which eight settings 20% apart just cover. The steps of 20% still keep band 15 under 6.0 GHz at mid-supply on the setting that the pick keeps, because the ring's frequency follows its current at about the 0.4th to 0.6th power there.

The tuning path has no filter, so it adds no pole to the loop. An off switch across a filter resistor has both of its ends at the same voltage, so only its junction and gate leakage reach the filtered node, and the bench reports the resulting offset across the resistor (`filter_offset_mv`).

The band path does not yet meet its matching budget. Its current moves by 4.9% to 6.3% sigma over the named seeds (1.5% allowed), most of it from the band diodes and the ring's own band devices, which carry no resistor. The section on the band current under mismatch below gives the contribution of each group and the sizings that were tried.

`cml2cmos` is two pseudo-differential inverter stages with cross-coupled inverters at each stage. The ring's outputs already swing close to the rails, so the buffer sharpens the edges and keeps outp and outn in antiphase.

| Block | Ports |
|---|---|
| `vco` | vdd vss vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast outp outn |
| `cml2cmos` | vdd vss inp inn outp outn |
| `band_dac` (leaf cell) | vdd vss vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast vbp vbn vtp vtn |
| `ring_stage` (leaf cell) | vdd vss vbp vbn vtp vtn inp inn outp outn top_common bottom_common |

The leaf cell `cml2cmos` is the buffer block itself, and `blocks/cml2cmos.sp` defines nothing, because a block of the same name would redefine the cell.

## Bench

The `vco` bench is a command bench, `benches/vco_bench.py`, that sequences six plain ngspice decks under `benches/vco/`, one an analysis. The script sets each deck's parameters, applies the seeded mismatch, searches and computes, and it writes no netlist of its own. Each deck runs by itself at typical with the defaults of its `.param` lines, which put it at band 10 and 0.39 V, the lock point of bin 6 (4.75 GHz), and `make vco-decks` runs every deck so through `benches/vco/decks.toml`. The load inverters on the buffer's outputs are in `benches/load.sp`, beside the logic driver `benches/driver.sp`.

| Deck | Analysis | Parameters set by the bench |
|---|---|---|
| `tuning.sp` | transient of one band at one control voltage (through 10 kOhm), the ring driving the buffer and the buffer driving two 4-fin inverters on each output | band, fraction, settle, tstep, tstop, wave |
| `divider.sp` | transient of the divider at ratio 19 behind the buffer, with the ring at band 15 and vctrl at VDD or, with driven = 1, with ramps of a given period into the buffer | driven, period, tstep, tstop |
| `sensitivity.sp` | transient of the vco block laid out flat, ring and `band_dac` on their own supplies, with a current drawn from `vtp` or fed into it | band, control, injected, settle, tstep, tstop |
| `bias_noise.sp` | `.noise` of `band_dac` into copies of the ring's four band and four tuning headers and footers, their drains held at a stage's mean top and bottom voltages | band, control, top, bottom, the copies' fins and lengths, quiet |
| `band_current.sp` | operating point of `band_dac` into copies of the ring's band headers and footers | band, top, bottom, the copies' fins and lengths |
| `settling.sp` | transient of the flat vco block through a band step, with `band_fast` high for 28 ns from the step | start, finish, control, step_time, tstep, tstop |
| `power_up.sp` | transient of the vco block with `bias`, `filter`, `cml2cmos` and its loads from a supply ramp of 2 ns, with no initial condition, in the logic's reset state | ramp, settle, tstep, tstop |

`benches/decks.py` makes a deck ready for a corner. It puts the corner's header and cell netlist in front of the deck, checks every `.include $ROOT/...`, and sets the `.param` values that the bench gives, where a name that the deck does not declare is an error. For a seeded run it writes the included files out in full, copies the cells in and passes everything but the control section through `benches/mismatch.py`. The copies' fins and lengths are read from `ring_stage` in the corner's cell netlist, and the bench stops if a copied device has changed its model. The two flat decks repeat the elements of `blocks/vco.sp`, and the bench stops if either of them no longer matches the block. With quiet = 1 the noise deck's copies use the kit's lvt cards with thermal and flicker noise set to zero (`decks.quiet_models`), which the bench adds after the corner's header.

Each tuning point is one run of `tuning.sp` at vctrl = 0.30, 0.40, 0.50, 0.60 or 0.70 VDD, and the five points of a band run side by side. The stop and the time step of each point follow the band below at the same point (a fiftieth of its period over 1.1, at most 5 ps). Band 0 has no band below, so its point at 0.30 VDD runs with the wide guess of 1.5 to 5 GHz and each further point follows the one below it. A run whose frequency leaves fewer than 50 steps a cycle is run again with its step taken from that frequency. The frequency is taken over five cycles after 1 ns and checked against the next three (0.5%). The points at 0.30 and 0.70 VDD give the range, the overlap and the band steps.

Every speed bin's band is chosen by `model/band_choice.choose` on the measured points at 0.40, 0.50 and 0.60 VDD (the search at mid-supply, then the window check), and its lock voltage and gain come from `band_choice.lock_point` through the same three points. The bench prints, for each bin, the searched and the chosen band, the lock voltage and Kvco/N there, and Kvco/N at 0.40, 0.50 and 0.60 VDD on both of `Choice.candidates`. A calibration error from `choose`, or a lock outside 0.40 to 0.60 VDD after the window check, ends the bench with an error.

At every bin's band and lock voltage the bench then measures the bias noise:

- Sensitivity: two short transients with 4 uA drawn from `vtp` and fed into it give df/f against dI/I of the ring's supply current. The nominal frequency, current and mean top and bottom voltages of a stage are the means of the two runs, which saves the third run at no injection.
- Noise: `bias_noise.sp` with its drains at those mean voltages. With quiet copies each output carries the noise of its bias path alone. `benches/bias_noise.py` turns each spectrum into relative current noise, frequency noise by the measured sensitivity, and phase noise, shapes it by the high-pass 1/(1 + G) of a type-II loop (zero at 0.8 MHz, pole at 20 MHz, closed-loop bandwidth 6 MHz) and integrates it from 10 kHz to 100 MHz. A second run with the copies at their noise gives the share of the ring's own header and footer devices. These figures are estimates from device noise and the measured sensitivity, not a simulation of jitter.

The bench prints each bin's sensitivity and jitter, and `band_path_jitter_ps`, `tuning_path_jitter_ps`, `bias_jitter_ps` and `ring_bias_devices_jitter_ps` are each the worst over the seven bins, with the bin that gave it (`..._worst_bin`). `filter_offset_mv` is also the worst over the bins. `ring_sensitivity` and `ring_current_ma` are those of bin 6.

Band settling: the band code steps by two around the band of bin 6, up and down, through driver inverters, with `band_fast` high for 28 ns from the step. The settling time is the last time that `vbn` or `vbp` lies more than a tenth of the two-band step from its final value.

Mismatch comes from `benches/mismatch.py` over the seeds 11, 23, 37, 41 and 59:

- End bands: band 0 at 0.40 VDD and band 15 at 0.60 VDD, one run of `tuning.sp` each per seed with wave = 1, with the whole deck (ring, band DAC, buffer, loads, drivers) offset. The deck writes the ring's output to a file, and the bench finds its rising edges. The frequency is taken over five cycles after 4 ns and checked against the next three (0.5%), because mismatch slows the start-up at band 0 by a few nanoseconds. A run with fewer than nine edges after 4 ns, or one that drifts, gives no frequency and is counted in `seed_rings_stopped`.
- Band current: `band_current.sp` with its drains at bin 6's mean voltages, at band 0 and band 15, nominal and with each seed. The band current is the mean of the header and footer currents, and `band_current_sigma_pct` is the root mean square of the seeds' departures from nominal, the larger of the two bands. The copies keep the device names of the earlier bench, so every seed draws the same offsets as before.

The divider runs are as before: band 15 at vctrl = VDD with the divider at ratio 19 behind the buffer, and a second buffer and divider driven at 1.1 times that frequency. The divider, the settling runs, the seven bins and the five seeds run side by side once the tuning curves are known.

Power-up: `power_up.sp` is a bench of its own in `signoff/pll.toml` (`power_up`), since every other ring deck starts the ring from an `.ic` that sets stages 1 and 2 apart. The supply ramps from zero in 2 ns with no initial condition on any node. The logic's outputs come through 1 kOhm from the same supply in its reset state: `en` and `hold` high, `fll_en` low, band 0 on `band_range` 0 and `band_fast` high, so the filter holds `vctrl` and C1 at `vmid`. The deck keeps the window from 130 ns to 150 ns, and `benches/power_up.py` counts the rising zero crossings of outp less outn with a hysteresis of a tenth of the supply. The rows `ring_power_up_frequency` (at least 0.5 GHz) and `ring_power_up_swing` (peak-to-peak of the difference at least 0.5 VDD) are judged at tt, ss and ff in CI and at the crossings by `make crossings`.

## Results at the moved corners

Every figure below comes from the schematic, from one run of the `vco` bench at each corner (`signoff sim signoff/pll.toml vco --corner tt,ss,ff`) on the design with `band_range`, the rail pair in every stage and the slvt `div23` cells with their p device next to the stage node, at tt (0.70 V, 25 C), ss (0.665 V, -40 C) and ff (0.735 V, 125 C). Jitter figures are estimates from `.noise` and the ring's measured sensitivity, the worst over the seven speed bins.

| Figure | tt | ss | ff |
|---|---|---|---|
| setting that the pick keeps, `band_range_setting` | 4 | 6 | 0 |
| pick reads of band 15 at mid-supply, setting: GHz | 3: 4.828, 5: 6.122, 4: 5.492 | 3: 3.510, 5: 4.563, 6: 5.159 | 3: 6.817, 1: 5.657, 0: 5.175 |
| band 15 at mid-supply on the kept setting, greatest over nominal and seeds, `range_pick_band15_mid_max_ghz` (GHz) | 5.502 | 5.612 | 5.481 |
| settings that the pick keeps for seeds 11, 23, 37, 41 and 59 | 4, 3, 3, 4, 4 | 7, 6, 6, 7, 6 | 1, 0, 0, 1, 0 |
| band 0 at 0.30 VDD on setting 0, `f_low_ghz` (GHz) | 1.280 | 0.831 | 2.312 |
| band 15 at 0.70 VDD on setting 7, `f_high_ghz` (GHz) | 8.158 | 6.372 | 10.411 |
| least overlap of adjacent bands over the eight settings, `overlap_pct` (%) | 52.5 | 53.2 | 41.2 |
| band 15 at 0.60 VDD over band 0 at 0.40 VDD, least over the settings, `band_ratio_min` | 2.50 | 2.77 | 2.13 |
| band 0 at 0.40 VDD on the kept setting, `band0_check_lo_ghz` (GHz) | 2.174 | 1.925 | 2.361 |
| band 15 at 0.60 VDD on the kept setting, `band15_check_hi_ghz` (GHz) | 5.728 | 5.415 | 5.368 |
| band 15 of setting 7 at VDD, `f_max_ghz` (GHz), and the divider's miscounts there and at 1.1 times | 8.50, 0 | 6.73, 0 | 10.71, 0 |
| largest step D / span S on the kept setting, `step_share_max` | 0.475 | 0.463 | 0.525 |
| band 15 at 0.60 VDD, least over nominal and seeds (GHz) | 5.237 | 5.412 | 5.357 |
| band 0 at 0.40 VDD, greatest over nominal and seeds (GHz) | 2.182 | 2.027 | 2.463 |
| band current sigma over the seeds (%) | 5.69 | 6.55 | 5.65 |
| Kvco/N over the seven bins (MHz/V) | 163 to 175 | 198 to 224 | 127 to 143 |
| lock voltage over the seven bins (V) | 0.339 to 0.372 | 0.349 to 0.372 | 0.358 to 0.424 |
| both bias paths, `bias_jitter_ps` (ps) | 1.09 | 1.11 | 1.25 |
| band path and tuning path (ps) | 0.82, 0.74 | 0.68, 0.88 | 0.93, 0.83 |
| ring and band DAC power at bin 6's band, 0.5 VDD (mW) | 1.87 | 1.64 | 2.10 |
| band settling after a two-band step (ns) | 8.7 | 10.1 | 9.0 |
| `device_points` | 7.77e7 | 9.16e7 | 7.29e7 |
| CPU time of the bench, `cpu_s` (s) | 1609 | 1818 | 1490 |

The range, overlap, band ratio, pick and divider rows are met at every corner, and so are the seed rows, each on the setting that the pick keeps for that die. The frequency plan's edges are met on the kept setting at every corner, which the sixteen bands alone could not do. The band current's spread and the band step stay above their budgets. Against the same bench's figures on the ring before the rail pair, the ring runs 1.5% (band 15 of setting 7) to 6.4% (band 0 of setting 0) slower at a given code, the bias jitter rose by 0.02 to 0.13 ps, the power at bin 6's band by up to 0.15 mW at ff, and the bench's device-points by about 11%, from the sixteen added devices. Two seeds at ss and at ff now keep the setting above the nominal die's.

The power-up bench gives the following, from `signoff sim signoff/pll.toml power_up --corner CORNER` on the same design, and at the crossings from `make crossings` (crossings note).

| Figure | tt | ss | ff |
|---|---|---|---|
| `ring_frequency_ghz`, band 0 of setting 0 at `vmid` | 1.359 | 0.868 | 2.410 |
| `ring_swing`, peak-to-peak of outp less outn (VDD) | 1.32 | 1.59 | 0.95 |
| `vmid` at 130 ns (V) | 0.348 | 0.328 | 0.357 |
| `device_points` | 6.06e6 | 6.06e6 | 6.06e6 |

The bench runs the nominal die. Its deck was also run once with each named seed (11, 23, 37, 41 and 59), the offsets applied by `benches/mismatch.py` to a copy of the deck that signoff wrote, at ss, at ff, at ss and 125 C and at ff, 0.665 V and 125 C, outside the bench. Every run oscillated: 0.72 to 0.92 GHz at ss, 2.28 to 2.50 GHz at ff, 1.20 to 1.36 GHz at ss and 125 C and 1.95 to 2.18 GHz at ff and 0.665 V, with a swing of at least 0.90 VDD.

## Results before the corners moved

The figures in this section and in the speed-bin tables below come from the ring without `band_range`, at the earlier corners (ss at 0.665 V and 125 C, ff at 0.735 V and -40 C).

Every figure below comes from the schematic, from one run of the `vco` bench at each corner (`signoff sim signoff/pll.toml vco --corner CORNER`) on the committed design, with the bench built from the decks above. Jitter figures are estimates from `.noise` and the ring's measured sensitivity, and each is the worst over the seven speed bins (the table of the section on the speed bins gives every bin).

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 at 0.30 VDD, `f_low_ghz` (GHz) | 2.39 | 2.12 | 3.13 |
| band 15 at 0.70 VDD, `f_high_ghz` (GHz) | 6.545 | 5.049 | 8.977 |
| band 0 at 0.40 VDD, `band0_check_lo_ghz` (GHz) | 2.444 | 2.159 | 3.204 |
| band 15 at 0.60 VDD, `band15_check_hi_ghz` (GHz) | 6.296 | 4.881 | 8.643 |
| band 15 at VDD, `f_max_ghz` (GHz) | 6.96 | 5.35 | 9.48 |
| least overlap of adjacent bands, `overlap_pct` (%) | 57.2 | 52.3 | 55.8 |
| largest step D / span S, `step_share_max` | 0.428 | 0.477 | 0.442 |
| band of bin 6 (4.75 GHz), `lock_band` | 10 | 15 | 5 |
| lock voltage of bin 6, `lock_vctrl_v` (V) | 0.370 | 0.351 | 0.408 |
| Kvco there, `kvco_at_lock_ghz_per_v` (GHz/V) | 3.42 | 2.61 | 3.53 |
| Kvco/N of bin 0 over that of bin 6, `kvco_per_n_ratio` | 0.98 | 1.22 | 0.68 |
| ring and band DAC power at bin 6's band, 0.5 VDD, `vco_power_mw` (mW) | 1.86 | 1.51 | 2.46 |
| buffer power (mW) | 0.04 | 0.04 | 0.05 |
| buffer duty cycle (%) | 49.3 | 48.7 | 49.7 |
| ring sensitivity at bin 6, df/f over dI/I, `ring_sensitivity` | 0.80 | 0.76 | 0.82 |
| band path jitter, `band_path_jitter_ps` (ps) | 0.77 | 0.51 | 1.12 |
| tuning path jitter, `tuning_path_jitter_ps` (ps) | 0.80 | 0.87 | 0.76 |
| both paths, `bias_jitter_ps` (ps) | 1.10 | 1.01 | 1.26 |
| the ring's own headers and footers, `ring_bias_devices_jitter_ps` (ps) | 1.00 | 1.01 | 0.95 |
| band settling after a two-band step, `band_settling_ns` (ns) | 9.0 | 14.5 | 5.8 |
| offset across the filter resistors, `filter_offset_mv` (mV) | 0.76 | 2.20 | 0.17 |
| `divider_errors_at_max` | 0 | 0 | 0 |
| band 15 at 0.60 VDD, least over nominal and seeds, `band15_check_hi_seeds_min_ghz` (GHz) | 6.074 | 4.727 | 8.340 |
| band 0 at 0.40 VDD, greatest over nominal and seeds, `band0_check_lo_seeds_max_ghz` (GHz) | 2.449 | 2.254 | 3.204 |
| seed runs with no steady oscillation, `seed_rings_stopped` | 0 | 0 | 0 |
| band current sigma over the seeds, `band_current_sigma_pct` (%) | 5.84 | 4.90 | 6.34 |
| `device_points` | 2.233e+07 | 2.343e+07 | 2.213e+07 |
| CPU time of the bench, `cpu_s` (s) | 382 | 390 | 415 |

The rows of the specification (range, overlap) and the own rows for the divider, bias jitter, band settling and the seeds' oscillation are met at every corner, and so is band 15 at 0.70 VDD against the plan's 5.00 GHz (5.049 GHz at ss). The ring and band DAC take 1.86 mW at typical, within 2.0 mW. The band step reaches 0.43 to 0.48 of a span against 0.4 (`vco_band_step`). On the nominal die band 15 at 0.60 VDD reaches 4.881 GHz at ss against the plan's 4.90 GHz (`vco_band15_check_hi`), and band 0 at 0.40 VDD reaches 3.204 GHz at ff against 3.15 GHz (`vco_band0_check_lo`). The stages' common nodes raised band 0 by about 4% at ff, so band 0 at 0.30 VDD at ff (3.13 GHz) also lies above the plan's 3.10 GHz. The specification's 3.25 GHz is met on both, with 1.4% to spare at 0.40 VDD at ff.

The bias jitter is worst at the low bins, because the lowest bands carry the least band current and so the largest relative noise: 1.10 ps at typical and 1.01 ps at ss (bin 0), and 1.26 ps at ff (bin 2, with bin 0 at 1.260 ps), against 1.5 ps. The band path at bins 0 to 2 at ff gives 1.01 to 1.12 ps, above the plan's share of 1.0 ps for the filtered band path, and the tuning path stays within its 1.0 ps at every bin (0.87 ps at bin 0 at ss).

Against the bench that wrote its decks in Python, run on the same cells at typical before the stages' common nodes were added, the figures were the same except for the following. Band 0's points above 0.30 VDD now step at 5 ps, the bench's longest step and that of every other point below 3.6 GHz, where the wide first guess gave 4 ps. They moved by -0.02% to -0.03% (band 0 at 0.40 VDD from 2.3577 to 2.3573 GHz), and through the steps of the bands above, those moved by at most 0.004%. The overlap of bands 0 and 1 read 57.16% instead of 57.24%, and Kvco/N, a slope through three of these points, moved by up to 0.05%. The sensitivity at bin 6 read 0.8333 from two runs against 0.8336 from three, and the bias jitter at bin 6 agreed within 0.001 ps. The earlier bench was rerun at typical alone. `device_points` rose by about 1.0e6 a corner, the sensitivity at seven bins less the 0.46e6 that band 0 saves, and the CPU time by 72 to 104 s a corner, from 64 more tuning runs, the sensitivity at seven bins and 12 more noise runs.

The band current misses its 1.5% at every corner by three to four times. At ss band 15 at 0.60 VDD falls to 4.727 GHz with seed 41 against 4.75 GHz. Every seed run at every corner oscillates steadily. At ff every seed row is met.

## Speed bins before the corners moved

Each bin's band is the sequencer's: the search at 0.50 VDD, then the window check at 0.40 and 0.60 VDD. The lock voltage is from the three check points, and Kvco/N is taken there.

| Speed bin (N) | 0 (13) | 1 (14) | 2 (15) | 3 (16) | 4 (17) | 5 (18) | 6 (19) |
|---|---|---|---|---|---|---|---|
| tt searched band | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
| tt band, lock voltage (V) | 4, 0.355 | 5, 0.369 | 6, 0.384 | 7, 0.399 | 8, 0.371 | 9, 0.369 | 10, 0.370 |
| tt Kvco/N (MHz/V) | 177 | 183 | 189 | 195 | 190 | 184 | 180 |
| ss searched band | 7 | 8 | 9 | 11 | 12 | 13 | 15 |
| ss band, lock voltage (V) | 7, 0.367 | 8, 0.363 | 9, 0.391 | 11, 0.358 | 12, 0.382 | 13, 0.398 | 15, 0.351 |
| ss Kvco/N (MHz/V) | 168 | 168 | 172 | 157 | 158 | 156 | 137 |
| ff searched band | 0 | 0 | 1 | 2 | 3 | 4 | 5 |
| ff band, lock voltage (V) | 0, 0.323 | 1, 0.328 | 1, 0.439 | 2, 0.433 | 3, 0.431 | 4, 0.426 | 5, 0.408 |
| ff Kvco/N (MHz/V) | 127 | 140 | 171 | 179 | 186 | 189 | 186 |

Kvco/N of bin 0 is 0.98 times that of bin 6 at typical, 1.22 at ss and 0.68 at ff. Over the seven bins it lies between 177 and 195 MHz/V at typical, 137 and 172 at ss, and 127 and 189 at ff. The earlier bench kept the band whose lock voltage lay nearest mid-supply, which put bin 6 at typical on band 11 at 2.80 GHz/V. The sequencer's rule keeps band 10 at 0.370 V and 3.42 GHz/V, and the bias jitter is taken there. At ff bin 1 is searched to band 0 and moved to band 1 by the window check, since band 0 now lies about 4% higher than before the stages' common nodes were added.

The bias noise of every bin is taken at the band and lock voltage above, each with the ring's sensitivity measured there. Jitter is in ps rms at the bin's frequency, 10 kHz to 100 MHz after the loop, estimated from `.noise` and the measured sensitivity on the schematic. The runs are those of the results table (`signoff sim signoff/pll.toml vco --corner CORNER`).

| Speed bin (N) | 0 (13) | 1 (14) | 2 (15) | 3 (16) | 4 (17) | 5 (18) | 6 (19) |
|---|---|---|---|---|---|---|---|
| tt ring sensitivity | 0.767 | 0.774 | 0.789 | 0.796 | 0.801 | 0.811 | 0.801 |
| tt band path | 0.765 | 0.733 | 0.710 | 0.682 | 0.669 | 0.654 | 0.622 |
| tt tuning path | 0.795 | 0.784 | 0.779 | 0.765 | 0.698 | 0.663 | 0.621 |
| tt both paths | 1.103 | 1.073 | 1.054 | 1.025 | 0.967 | 0.932 | 0.879 |
| tt ring's own headers and footers | 1.004 | 0.957 | 0.926 | 0.890 | 0.856 | 0.831 | 0.789 |
| ss ring sensitivity | 0.699 | 0.713 | 0.733 | 0.736 | 0.751 | 0.771 | 0.761 |
| ss band path | 0.506 | 0.492 | 0.474 | 0.463 | 0.446 | 0.434 | 0.416 |
| ss tuning path | 0.870 | 0.820 | 0.809 | 0.717 | 0.701 | 0.676 | 0.590 |
| ss both paths | 1.006 | 0.956 | 0.938 | 0.854 | 0.831 | 0.803 | 0.722 |
| ss ring's own headers and footers | 1.015 | 0.977 | 0.952 | 0.910 | 0.890 | 0.878 | 0.835 |
| ff ring sensitivity | 0.783 | 0.785 | 0.805 | 0.816 | 0.818 | 0.827 | 0.818 |
| ff band path | 1.122 | 1.077 | 1.007 | 0.983 | 0.949 | 0.929 | 0.897 |
| ff tuning path | 0.573 | 0.576 | 0.761 | 0.738 | 0.712 | 0.688 | 0.631 |
| ff both paths | 1.260 | 1.222 | 1.262 | 1.229 | 1.186 | 1.155 | 1.097 |
| ff ring's own headers and footers | 0.950 | 0.901 | 0.881 | 0.850 | 0.813 | 0.788 | 0.748 |

Both paths grow towards the low bins, whose bands carry less current. The tuning path also follows the lock voltage, so at ff bins 0 and 1, which lock low on bands 0 and 1 (0.32 to 0.33 V), have less tuning-path jitter than bin 2, which locks at 0.439 V on band 1. Bin 0 is the worst bin for every path at tt and ss, and at ff for the band path and the ring's own devices, while bin 2 is the worst there for the tuning path and both paths together (1.262 against 1.260 ps at bin 0).

Kvco/N at the window check's edges on the two bands that the window check can choose between, for bins 0 and 6 (MHz/V, at 0.40, 0.50 and 0.60 VDD):

| Corner, bin | lower candidate | upper candidate |
|---|---|---|
| tt, bin 0 | 139, 174, 210 (band 4) | 150, 187, 225 (band 5) |
| tt, bin 6 | 141, 171, 201 (band 10) | 146, 176, 206 (band 11) |
| ss, bin 0 | 125, 153, 181 (band 7) | 139, 168, 197 (band 8) |
| ss, bin 6 | 114, 132, 150 (band 15) | none above band 15 |
| ff, bin 0 | 116, 144, 172 (band 0) | 136, 167, 199 (band 1) |
| ff, bin 6 | 141, 170, 199 (band 5) | 151, 181, 212 (band 6) |

On one band Kvco/N still rises by a third to a half from 0.40 to 0.60 VDD, since the tuning law was not changed in this work. The tuning curves at typical are in `doc/plots/vco_tuning_tt.png`, drawn by `benches/plot_vco.py` from the bench's command log.

## Band range over mismatch

| Seed | tt band 0 at 0.40 VDD | tt band 15 at 0.60 VDD | ss band 0 | ss band 15 | ff band 0 | ff band 15 |
|---|---|---|---|---|---|---|
| nominal | 2.444 | 6.296 | 2.159 | 4.881 | 3.204 | 8.643 |
| 11 | 2.147 | 6.099 | 2.056 | 4.750 | 2.695 | 8.369 |
| 23 | 2.299 | 6.501 | 2.254 | 5.010 | 2.794 | 8.929 |
| 37 | 2.448 | 6.567 | 2.219 | 5.056 | 3.078 | 9.017 |
| 41 | 2.127 | 6.074 | 2.003 | 4.727 | 2.663 | 8.340 |
| 59 | 2.449 | 6.290 | 2.166 | 4.885 | 3.194 | 8.619 |

Frequencies are in GHz. Every run oscillated steadily after 4 ns.

| Seed | tt band 0 current | tt band 15 current | ss band 0 | ss band 15 | ff band 0 | ff band 15 |
|---|---|---|---|---|---|---|
| 11 | 1.9 | 2.4 | 1.6 | 2.2 | 2.1 | 2.4 |
| 23 | -3.9 | -5.1 | -3.9 | -4.8 | -3.5 | -4.8 |
| 37 | -3.4 | -2.4 | -3.0 | -2.6 | -3.7 | -2.1 |
| 41 | -11.3 | -8.2 | -9.3 | -6.9 | -12.4 | -8.8 |
| 59 | -3.4 | -1.5 | -2.6 | -1.1 | -4.1 | -1.8 |
| sigma | 5.84 | 4.62 | 4.90 | 4.09 | 6.34 | 4.78 |

Band currents are departures from nominal in percent. The nominal band current is 466 uA at band 0 and 1496 uA at band 15 at typical.

The contribution of each device of the first sizing (2-fin reference, chain of 8 to 75 fins, 56-fin diodes) was found at typical and band 15 by offsetting that device alone by one sigma of its threshold (20 mV over the root of its fin count) in an operating point of `band_dac` into the ring's band-device copies, with the copies' drains at 0.78 and 0.22 VDD. These runs were made on edited copies of the cell netlist and are not part of the bench.

| Device | Fins | Change of band current for one sigma (%) |
|---|---|---|
| N9, reference | 2 | 2.5 |
| N10, its diode | 8 | -6.5 |
| N11, into the sum stage | 9 | 6.9 |
| N14, sum diode | 40 | -4.6 |
| N15, N16, N17, fine stage | 20, 2, 4 | 5.3, 1.8, 2.5 |
| N18, fine diode | 20 | -7.8 |
| N19, N20, middle stage | 20, 8 | 5.9, 3.8 |
| N21, middle diode | 30 | -5.1 |
| N22, N23, output stage | 75, 75 | 1.7, 1.7 |
| N24, footer diode | 56 | -3.3 |
| N25, N26, header copy and diode | 56, 56 | 1.6, -1.2 |
| ring band headers, all four | 448 | 0.5 |
| ring band footers, all four | 448 | 0.7 |
| root sum of squares | | 17.6 |

In the first sizing no mirror of the chain met its share. The mirrors ran at 2 to 5 uA a fin with gm/I of 9 to 17 per volt, and the footer diode copied into the ring's footers at 1:8, which alone gave 3.3%.

## Divider at the ring's maximum

The run of band 15 with vctrl at VDD also places the divider at ratio 19 behind the buffer's outp, and the margin run places a second one behind a buffer driven by ramps at 1.1 times that frequency. The load inverters stay on both outputs, so the buffer carries more than it will in the loop. Each divider has its own supply, which ramps up from zero together with its ratio and restart inputs, and it leaves restart 2 ns into the run behind the ring and 1 ns into the margin run. The bench takes the first three fb periods after the restart. Each is divided by the clock period at the divider's pin, measured over the 19 clock cycles that follow the fb edge at its start, so a ring that is still settling does not shift the count. A period more than a quarter cycle from 19 is a miscount, and `divider_errors_at_max` sums the miscounts of both runs. A lost fb edge, a failed measurement or a run that stops short ends the bench with an error.

## Open items

- The band current misses 1.5% sigma by three to four times, and with it band 15 over the seeds at ss. Sizing and degeneration in the chain leave about 5% to 6% (attempts below), so the next design has to degenerate the ring's band devices, with matched resistors under the band diodes, or carry the full-scale trim of the band current that the plan allows. A trim needs control bits on the `vco` block and a step in the sequencer.
- The band path at bins 0 to 2 at ff gives 1.01 to 1.12 ps, above the plan's share of 1.0 ps for the filtered band path, though the total bias jitter (at most 1.26 ps) meets its 1.5 ps.
- On the nominal die the range misses the plan's edges by a little: band 15 at 0.60 VDD reaches 4.881 GHz at ss against 4.90 GHz, and band 0 at 0.40 VDD reaches 3.204 GHz at ff against 3.15 GHz. A common scale of the band current moves the two edges at different rates, so one of them is missed whatever the scale (see the design failure "Band 15 short at ss on the nominal die").
- The stages' common nodes keep a die out of the common-mode latch, but with seeds 11, 23 and 41 at typical the stage outputs' mean levels still sit 45 to 73 mV apart, and band 0 with seeds 11 and 41 runs 12% to 13% below nominal. The seed runs report only the frequency, not this spread. The 10 kOhm resistors' own noise is not in the bias jitter estimate.

## Band current under mismatch

Every band of a die takes its current from one chain in `band_dac`: the reference N9, the mirrors N10 to N11, N14 to N15 to N17, N18 to N19 and N20, and N21 to N22 and N23, then the footer diode N24, its copy N25 into the header diode N26, and the ring's band footers and headers, which copy the two diodes. Its spread is the root mean square over the five named seeds of the band current's departure from nominal. To find the stages that set it, the bench's band-current deck (then written by `band_current_deck` in the bench script, now `benches/vco/band_current.sp`) was run as operating points with the seeded offsets kept on one group of devices and taken off all others, with the copies' drains held at 0.495 and 0.16 V at ss and 0.565 and 0.162 V at ff. Every figure in the first three tables comes from the schematic through these operating points.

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

The range, overlap, divider, jitter and settling rows are met at all three corners, and the power at tt is within 2.0 mW. The band current's spread and band 15 at 0.60 VDD over the seeds at ss (4.67 GHz against 4.75) are still missed, and the band step stays above 0.4 of a span, most at ss. Band 0 at 0.40 VDD over the seeds at ff is now met (3.09 GHz, the nominal run). At ss the rings of seeds 11, 23 and 41 at band 0 and 0.40 VDD stopped or drifted, with the first sizing as well (the bench's `seed_frequency` run on both), and at tt seed 23 stopped. The band DAC was not the cause (see the design failure "Ring lost at band 0 under mismatch"), and these runs predate the stages' common nodes.

## Design failures

**Common-mode latch at power-up.** Powered up from zero in the logic's reset state at ss, 0.665 V and 125 C, the ring did not oscillate: both outputs of stages 1 and 3 sat 15 mV below their stage's top node and both of stages 2 and 4 near their bottom node, with `vctrl` at `vmid`. This is the common-mode latch of the even ring that the stages' common nodes had removed under mismatch at band 0, entered here from the symmetric start. With its outputs pinned near the starved top or bottom node, the main devices of a stage sit in triode and the differential gain around the ring is far below one, so a kick of 20 fC dies out and no band code frees it. At ff and 125 C the same start latched at band 8 and band 15 of setting 0. The benches had missed it because every ring deck starts from an `.ic` with stages 1 and 2 apart. Four mends were run with the power-up deck on edited copies of the cell netlist, at ss and 125 C on band 0 and at ff on bands 8 and 15 of setting 0. A cross-coupled pair of 48 or 64 fins in every stage started the ring but slowed it by 13% to 25%. A 64-fin or 128-fin pair in stage 1 alone did not start it. Two 2-fin stacks that pulled one output of stage 1 towards the other rail while both outputs sat together did not start it at ss and 125 C, since each stack turns itself off as that output moves. A 1-fin rvt cross-coupled pair on the rails in every stage started every case, slowing the running ring by 2.2% at tt (band 10 of setting 4), 3.9% at ff and 4.4% at ss and 125 C. With that pair on the same edited copy (without its junction areas), the power-up deck oscillated at tt, ss, ff and the five crossings on bands 0, 8 and 15 of setting 0 and bands 0 and 15 of setting 7, 40 runs in all. The ring now has the pair, and the power-up deck is a bench of its own with two rows.

**Sixteen bands at the moved corners.** With the slow corner cold and the fast corner hot, the ring without a full-scale setting ran band 0 at 0.30 VDD at 3.87 GHz at ff, so bin 0 had no band, and band 15 at 0.60 VDD at 4.72 GHz at ss, so bin 6 asked for band 16. Between the two corners one band code moves band 15 by 1.8 times and band 0 by 2.4 times. A scan of the band current on edited copies of the cell netlist, with the sum diode and the tuning diode resized together, put band 15 at mid-supply above 5.00 GHz at ss only from 1.2 times the earlier current and under 6.0 GHz at ff only up to 0.51 times, so four settings 19% apart (1.69 times) could not serve even the nominal die. `band_range` has three bits, eight settings 1.2 times apart, from 0.42 to 1.51 times the earlier current.

**Switch noise on the tuning diode's segments.** The first sizing switched the tuning diode's `band_range` segments at their gates, through a 1-fin transmission gate, as the band path does. The gate's channel resistance then drives each segment's gate, so its thermal noise reaches the ring's tuning headers with the segment's gm, and the tuning path has no filter. The tuning path gave 1.19 ps at tt, 1.03 ps at ss and 1.27 ps at ff against 0.77 to 0.80 ps before, and `bias_jitter` reached 1.52 ps at ff. The segments' gates now sit on `vtp` and each segment has a PMOS switch of four times its fins in its source, as the tuning transconductor's segments do. The tuning path fell to 0.76 to 0.77 ps and the bias jitter to 1.00 to 1.12 ps. The band path's segments keep their gate switches, since the band filter's pole at 6.5 kHz removes their noise.

**Divider at the highest setting at ss.** Band 15 of setting 7 with `vctrl` at VDD runs at 6.82 GHz at ss and -40 C. With lvt devices in its `div23` cells the divider counted right there, but behind a buffer driven at 7.51 GHz it counted 20 in place of 19 (3 miscounts in 3 periods), and it counted right up to about 7.2 GHz (runs of `benches/vco/divider.sp` at 7.00, 7.25 and 7.51 GHz). Before the corners moved the ring's maximum at ss was 5.35 GHz. The TSPC cells' 1- and 2-fin lvt devices are slowest cold at 0.665 V. The two `div23` cells now use slvt devices of the same fins, and the divider counts 19 at 7.51 GHz and at 8.0 GHz at ss. The restart and hand-over benches give the same figures as with lvt cells at tt, ss and ff (their first edges are set by `div_ctrl`), and the ratio deck counts right at every ratio at ss and ff.

**Band current over mismatch.** On the first sizing the five named seeds moved the band current by 17% to 21% sigma, which moves band 15 at 0.60 VDD at ss from 4.51 GHz to above 5.5 GHz. The cause is the chain of small mirrors in weak to moderate inversion between a 2-fin reference and the ring (table above). Three sizings were tried on edited copies of the cell netlist, each with the per-device offsets at typical and band 15, and none was carried into the schematic:

- Every chain mirror (N10 to N23) at eight times its fins, with the same reference: 11.3%, and the band current rose by 26% because the reference's drain moved. At sixteen times: 9.1%. In weak inversion gm/I rises as the fins grow, so the error falls much more slowly than the root of the fin count.
- Every chain mirror at four times its fins with a source resistor of 240 kOhm over its fin count (about 0.1 V at its current): 6.4%. The footer diode's 1:8 copy into the ring (4.0%) and the header copy (1.9%) are then the largest terms, and neither can be degenerated without costing the ring's headroom.
- The reference at 16 fins and the chain at eight times its fins, so that every chain current grew eight times: 1.8%, since the mirrors and the footer diode then run in strong inversion. The current into the ring's band devices grew from 1.5 to 5.7 mA, far beyond the 2.0 mW budget, so this shows only that the chain's currents, not its fins, set its error.

These three runs were per-device estimates at typical. The sizings of the section on the band current under mismatch were then run over the seeds at ss and ff, and the third of them is the design.

**Ring lost at band 0 under mismatch.** With seed 23 at typical, and seeds 11, 23 and 41 at ss, the ring at band 0 and 0.40 VDD did not hold its oscillation, and with seeds 11 and 41 at typical band 0 ran about 18% below nominal while the band current moved by only +2% and -11%. The runs below are the bench's seeded deck (`frequency_deck` with the seed) for 20 ns at a 5 ps step, with every node of the ring saved, on the schematic. With seed 23 at typical the period first grew from 413 to 460 ps and then fell to 314 ps as the swing shrank, and after 10 ns every stage held still with both outputs equal: about 0.54 V at stages 1 and 3 and 0.23 to 0.26 V at stages 2 and 4. In common mode every stage inverts and the crossing changes nothing, so the four stages form an even ring, which has two stable latched states. The ring had moved from its differential mode into that common-mode latch.

The offsets that push it there are those of each stage's own header against its footer. Each group of devices was given its seeded offsets alone, with seed 23 at typical and seed 11 at ss:

| Devices with their offsets | tt, seed 23 | ss, seed 11 |
|---|---|---|
| all | stops | stops |
| the ring's band and tuning headers and footers | stops | stops |
| the ring's band headers and footers (112 fins) | stops | stops |
| the ring's tuning headers and footers (24 fins) | runs, stage outputs 21 mV apart | runs, 24 mV apart |
| the ring's inverters, or its cross-coupled pairs | runs, no split | runs, no split |
| `band_dac` | runs, no split | runs, all stages 57 mV low |
| buffer, loads and drivers | runs, no split | runs, no split |

The offsets of `band_dac` move `vbp` against `vbn` for all four stages at once, which shifts the ring's common mode as a whole and does no harm. Only an offset that differs from stage to stage drives the alternate stages apart. A stage whose header outdrives its footer by a few percent must lose the difference in the output resistance of both, which moves its top, bottom and output levels, and the next stage inverts that shift. Seed 23 has band header offsets of 1.8, 0.3, 1.9 and 5.5 mV and band footer offsets of -2.0, 0.4, -1.2 and 2.8 mV on stages 1 to 4, within 3 sigma of the 112-fin devices. The split is largest at band 0, where the devices run in weak inversion and a millivolt moves the current most. The seeds that only slowed (11 and 41 at typical) sat part of the way into the same state, with stage outputs 80 to 90 mV apart.

Four kinds of change were tried on edited copies of the cell netlist, each on the five seeds and the nominal run at band 0 and 0.40 VDD at tt and ss:

| Change | nominal tt (GHz) | tt seeds that stop or drift | ss seeds that stop or drift | band 0 at 0.30 VDD at ff (GHz) |
|---|---|---|---|---|
| none | 2.357 | 23 | 11, 23, 41 | 3.021 |
| cross-coupled pairs at 48 fins | 2.050 | none | 11, 23 | not run |
| cross-coupled pairs at 64 fins | 1.845 | none | 11, 23 | not run |
| tops and bottoms of the four stages joined directly | 5.6 | none | none | not run |
| each top and bottom to a common node through 2 kOhm | 2.750 | none | none | not run |
| through 5 kOhm | 2.527 | none | none | 3.243 |
| through 10 kOhm (kept) | 2.444 | none | none | 3.135 |
| through 15 kOhm | 2.416 | none | seed 23 drifts by 0.7% after the bench's window | 3.098 |
| through 20 kOhm | 2.401 | none | 23 | not run |
| through 30 kOhm | 2.387 | none | 11, 23 | not run |

Larger cross-coupled pairs slow the ring and still let it latch at ss, so they are not the cause. Joining the stages directly removes every stage's own imbalance but lets each stage draw its switching charge from the others, which more than doubles the frequency. A resistor from each stage's top and bottom to nodes shared by the four stages carries the few microamperes of a stage's imbalance at DC, while the stage's own node still swings at the ring frequency. The share of switching charge that the resistors still pass raises band 0 by 17% at 2 kOhm and by 3.7% at 10 kOhm at typical, and by less at high bands (band 15 at 0.70 VDD rose by 1% at ss). 5 kOhm put band 0 at 0.40 VDD at ff at 3.31 GHz, above the specification's 3.25 GHz, and 15 kOhm or more came within a few percent of latching at ss with seed 23. 10 kOhm was kept. The resistors carry no DC current in the nominal ring, so the power is unchanged. Their noise is not in the bias jitter estimate, which covers the bias paths and the ring's own headers and footers, since a current that one stage passes to another leaves the ring's total current unchanged.

With the kept design the bench (`signoff sim signoff/pll.toml vco --corner CORNER`, schematic) gives `seed_rings_stopped` = 0 at tt, ss and ff, and every row that it met before is still met (table in Results). Stage outputs still sit 45 to 73 mV apart with seeds 11, 23 and 41 at typical, and band 0 with seeds 11 and 41 stays 12% and 13% below nominal there while the band current moves by +1.9% and -11.3%, so with seed 11 the whole drop comes from the split. The bench reads no common-mode level, so that split is seen only in these runs.

**Start-up under mismatch.** With seeds 11 and 37 the ring at band 0 took 3 to 4 ns to settle, and a measurement after 1.5 ns drifted by 0.5% to 0.9%. The seed runs measure after 4 ns.

**Seed runs over the bench's budget.** Five tuning points a band and ten seed runs took the bench to 3.1e7 device-points at ss against 2.5e7. Each tuning point's stop and step were then made to follow the band below at the same point, rather than the slowest and the fastest point of the band, which left 2.8e7 at typical. Measuring the tuning points after 1 ns instead of 1.5 ns, with the drift checked over three cycles instead of five, left 2.54e7 at ss. The step of each point now follows the band below with a 10% guard instead of 25%, which still gives at least 50 steps a cycle, since adjacent bands lie within 10% of each other, and the longest step is 5 ps instead of 4 ps, which gives 100 steps a cycle at 2 GHz. The drift check holds every point to 0.5%, and with the earlier timing the first and the next five cycles differed by less than 0.004%.

**Sized on a netlist without junction areas.** The first sizing used a hand-written copy of the cells without the junction areas that the netlist build adds, where the ring ran about 40% faster at a given current. On the cell netlist band 15 reached 3.7 GHz at 0.5 VDD instead of 5.3 GHz. The sizes were then set on the built cell netlist.

**Mirror chain at full current.** With the old chain's ratios carrying the whole band current, the DAC drew 0.88 mA at band 15, 0.33 mA of it in the reference, sum, fine and middle stages. The chain now runs at the reference's level, and the output stage multiplies the middle stage's current by 2.5.

**Band range short at the corners.** Band steps of 6% of the unit (weights 1.06, 1.25 and 1.55) left band 15 at 0.7 VDD at 4.5 GHz at ss while band 0 at 0.3 VDD was at 3.4 GHz at ff, because the PMOS reference spreads by about 1.5 from ss to ff. The weights are back at steps of 10% of the unit, 1.4 and 2.0.

**Band 15 short at ss on the nominal die.** Before the stages' common nodes were added, band 15 at 0.60 VDD reached 4.830 GHz at ss against the plan's 4.90 GHz, while band 0 at 0.40 VDD at ff sat at 3.091 GHz, 1.9% below its 3.15 GHz. The two edges kept a ratio of 1.563 against the 1.556 that both need, so a common scale of the band current looked enough. N11 at 146 fins in place of 142 (2.8% more band current) gave 4.886 GHz at ss and 3.149 GHz at ff, from tuning runs at those two points alone on an edited copy of the cells. Band 15 at ss follows its current at about 0.4 of the rate at which band 0 follows it at ff, because the ring at ss, 125 C and 0.665 V is near the end of its current range, so the ratio fell to 1.552 and no common scale meets both edges. N11 stays at 142 fins. The common nodes then moved band 0 at ff up by 3.7% and band 15 at ss by 1.1%, to 3.204 and 4.881 GHz, a ratio of 1.523. A wider band range at ss needs more tuning gain at the window's top or faster stages at ss, both of which the band step row already trades against (see "Band range short at the corners" and "Band step above 0.4 of a span").

**Header filter too slow at ss.** With 12 pF, and 10 pF after it, `vbp` was still 26% of a two-band step from its final value when a 24 ns bypass ended at ss. The header diode follows the footer diode through N25 and settles after it. The capacitors are now 7 pF, the bypass switches 64 fins and the bypass 28 ns.

**Filter resistor noise at ff.** With 1.5 MOhm and 7 pF, the band path gave 1.44 ps at ff against 0.98 ps at typical, most of it between 100 kHz and 10 MHz, where the resistors' noise on the capacitors falls as 1/(R C^2 f^2). The resistors are now 3.5 MOhm, which also moves the pole to 6.5 kHz.

**Kvco/N between bins 0 and 6.** The tuning weights fitted to the band weights (a unit of 5 fins and 1, 2, 4, 9) gave 1.24 at typical at the band nearest mid-supply, and give about 1.0 at the sequencer's band. A unit of 4 fins with a diode of 56 fins gave 1.02 at typical, but Kvco rose to 3.4 GHz/V at 4.75 GHz, the tuning path to 0.72 ps and the largest band step to 0.47 of a span, so the first weights were kept.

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
