# wasabi-relock

wasabi-relock is the clock-multiplier PLL of a DRAM PHY, designed at transistor level on the ASAP7
predictive FinFET kit. It multiplies a 250 MHz reference by N = 13 to 19, one step per speed bin,
to 3.25 to 4.75 GHz, and relocks within microseconds after a change of speed bin, helped by a
frequency-locked loop (FLL) after Ueno, Asai and Amemiya. A duty-cycle corrector follows the loop.

```
            +--------------------------- control logic (ref_clk) ---------------------------+
            | band  hold  fll_en  cp_en  div_rst  n                fll_sign                  |
            +-----------------------------------------------------------------------------+
ref_clk --+--> PFD --up/dn--> pump --+--> filter (R, C1, C2) --> vctrl --> ring, band DAC --> CML-to-CMOS --+--> clk
          |     ^                    |                            ^                                          |
          +--> /2 --> F2I --+        |                            |                                          |
          |                 +--> comparator --> vctrl, fll_sign --+                                          |
          |   fb --> /2 --> F2I --+                                                                         |
          |     ^                                                                                           |
          +-----+------------------------ divider (TSPC 2/3 cells, 8 to 31) <-------------------------------+
```

## Results

Every figure below comes from the schematic (no layout exists), from the bench named in the
table, in the full CI run of commit e061cc7 (`signoff run signoff/pll.toml`, recorded under Using
it), at tt (0.70 V, 25 C), ss (0.665 V, -40 C) and ff (0.735 V, 125 C). The bias jitter is an estimate from `.noise` and the ring's measured sensitivity, the worst
of the seven speed bins, and no random-jitter figure of the whole loop exists yet. Rows marked
pending are missed, or give no figure, and stand on `signoff/pending` with their reasons. Rows of
the `model` bench come from the loop model with the blocks measured on the schematic at that
corner. `make crossings` runs each block's shortest bench at the
crossings of the ranges (`doc/notes/crossings.md`).

| Row of the specification | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| band_range setting that the pick keeps on the nominal die | | 4 | 6 | 0 | `vco` |
| range_low, band 0 of setting 0 at 0.30 VDD (GHz) | at most 3.25 | 1.28 | 0.83 | 2.31 | `vco` |
| range_high, band 15 of setting 7 at 0.70 VDD (GHz) | at least 4.75 | 8.16 | 6.37 | 10.41 | `vco` |
| band_overlap, least over the eight settings (%) | at least 20 | 52.5 | 53.2 | 41.2 | `vco` |
| vco_range_pick (own row), band 15 at mid-supply on the kept setting, nominal and seeds (GHz) | at most 6.0 | 5.50 | 5.61 | 5.48 | `vco` |
| vco_band_ratio (own row), band 15 at 0.60 VDD over band 0 at 0.40 VDD, least over the settings | at least 2.05 at 125 C | 2.50 | 2.77 | 2.13 | `vco` |
| divider_at_ring_max (own row), miscounts at band 15 of setting 7 at VDD and 1.1 times | 0 | 0 | 0 | 0 | `vco` |
| bias_jitter (own row), both bias paths, worst speed bin, estimate (ps) | at most 1.5 | 1.09 | 1.11 | 1.25 | `vco` |
| band_settling (own row), two-band step (ns) | at most 32 | 8.7 | 10.1 | 9.0 | `vco` |
| vco_seed_band15 (own row), band 15 at 0.60 VDD on each die's setting, least over five seeds (GHz) | at least 4.75 | 5.24 | 5.41 | 5.36 | `vco` |
| vco_seed_band0 (own row), band 0 at 0.40 VDD on each die's setting, greatest over five seeds (GHz) | at most 3.25 | 2.18 | 2.03 | 2.46 | `vco` |
| vco_seed_oscillation (own row), seed runs with no steady ring | 0 | 0 | 0 | 0 | `vco` |
| ring_power_up_frequency and ring_power_up_swing (own rows), ring 130 to 150 ns after a supply ramp from zero in the reset state (GHz, VDD peak-to-peak) | at least 0.5, 0.5 | 1.36, 1.32 | 0.87, 1.59 | 2.41, 0.95 | `power_up` |
| vco_band_current_sigma (own row), over five seeds (%) | at most 1.5 | 5.69, pending | 6.55, pending | 5.65, pending | `vco` |
| vco_band_step (own row), largest step over a band's span on the kept setting | at most 0.4 | 0.475, pending | 0.463, pending | 0.525, pending | `vco` |
| vco_band15_ss (own row), band 15 of setting 7 at 0.70 VDD (GHz) | at least 5.00 | 8.16 | 6.37 | 10.41 | `vco` |
| vco_band15_check_hi (own row), band 15 at 0.60 VDD on the kept setting (GHz) | at least 4.90 | 5.73 | 5.41 | 5.37 | `vco` |
| vco_band0_check_lo (own row), band 0 at 0.40 VDD on the kept setting (GHz) | at most 3.15 | 2.17 | 1.92 | 2.36 | `vco` |
| static_phase, worst of nominal and five seeds at codes 0, 31 and 63, at the lock voltage of N = 19 (ps) | at most 15 | 4.97 | 8.51 | 4.78 | `pump` |
| reference_spur (dBc) | at most -35 | -86.7 | -85.6 | -87.6 | `pump` |
| pump_match_window and pump_match_sigma (own rows) (%) | at most 3 | 0.16, 2.37 | 0.06, 2.69 | 1.24, 2.24 | `pump` |
| fll_offset_before (own row), worst of five seeds at the middle code (%) | at most 30 | 1.70 | 2.55 | 2.40 | `fll`, each seed's trim run |
| fll_offset_after (own row), worst of five seeds after the sequencer's search (%) | at most 0.5 | 0.26 | 0.22 | 0.33 | `fll`, trim through the strobed latch |
| fll_lock_tt and fll_lock, mean error of the worst lock run once settled (%) | at most 2 | 0.42 | 0.49 | 0.42 | `fll`, both sides on the fitted ring, and at tt the slower side on transistors |
| fll_trim_carry_min and fll_trim_carry_max (own rows), step at a carry (LSB) | 0.5 to 1.5 | 0.99 to 1.00 | 0.99 to 1.00 | 1.00 to 1.00 | `trim_bank` |
| fll_handover_tt and fll_handover (own rows), mean error and C1's ripple share (%) | at most 0.5 | 0.42, 0.44 | 0.50 | 0.43 | `fll` |
| fll_power (own row) (uW) | at most 300 | 127 | 134 | 170 | `fll` |
| restart_phase_min and restart_phase_max (own rows), first feedback edge after a reference edge (ns) | 0.1 to 0.5 | 0.117 to 0.475 | 0.125 to 0.482 | 0.110 to 0.467 | `divider` |
| handover_up_pulse (own row), first up pulse after the hand-over's release, bin 0 (ns) | at most 0.6 | 0.518 | 0.532 | 0.508 | `handover` |
| lock_start, phase error at the start (ps) | at least 100 | 122.3 | 117.7 | 126.8 | `loop`, settling run |
| lock_tt and lock, peak-to-peak phase error, last 20 cycles (ps) | at most 10 | 0.72 | 5.96 | 0.21 | `loop`, settling run |
| lock_count, miscounted cycles | 0 | 0 | 0 | 0 | `loop`, ten transistor cycles |
| model_agreement, worst of the settling and ten-cycle runs (%) | at most 20 | 15.85 | 17.04 | 14.82 | `loop`, model against the transistor runs |
| lock_correction (own row), runs of the wrong sign | 0 | 0 | 0 | 0 | `loop`, settling run (late start) and ten transistor cycles (early start) |
| power, without the corrector (mW) | at most 20 with it | 2.15 | 1.88 | 2.49 | `loop`, ten transistor cycles |
| bandwidth_low, least over every bin, band and half through the one table (MHz) | at least 5 | 5.43 | 4.98, pending | 4.83, pending | `model`, loop model |
| bandwidth_high, greatest over the same cases (MHz) | at most 8 | 7.83 | 8.36, pending | 6.46 | `model`, loop model |
| phase_margin, least over the same cases (deg) | at least 55 | 63.6 | 61.4 | 62.5 | `model`, loop model |
| relock, worst of the 42 bin changes with 0.5% residue of either sign (us) | at most 2 | 1.64 | 1.87 | 1.48 | `model`, logic closed around the model |
| cold_start, reset release to lock, stretch (us) | at most 3 | 3.73 | 3.97 | 3.58 | `model`, logic closed around the model |
| lock_sampler_flags and lock_sampler_clean (own rows), cycles unflagged at 50 ps and flagged at 20 ps | 0 | 0, 0 | 0, 0 | 0, 0 | `sampler` |
| monitor_low, monitor_high and monitor_half (own rows), trip point less 0.40, 0.60 and 0.50 VDD (mV) | within 10 | -3.5, -5.5, 0.5 | -3.5, -4.5, 5.5 | -4.5, -6.5, -10.5 pending | `monitor` |
| logic_bench and logic_cases, failed checks and cases | 0, at least 6 | 0, 15 | | | `logic`, logic closed around the model's plant |
| logic_reset, outputs unknown after reset | 0 | 0 | | | `reset`, Icarus |

The ring's bias is split in two paths. The band current comes from a 16-fin PMOS at full drive
through a chain of mirrors degenerated by resistors of one kind, is filtered by 3.5 MOhm and 7 pF
on each of its nodes outside the loop, and is bypassed by `band_fast` for 28 ns after each band
change. Its spread over the named seeds fell from 17% to 21% sigma to 4.9% to 6.3%, which is still
three to four times the 1.5% allowed, because the band diodes and the ring's band devices carry no
degeneration. The tuning current from `vctrl` reaches its own header and footer segments in every
stage, scaled with the band. Each stage's top and bottom join nodes common to the four stages
through 10 kOhm, so that an offset between a stage's band header and footer can't latch the
ring's common mode, and a cross-coupled pair of 1-fin rvt devices on the rails splits any stage
whose outputs sit together, so the ring can't hold that latch after power-up either. A 3-bit full-scale setting, `band_range`, scales the band and tuning currents
together by about 1.2 a step over eight steps, because between the slow and cold corner and the
fast and hot one a band code moves the ring by 1.8 to 2.4 times, more than sixteen bands can fold.
The logic picks the setting at cold start by reads of band 15 and band 0 at mid-supply
(`model/band_choice.pick_range`), and then the band of each speed bin by the search at mid-supply
and the window check (`model/band_choice.choose`). Every bench takes the setting and the band
from these two rules; on the nominal die they keep setting 4 at tt, 6 at ss and 0 at ff.

The pump current follows a 6-bit code, `icp[5:0]`, 10 uA to 44 uA at typical in equal steps from a
resistor of the filter's kind, so Icp·R holds over corners. The code is taken from the band, the
speed bin and the half of the window where the filter's C1 node sits, from one table of the logic
with no corner (`model/pump_codes.toml`, `rtl/pump_codes.svh`), which `make pump-table` fills from
the model bench's plant files of tt, ss and ff. Through it the loop model holds 5 to 8 MHz at tt
but not at ss and ff, because Kvco/N of one key differs by about 1.8 times between the corners and
rises 45% within a half-window at ss (pending rows bandwidth_low and bandwidth_high). The pump's sources and sinks are degenerated for 2% sigma a pair, with legs
switched by the two top bits, and steer their idle current into a node buffered to `vctrl`. The
FLL's converters and comparator mirror are degenerated by resistors and trimmed by an 8-bit
capacitor bank (`fll_trim`, steps of 0.41 fF with a dummy switch beside each bit), which the
sequencer searches on the latched sign, most significant bit first, with reads of 8 settling and
24 integrating cycles. The sign latch has 32 fins a side and compares the comparator's output
with the level it had when its reset was released. The FLL's output reaches `vctrl` through a
T-switch whose middle node follows `vctrl` while it is off, and the copy of each converter's
current is filtered at 40 MHz, which cuts the triangle on `vctrl` while the FLL holds it about
three times. The divider holds the state that it enters on an output edge, so that its first
feedback edge after a release on a reference edge lands 0.1 to 0.5 ns after the next one. Each
block's note in `doc/notes/` gives its design, its results with their runs, and its design
failures.

The loop bench's settling run uses a behavioural ring and divider fitted at the corner, and its ten
transistor cycles every block on transistors, with the FLL held open. The model predicts both
runs from each run's own starting state (phase error, `vctrl` and C1), with the corner's measured
ring gain, detector gain near zero phase and loop delay, and the agreement is the worst gap as a
share of the run's own peak phase error. A model with C1 doubled or R 40% high fails it at every
corner (loop note). `make lock-full` runs the whole loop on transistors at typical outside CI, and it
was not run on this design.

Every bench prints the device-points that it spent (BSIM-CMG devices times time points). At about
18 us of CPU each, the plan's budget is 1e9 for the whole `signoff run`, no ngspice run above
5e7, and a share for each bench.

| Bench | Device-points a corner (tt, ss, ff) | CPU a corner (s, user and system) |
|---|---|---|
| `vco` | 7.77e7, 9.16e7, 7.29e7 | 1,713, 1,915, 1,557 |
| `power_up` | 6.06e6 | not printed |
| `divider` | 3.78e6 (restart) and 1.79e6 (`handover`) | not printed |
| `pump` | 1.42e7, 1.42e7, 1.50e7, and as much again for its fault | 209 to 289 |
| `fll` | 1.81e8, 1.36e8, 1.27e8 | 4,230, 3,011, 2,880 |
| `trim_bank` | none (small-signal runs only) | under 1 |
| `loop` | 5.35e7 | 919 to 1,068 |
| `model` | 3.54e7, 3.66e7, 3.47e7, and as much again for its fault | 612 to 761 |
| `sampler`, `monitor` | 4.71e6, 3.83e6 | 42 to 60 |
| `logic`, `reset` | none (logic simulation) | about 70 in all |

The figures of this table come from the full CI run of e061cc7 under Using it, about 1.23e9
device-points in all with the faults, over the plan's 1e9 (pending `ci_device_points`). The
`vco`, `fll`, `pump`, `loop` and `divider` benches and the model bench's fault are over their shares and
stand on the pending list: the `vco` bench measures every band of all eight `band_range` settings
at the window's ends for the overlap row and each named seed's own pick, the `fll` bench runs the
five seeds' trim and a search read of 32 cycles on the ring, the lock sampler inside the detector
block adds to the `pump` and `loop` benches, and the fault reruns the whole model bench.

The control logic (`rtl/pll_ctrl.sv`) runs the trim, the pick of `band_range`, the band search,
the FLL, the window check, the hand-over, lock and loss, the narrowed relock and the background
trim. The `model` bench measures the blocks at its corner and closes the logic around the model
in cocotb for the relock and cold-start figures; the `logic` bench runs fifteen cases against the
committed plant files, and the `reset` bench checks the outputs after reset in Icarus. The
remaining rows of the specification (random jitter, duty cycle, power with the corrector, and the
logic's flow) wait for parts that are not built yet.
Each stands in `signoff/pending` with its reason, together with the rows of the project's own and
the figures of the plan that are still missed, and CI prints that list.

## Using it

The project needs ngspice 45 with the OSDI BSIM-CMG model of the kit, xschem, Icarus Verilog 13,
Python 3 with cocotb 2.1 (installed from `requirements.txt`) and the sign-off command `signoff`, which judges every figure against the specification. The last line
of a `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make tt` | installs the Python packages, netlists the cells and runs every bench at the typical corner in one `signoff sim` call, side by side (the main job) |
| `make test` | installs the Python packages, netlists the cells, runs the project's tests and then `signoff run signoff/pll.toml` |
| `make lock-full` | the whole loop on transistors at typical, outside CI |
| `make pump-code` | prints, for each corner apart, the pump code that centres each bin, band and window half against the loop model at tt, ss and ff, outside CI |
| `make plant` | the model bench's measurement of the ring, pump, FLL and delays at tt, ss and ff, and at tt at -40 C and 125 C, written as plant files to `model/plant/`, outside CI |
| `make pump-table` | the logic's one pump table from the plant files of tt, ss and ff, written to `model/pump_codes.toml` and `rtl/pump_codes.svh` |
| `make vco-decks` | runs each plain deck of the `vco` bench (`benches/vco/`) by itself at typical with its default parameters, outside CI |
| `make fll-trim` | trims the five named seeds by the sequencer's search through the strobed sign latch and runs a band search read on the ring for each seed, at tt, ss and ff side by side, and writes the worst seed, its code and settled nodes and the read's length to `model/fll_trim.toml`, from which the `fll` bench takes the die of its lock runs and its read; outside CI, and made again after any change of the FLL's cells, since the `fll` bench fails when its own search ends on another die |
| `make divider-decks` | runs the divider's ratio, speed, power and restart decks (`benches/divider/`) at tt, ss and ff, outside CI |
| `make fll-transistor` | the FLL's lock runs from both sides with the ring and divider on transistors at tt, ss and ff, from the trim table, outside CI (results in the FLL note) |
| `make fll-decks` | runs each deck of the `fll` bench (`benches/fll/`) by itself at typical with its default parameters, outside CI |
| `make crossings` | runs the shortest bench of each block once at the crossings of the specification's ranges (ss at 125 C, ff at -40 C, ff at 0.665 V and 125 C, ss devices with R and C low and ff devices with R and C high at 0.70 V and 25 C), outside CI, and writes what signoff printed for each row to `doc/notes/crossings_runs.md` |

`make tt` prints, for each bench, one line with its figures (`name = value`), then one line for each
row of the specification and of the project at tt saying whether it is met or missed and by what
figure, and it ends with `Not a sign-off.`, since a single corner signs nothing off. Its exit status
is 0 only when every row at tt is met. While rows stand on the pending list, some of them are
missed or not measured at tt too (today `vco_band_current_sigma`, `vco_band_step`,
`random_jitter`, `power` and the rows of the logic's flow), so `signoff sim` exits 1 and make ends with `Error 1`. That is the
expected outcome until the pending rows are closed: compare the missed rows with
`signoff/pending`. The verdict of the project is the last line of `make test`, where
`SIGNOFF OPEN` means that everything that failed is on the pending list.

CI runs `.ci/run`, which calls `make test`. The full run on a clean clone of commit e061cc7 on
this machine (8 cores, empty HOME, `CI=true`) took 60 minutes 43 seconds of wall time, with
25,708 s of user and 302 s of system CPU, and about 1.23e9 device-points against the plan's 1e9.
Every failed row was on the pending list, and each of the three faults failed its row as it
must, but the verdict was SIGNOFF FAIL, because the hand-over row at ss, pending until then, was
met (0.496% against 0.5%) and its pending row had nothing under it. With that row removed, the
run of 7d7352e ended SIGNOFF OPEN (exit 0) in 57 minutes 58 seconds, with 23,664 s of user and
278 s of system CPU, every failure on the pending list and each fault failing its row. The run
is over the 30 minutes that CI aims at, and the `fll` bench at tt ends last, since its transistor
lock run starts only after its trim and read. Every ngspice run of
every bench takes a core from one pool, so no more runs go at once than the machine has cores;
`doc/notes/ci.md` gives the earlier runs.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, device symbols and the netlist script |
| `blocks/` | SPICE blocks above the leaf cells |
| `benches/` | ngspice decks and bench scripts |
| `model/` | the sampled loop model, the logic's plant, the pump table and the plant files |
| `rtl/` | the control logic in SystemVerilog and its generated pump table |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | the project's tests, with inputs in `tests/cases/` |
| `doc/` | datasheet, design review table, design notes and plots |
