# Closed loop

## Runs

The loop bench (`benches/loop_bench.py`, bench `loop`) closes the loop at one corner from the
schematics. Its decks are written by `loop_bench.py`, and every figure is computed by the pure
functions of `benches/loop_figures.py` and `benches/edges.py`, which `tests/` covers.

| Run | Blocks on transistors | Length | Purpose |
|---|---|---|---|
| ring | ring, buffer | 6.5 ns, 8 periods from 1.5 ns | `band_range` pick, band search and fit |
| pump gain | PFD, pump, filter, bias | three 1 ns cycles, feedback 15 ps early, aligned and late | the pump's gain near zero phase at the table's code |
| settle | PFD, pump, filter, bias | 230 reference cycles | settling with a behavioural ring and divider, correction sign with fb late |
| restart | every block | 5 ns, then N + 4 output cycles | the divider's first edge after its restart |
| early | every block | 5 ns and 10 reference cycles | count, correction sign with fb early, power |

The ring runs first give the `band_range` setting by the logic's pick in `model/band_choice.py`
(`pick_range`): band 15 at 0.50 VDD on three trial settings by a binary search, then band 0 at
0.50 VDD on the picked setting. On that setting the band for 4.75 GHz (N = 19, speed bin 6) is
chosen by the sequencer's rule (`choose`): a binary search at 0.5 VDD, then the window check at
0.40 and 0.60 VDD. The pick, the search and the fit share one ring deck and one cache. The
setting's three bits reach the ring through 1 kOhm with 1 fF times `wire_scale` in the ring runs
and in every run of all blocks on transistors. The bench prints each read of the pick and
`band_range_setting`, and a pick whose band 0 reads too fast (`RangeError`) or a window check
beyond band 0 or 15 (`BandError`) fails the bench after those figures. A quadratic through
those three points gives the lock voltage `vlock` and the ring's gain there, and the settling run's
behavioural ring (`benches/ring_divider_model.sp`) follows the same quadratic. Each ring point is
run once. The half of the window where `vlock` lies (`band_choice.window_half`), the band and the
speed bin pick the pump code from `model/pump_codes.toml` for the corner, which `make pump-code`
writes; a missing or garbled entry fails the bench. The pump's gain at that code is the slope of
charge per cycle against phase in the `pump` bench's own switching run, so the model takes the gain
near zero phase and never the DC current.

The settling run starts with C1 25 mV above `vlock` and the feedback edge 150 ps late. The
ten-cycle run starts at `vlock` with the feedback edge 40 ps early at the PFD's pins, so the two
runs show a correction of each sign on the transistor detector and pump. The ring runs of the fit
step at no more than 1/50 of a ring period (4.2 ps), and the restart and ten-cycle runs at 2.5 ps.
The settling run, whose ring is behavioural, steps at 5 ps at most. After the fit and the pump
gain run, the settling run goes side by side with the restart run and the ten-cycle run after it,
each in a folder of its own (`settle/`, `ten_cycles/`). Every run takes a core from the pool that
`benches/spice_run.py` shares between all benches, so no more runs go at once than the machine
has cores.

The detector block (`blocks/pfd.sp`) carries the lock sampler beside the detector. The sampler
only watches `ref`, `fb`, `up` and `dn`, and its 128 devices would take the settling run from 150
to 278 devices, 5.19e7 device-points at tt and ff, over the 5e7 that one ngspice run may spend.
The settling run therefore keeps the sampler's input devices alone (`sampler_inputs`, the
devices whose gate is one of those four nets, taken from the cell netlist), which keep its load on
the detector, and holds the sampler's outputs through 1 kOhm. The restart and ten-cycle runs keep
the whole sampler, and its current is part of the power figure.

| Figure | Run | Meaning |
|---|---|---|
| `band_range_setting` | ring | the setting that the logic's pick gives |
| `band`, `vlock_v`, `kvco_ghz_per_v` | ring | lock band, lock voltage and ring gain at 4.75 GHz |
| `window_half`, `icp_code` | ring | half of the window at `vlock` and the table's pump code |
| `detector_gain_ua` | pump gain | charge per cycle against phase near zero phase, at that code |
| `loop_delay_ps` | pump gain | mean delay from a reference edge at the detector's input to its `up` output at half the supply |
| `start_error_ps` | settle | phase error at the first reference edge |
| `wander_ps` | settle | peak-to-peak phase error over the last 20 reference cycles |
| `static_error_ps` | settle | mean phase error over the last 20 reference cycles, positive when fb is late |
| `count_errors` | early | divided periods whose count of buffer cycles is not 19, of 10 |
| `wrong_sign_runs` | settle, early | runs whose filter charge moved against the phase error, over the first pump pulse (settle) or the first three cycles (early) |
| `power_without_corrector_mw` | early | supply power of the blocks over the ten cycles, the corrector not yet built |
| `agreement_pct` | settle, early | worst of `agreement_settle_pct` and `agreement_early_pct` |
| `agreement_c1_doubled_pct`, `agreement_r_high_pct` | settle, early | the same figure for the model with C1 doubled and with R 40% high, which must miss 20% |
| `fit_offset_mv` | early | control voltage error of the fit at the transistor ring's speed before the restart |
| `device_points`, `cpu_s` | all | BSIM-CMG devices times time points, and ngspice's user and system time |
| `device_points_<run>` | each | device-points of the ring runs, the pump gain run, the settling run, the restart run (with any start that found no operating point) and the ten-cycle run |

### Model agreement

The model's agreement is taken against the runs started off lock whose detector, pump and filter
are transistors: the settling run and the ten-cycle run. `model/pll_model.py` (`step_response`)
predicts each run from that run's own starting state, read from its waveform: its first phase
error, and `vctrl` and C1 (each on its own side of the filter's resistor) 20 ps before the first
edge at the PFD. The model takes the corner's own measured figures: the ring gain at the band and
lock voltage from the fit, the detector's gain near zero phase and the loop delay from the pump
gain run, and R, C1 and C2 with the corner's `res_scale` and `cap_scale`. In the ten-cycle run
both voltages are moved by the fit's own error (`fit_offset_mv`): the voltage at which the fitted
ring runs as fast as the transistor ring did between 2 and 4.5 ns, before the restart, less the
mean `vctrl` over that time.

The model predicts the phase error at every reference edge and `vctrl` 20 ps before each cycle's
first edge, before its pump pulse. A gap in `vctrl` is taken as the drift that it gives the
feedback edge over one reference cycle (the gap times Kvco/(N·fref²), 2.85 ps a millivolt at tt).
The figure of a run is the worst gap of either kind as a share of the run's own peak phase error,
and `agreement_pct` is the worse of the two runs. The bench prints the same figure for a model with
C1 doubled and for one with R 40% high beside it.

Which run can reject C1 doubled was worked out on the model alone first: the figure as the bench
takes it, for the model with C1 doubled or R 40% high against the nominal model's own run, at
each corner's measured gains and loop delay from the bench of this note. The ten-cycle run has
11 reference edges.

| Start | Reference edges | C1 doubled (%) | R 40% high (%) |
|---|---|---|---|
| phase 40 ps early, at lock | 11 | 1.3 to 2.9 | 13.3 to 14.0 |
| 10 mV on `vctrl` and C1, phase 40 ps early | 11 | 0.7 to 1.8 | 9.3 to 12.5 |
| 10 mV on C1 alone, phase 40 ps early | 11 | 1.9 to 3.3 | 14.7 to 16.2 |
| 10 mV on `vctrl` and C1, phase 40 ps early | 31 | 10.9 to 20.0 | 22.8 to 26.0 |
| settling run, 25 mV and 150 ps late | 230 | 29.4 to 37.8 | 23.0 to 26.2 |

Over ten cycles the C1 path moves about 20 fC on 22 pF, so no ten-cycle start rejects C1 doubled,
and even 30 cycles from 10 mV reach only 10.9% to 20.0%. Three times the ten-cycle run would cost
about 5.2e7 device-points, over the bench's whole share. The settling run, whose detector, pump and
filter are transistors, rejects both, so the figure covers it, and the ten-cycle run checks the
ring's gain and the first cycles with every block on transistors, which the settling run, whose
ring is the fit, can't. `tests/test_loop_figures.py` holds both facts on the model's own run at
each corner's gains, and the bench's runs give the same (see the results).

### Run checks

Every run passes its stop times to `spice_run`, which fails it on an abort, a short transient or a
failed measure, and adds up its device-points. The settling run must show 230 reference and 230
feedback edges, and the ten-cycle run 11 of each after the restart, with a first phase error
within 5 ps of the -40 ps that it was started with. The restart run must show a feedback edge
within N + 4 output cycles of the release, and a second edge there, if any, one divided period
after the first to within an eighth of it. That window holds the divider's first edge whether it
comes a few output cycles after the release or a whole divided period after it, and the run
takes the first. The phase error pairs the k-th feedback edge with the k-th reference edge, so a
missing, extra or doubled edge fails the bench.

`make lock-full` runs the whole loop on transistors from the settling run's starting point for 230
reference cycles instead, through `benches/lock_full.toml`. It is estimated at 1.4e8
device-points in one transient, above the 5e7 that one ngspice run may spend, so it was not run
for this note. It must be split into runs that each start from the last one's end before it can
be run.

## Start of the transistor runs

No node carries a shunt. The decks start as follows.

- The divider's supply (`vdd_div`) ramps from zero in 200 ps, since its held TSPC nodes have no
  operating point of their own. Its restart input is high until 5 ns.
- The ramp ends in a short fb pulse that sets the detector's down flop, so one reference pulse at
  200 ps clears the detector. Edges before 5 ns are left out of every count.
- C1's top plate (the filter's `c1` port) starts at the run's voltage by `.ic`. `vctrl` is
  left to the solution, since it sits on the other side of R and of the filter's bypass switch.
- The detector has its own supply line (`vdd_pfd`). At tt and ss it is a DC source and the two
  keeper latches (`up_b`, `down_b`) start high by `.ic`. At ff the supply ramps from zero with the
  divider's (see the failures below).
- The detector's `rst` is held low through 1 kOhm in every run, so the restart run does not use
  the hand-over's clear. The divider's `handover` bench shows the clear.
- The ring starts from a kick on its first two stages.
- The FLL is held in reset, so in each of its two divide-by-two cells (`div2`) the node between
  the two p-devices of each reset stack has both devices off. These four nodes start at the supply
  by `.ic`, where their leakage holds them. The bench finds them in the cell netlist as the source
  of each p-device that the cell's `rst` gates. None is measured (see the design failures).

The reference driver's delay is read from the clearing pulse in the restart run, so that the
ten-cycle run starts 40 ps early at the PFD's pins. The settling run has no divider to ramp. It
starts with C1 and the behavioural ring's phase by `.ic`, and with `up` and `dn` low by `.ic` at tt
and ss. At ff the detector's supply there ramps from zero in 200 ps instead, which leaves it idle
before the first reference edge at 1 ns.

## Results

From the schematics, run by `signoff sim signoff/pll.toml loop --corner <corner>` one corner at a
time, with `set num_threads=1`, on the split ring bias, the degenerated pump and the trimmed FLL
(held open). The run at ss was made before the detector got its own supply line, which at ss is a
plain DC source and leaves the circuit the same.

| Figure | tt | ss | ff |
|---|---|---|---|
| `band` | 10 | 15 | 5 |
| `vlock_v` | 0.3959 | 0.3875 | 0.4304 |
| `kvco_ghz_per_v` | 3.641 | 2.823 | 3.712 |
| `icp_ua` | 21.08 | 17.66 | 24.54 |
| `start_error_ps` | 118.7 | 124.0 | 118.8 |
| `wander_ps` | 1.62 | 4.46 | 0.08 |
| `static_error_ps` | -5.1 | -13.2 | -0.4 |
| `agreement_settle_pct` | 1.96 | 2.24 | 1.60 |
| `agreement_late_pct` | 16.65 | 6.23 | 41.54 |
| `agreement_early_pct` | 8.80 | 1.18 | 36.59 |
| `agreement_pct` | 16.65 | 6.23 | 41.54 |
| `fit_offset_mv` | 0.980 | 0.629 | 0.776 |
| `count_errors` (of 20 periods) | 0 | 0 | 0 |
| `late_start_ps`, `early_start_ps` | 39.9, -40.0 | 40.0, -40.0 | 39.9, -40.0 |
| filter charge, late and early (fC) | 2.49, -2.60 | 2.16, -2.22 | 2.83, -3.08 |
| `wrong_sign_runs` | 0 | 0 | 0 |
| `power_without_corrector_mw` | 1.540 | 1.330 | 1.880 |
| `device_points` | 4.64e7 | 4.64e7 | 4.64e7 |
| `cpu_s` | 772 | 653 | 668 |

The table above was taken with the band-coded pump and the model on the DC current. The full CI
run of 748d2f5 (coded pump, resized band DAC, the ring's stages joined through their common nodes,
the pump code redrafted on that ring; `signoff run signoff/pll.toml`) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| `band`, `window_half`, `icp_code` | 10, 1, 7 | 15, 1, 16 | 5, 1, 7 |
| `detector_gain_ua` | 16.32 | 18.02 | 21.01 |
| `start_error_ps` | 120.29 | 125.44 | 119.41 |
| `wander_ps` | 1.365 | 4.631 | 0.011 |
| `static_error_ps` | -3.80 | -12.49 | -0.27 |
| `agreement_settle_pct`, `agreement_late_pct`, `agreement_early_pct` | 16.27, 5.10, 6.38 | 16.84, 3.26, 5.38 | 15.59, 6.76, 9.75 |
| `count_errors`, `wrong_sign_runs` | 0, 0 | 0, 0 | 0, 0 |
| `power_without_corrector_mw` | 2.120 | 1.747 | 2.824 |
| `device_points` | 7.04e7 | 7.05e7 | 7.04e7 |
| `cpu_s` | 974 | 929 | 1077 |

The settling agreement rose from a few percent because the model now takes the gain near zero
phase, which the settling run's large phase errors do not follow (see the pump notes). The run
costs more than the 6.55e7 of the band-coded pump, because the pump has 18 more devices. The power
rose by about 0.6 mW with the resized band DAC. At ff every transistor run found no operating point
from the detector's ramped supply alone. In the run of cd193de each started from its second start
(the nodeset on `up` and `dn` with `noopiter`), and in the run of 748d2f5, with the ring's common
nodes, each needed the third (the same with a lower gmin); see the design failures.

Every row the bench feeds is met at every corner in the CI run of 748d2f5, `power` apart, which waits for the corrector. The earlier drift of the transistor runs at ff against the model (about 1.6 ps a cycle) was mended by the finer step of the transistor runs, as the design failures below give. Power covers
the bias, ring, buffer, divider, PFD, pump, filter and FLL held in reset, without the reference
driver.

The bench of this note (one ten-cycle run, the restart at 5 ns, 2.5 ps in the transistor runs;
`signoff sim signoff/pll.toml loop --corner <corner>` on this design, one corner at a time) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| `band`, `window_half`, `icp_code` | 10, 1, 7 | 15, 1, 16 | 5, 1, 7 |
| `detector_gain_ua` | 16.32 | 18.02 | 21.01 |
| `start_error_ps` | 120.29 | 125.44 | 119.41 |
| `wander_ps` | 1.365 | 4.631 | 0.011 |
| `static_error_ps` | -3.80 | -12.49 | -0.27 |
| `agreement_settle_pct`, `agreement_early_pct` | 16.27, 7.17 | 16.84, 5.77 | 15.59, 10.94 |
| `early_start_ps` | -40.00 | -40.00 | -40.00 |
| filter charge, settling and ten-cycle run (fC) | 1.76, -1.93 | 1.99, -2.15 | 2.23, -2.46 |
| `count_errors` (of 10 periods), `wrong_sign_runs` | 0, 0 | 0, 0 | 0, 0 |
| `power_without_corrector_mw` | 2.116 | 1.743 | 2.819 |
| `fit_offset_mv` | 2.37 | 2.71 | 2.42 |
| `device_points` | 4.52e7 | 4.52e7 | 4.52e7 |
| `cpu_s` (machine shared with other runs) | 560 | 670 | 697 |

The settling run is the same deck as in the run of 748d2f5, and its figures are unchanged to
the printed digits. Every row that the bench feeds is met at every corner, `power` apart. At ff
the restart and ten-cycle runs again found their operating point on the third start.

On the ring with the three-bit `band_range` setting, at the moved corners (ss at 0.665 V and
-40 C, ff at 0.735 V and 125 C), with the pump codes that `make pump-code` drafted on that ring
and the ring runs without the divider (`signoff sim signoff/pll.toml loop --corner tt`, `--corner
ff` and `--corner ss`, one corner a run, from the schematic), the bench gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| `band_range_setting` | 4 | 6 | 0 |
| band 15 at 0.50 VDD on the trial settings (GHz) | 4.935 (3), 6.228 (5), 5.602 (4) | 3.579 (3), 4.639 (5), 5.235 (6) | 6.965 (3), 5.818 (1), 5.338 (0) |
| band 0 at 0.50 VDD on the picked setting (GHz) | 2.342 | 2.051 | 2.581 |
| `band`, `window_half`, `icp_code` | 11, 1, 11 | 13, 1, 7 | 12, 1, 17 |
| `vlock_v`, `kvco_ghz_per_v` | 0.41078, 3.384 | 0.34165, 3.451 | 0.39319, 2.466 |
| `detector_gain_ua` | 18.82 | 12.90 | 30.38 |
| `start_error_ps` | 120.49 | no figure | 126.09 |
| `wander_ps` | 1.512 | no figure | 0.006 |
| `static_error_ps` | -5.91 | no figure | 1.60 |
| `agreement_settle_pct`, `agreement_early_pct` | 16.54, 12.81 | no figure | 14.60, 3.83 |
| `early_start_ps` | -39.97 | no figure | -39.98 |
| filter charge, settling and ten-cycle run (fC) | 2.04, -2.12 | no figure | 3.30, -3.69 |
| `count_errors` (of 10 periods), `wrong_sign_runs` | 0, 0 | no figure | 0, 0 |
| `power_without_corrector_mw` | 2.131 | no figure | 2.393 |
| `fit_offset_mv` | 2.17 | no figure | 2.79 |
| `device_points` | 4.85e7 | no figure | 4.85e7 |
| `cpu_s` (machine shared with other runs) | 827 | no figure | 741 |

At tt and ff every row that the bench feeds is met, `power` apart, which waits for the corrector:
the start error above 100 ps, the wander within 10 ps, no count error, no wrong sign and the
model's agreement within 20%. At tt the pick's setting puts the lock on band 11 at 0.587 VDD
(band 10 at 0.566 VDD before), and the table's code there is 11. At ff, hot and on setting 0,
the ring's gain at lock fell from 3.71 GHz/V to 2.47 GHz/V and the code rose from 7 to 17. At ss
the bench stopped before its figures: the restart run found no operating point on any start (see
the design failures), so no row of the bench is measured at ss. The settling run at ss, which
needs no operating point of every block, ran to its end beside it. At ff the restart and
ten-cycle runs found their operating point on the first start, where the run of 748d2f5 needed
the third.

With the model's agreement taken against the transistor runs, the FLL's reset stacks started by
`.ic` and the detector block carrying its lock sampler, the bench of this note gave the following
(`signoff sim` of the `loop` bench, one corner a run, from the schematic, on a configuration whose
`loop` bench also lists the `lock_sampler` cell, with the pump codes that the table holds now).

| Figure | tt | ss | ff |
|---|---|---|---|
| `band_range_setting`, `band`, `window_half`, `icp_code` | 4, 11, 1, 11 | 6, 13, 1, 12 | 0, 12, 1, 14 |
| `vlock_v`, `kvco_ghz_per_v` | 0.41078, 3.384 | 0.34165, 3.451 | 0.39319, 2.466 |
| `detector_gain_ua`, `loop_delay_ps` | 18.80, 22.73 | 15.37, 26.68 | 27.40, 19.88 |
| `start_error_ps` | 120.55 | 119.83 | 126.17 |
| `wander_ps` | 1.776 | 6.014 | 0.013 |
| `static_error_ps` | -5.65 | -17.51 | 1.14 |
| `early_start_ps` | -39.97 | -39.98 | -39.98 |
| filter charge, settling and ten-cycle run (fC) | 2.03, -2.12 | 1.70, -1.67 | 2.96, -3.37 |
| `count_errors` (of 10 periods), `wrong_sign_runs` | 0, 0 | 0, 0 | 0, 0 |
| `power_without_corrector_mw` | 2.134 | 1.833 | 2.394 |
| `fit_offset_mv` | 2.17 | 1.99 | 2.78 |
| `agreement_settle_pct`, `agreement_early_pct` | 16.48, 12.68 | 16.51, 9.34 | 14.56, 3.32 |
| `agreement_pct` | 16.48 | 16.51 | 14.56 |
| `agreement_c1_doubled_pct` | 25.35 | 22.96 | 31.78 |
| `agreement_r_high_pct` | 37.74 | 38.91 | 34.10 |
| `device_points` | 5.34e7 | 5.34e7 | 5.34e7 |
| `cpu_s` (machine shared with other runs) | 1008 | 964 | 960 |

Every row that the bench feeds is met at every corner, `power` apart, which waits for the
corrector. The rows at ss are measured for the first time at the moved corner, since the restart
and ten-cycle runs now solve on their first start there (see the design failures). The pump codes
at ss and ff (12 and 14) differ from those of the run above (7 and 17), since the table was drafted
again in between.

The figure of each run for each model, computed again from the same runs' waveforms outside the
bench, is as follows (%).

| Run | Model | tt | ss | ff |
|---|---|---|---|---|
| settling | nominal | 16.49 | 16.50 | 14.56 |
| settling | C1 doubled | 25.34 | 22.97 | 31.79 |
| settling | R 40% high | 37.75 | 38.90 | 34.10 |
| ten cycles | nominal | 12.68 | 9.34 | 3.32 |
| ten cycles | C1 doubled | 10.70 | 8.09 | 1.01 |
| ten cycles | R 40% high | 29.00 | 24.00 | 20.79 |

The ten-cycle run rejects R 40% high at every corner and can't reject C1 doubled, as the model
alone foretold; the settling run rejects both. The nominal model's gap in the settling run
(14.6% to 16.5%) comes from the pump's gain at the run's large phase errors (460 to 650 ps peak):
the model takes the gain near zero phase, which is 14% to 19% above the DC current (see the pump
notes), and the run follows a gain about 15% lower. A model with the gain 10% lower follows the
settling runs within 6.5%, 6.5% and 4.2% at tt, ss and ff, and one 15% lower within 1.9%, 3.1%
and 2.2% (the same figure, outside the bench, from the same runs). C1 doubled clears the limit by
3 points at ss, where the slow root is longest.

The settling run's static error is the tail of the loop's slow root, set by the run's own start,
and not a static phase of the detector and pump. `model/pll_model.py` (`step_response`), started
from each settling run's first phase error, `vctrl` and C1, gives -3.70, -13.93 and -0.10 ps over
the last 20 cycles at tt, ss and ff, against -3.80, -12.49 and -0.27 ps in the settling runs of
748d2f5 and of this note. The slow root's time constant is about 37, 54 and 21 reference cycles
(the averaged model at the measured gains). The step moves only what the tail leaves: the
settling deck of 748d2f5 run alone at ff gave -0.27 ps at 5 ps, +1.47 ps at 7 ps and -1.36 ps at
8 ps. The pump bench takes the static phase.

## Device-points

The plan gives the bench 5e7 device-points a corner. The bench of 748d2f5 spent 7.04e7, the
bench before the three-bit setting 4.52e7, the bench on the three-bit ring 4.85e7, and the bench
of this note, with the lock sampler, 5.34e7 at every corner, run by run as follows (tt; ss and ff
are the same to three digits). The bench prints each kind of run's device-points
(`device_points_<run>`).

| Run | 748d2f5 | Two-bit ring | Three-bit ring | Lock sampler | Change in the last step |
|---|---|---|---|---|---|
| ring fit | 2.74e6 (six runs) | 2.74e6 (six runs) | 2.28e6 (ten runs) | 2.28e6 | none |
| pump gain | 4.3e5 | 4.3e5 | 4.4e5 | 8.34e5 | the sampler, whole, in the detector block |
| settle | 2.76e7 | 2.76e7 | 2.80e7 | 2.95e7 | the sampler's eight input devices |
| restart | 5.16e6 | 2.53e6 | 2.93e6 | 3.44e6 | the sampler, whole |
| late | 1.72e7 | none | none | none | none |
| early | 1.72e7 | 1.18e7 | 1.48e7 | 1.74e7 | the sampler, whole |
| total | 7.04e7 | 4.52e7 | 4.85e7 | 5.34e7 | |

No run is above the 5e7 that one ngspice run may spend; the largest is the settling run at 2.95e7.
The whole sampler in the settling run would have made it 5.19e7 (the bench's own run at tt and ff
before the cut, 7.58e7 in all). The bench is 7% over its share, all of it the sampler's.

The figures before this note's were taken at the old corners.

The plan names the settling run for the cut, but it can't be shortened or stepped longer. Its
last 20 cycles still carry the slow root's tail, so 200 cycles would leave about 8.4 ps of wander
at ss (model, from the run's own start), and a step above 5 ps aborts (see the design failures).
The cut is taken from the transistor runs instead.

- The late run is left out. The settling run starts with the feedback edge late and the
  ten-cycle run with it early, so the correction is still shown in both signs on the transistor
  detector and pump, and a bench whose two starts are swapped still fails. The ten-cycle run holds
  the count over 10 divided periods and the power.
- The divider is released at 5 ns in place of 15 ns. The fit's offset is read between 2 and
  4.5 ns, where the ring already runs at the speed that its `vctrl` gives.
- Every block on transistors steps at 2.5 ps in place of 2.1 ps, which by the trend in the design
  failures leaves about 0.4 uV/ns of band bias drift at ff, against 0.19 uV/ns.
- The ten-cycle run stops an eighth of a period after its last reference edge, not a quarter.

Against the CI run of 748d2f5 the settling run's figures (start error, wander, static error and
agreement) are unchanged, since its deck is the same. The ten-cycle run's agreement moved from
6.38% to 7.17% at tt, from 5.38% to 5.77% at ss and from 9.75% to 10.94% at ff (early run), the power
from 2.120 to 2.116 mW at tt, from 1.747 to 1.743 mW at ss and from 2.824 to 2.819 mW at ff, and
`fit_offset_mv` from 2.64 to 2.37 mV at tt, 3.06 to 2.71 mV at ss and 2.65 to 2.42 mV at ff (the
offsets before are from a run of the bench on e3dd9e7, whose figures equal the CI run's). The
count, the signs and the starts did not move.

With the divider's first edge a whole divided period after its release, the restart run keeps its
length and the ten-cycle run starts about 3.6 ns later, which adds about 9e5 device-points
(estimate, 638 devices at 2.5 ps), so the bench would spend about 4.6e7 a corner.

## Model agreement at ff

Before the change of step in the transistor runs, the ff run (`signoff sim signoff/pll.toml loop
--corner ff`) read 41.52% (late run) and 36.51% (early run), with 1.60% for the settling run,
against the specification's 20%. The cause is given under the design failures (ring drift from
the time step). Three changes were made.

| Attempt | Change | Run | Late (%) | Early (%) |
|---|---|---|---|---|
| 1 | the model starts C1 and `vctrl` apart, as measured | offline, from the ff run's waveforms | 39.16 | 34.20 |
| 2 | restart, late, early and ring runs at 1/100 of a period | ff, stopped | none | none |
| 3 | restart, late and early runs at 1/100 of a period, the fit at 1/50 | ff | 8.14 | 4.02 |

Attempt 2 stopped twice. The ring run at band 8 ended at 6.5 ns with a time step too small,
and with the stop moved to 6.6 ns the restart run found no operating point, because the fit at
the finer step moved `vlock` from 0.4304 V to 0.4291 V and gmin and source stepping failed in the
detector at that C1 start. Attempt 3 was the design until the device-point cut, which steps at 2.5 ps. Its ff run gave 8.14% with 1.60% for the
settling run, `fit_offset_mv` 1.89, and 6.55e7 device-points (1474 s of CPU). The results table
above was made before it. A tt run of attempt 3 gave 5.63% (late), 0.76% (early) and 1.96% (settling) with 6.55e7 device-points, and ss was not run again outside CI.

## Block instances

The block instance lines are constants at the top of `loop_bench.py` (`VCO`, `BUFFER`, `DIVIDER`,
`BIAS`, `DETECTOR`, `PUMP`, `FILTER`, `FLL`), and every deck uses them. A static input that an
instance names gets its level through 1 kOhm from `STATIC_LEVELS`, which already lists `band_fast`
(low) and the FLL's `trim_en` and `trim0` to `trim6` (low), so a change of a block's ports is an
edit of its one line. The ring's `band_range0` to `band_range2` are not fixed levels. They take the
setting that the pick gave, from `range_sources`, through 1 kOhm with 1 fF times `wire_scale`.
`tests/test_loop_bench.py` checks each line against the block's `.subckt`.

## Design failures

**No operating point at ss, -40 C.** At the moved slow corner the restart run found no operating
point from any of its three starts: gmin and source stepping failed and every node ended as NaN
(`signoff sim signoff/pll.toml loop --corner ss`, on the ring with the three-bit `band_range`).
The same deck, run alone with only the operating point, solved at 25 C, and at -40 C it failed
again with the ring on setting 0 in place of 6 and with the main supply ramped from zero, so the
cold corner is the cause and not the ring's setting. From the 25 C solution as a nodeset it
solved at -40 C, which a fourth start then did (a warm start, since removed). That was
on the cell netlists that the earlier run at ss had copied. The bench's later run at ss, on
netlists rebuilt with the divider's slvt devices (902a37e), failed on all four starts, and the deck alone solved at 0 C and -20 C, each from the warmer
solution as a nodeset, but not at -40 C from the -20 C solution. The restart deck of that run,
with the two `div23` cells put back to lvt devices in its copy of the cells, also found no
operating point at -40 C, both from the deck's own start and from its nodesets, so the slvt cells
are not the cause; 2,000 Newton iterations with 200 gmin and source steps did not help either
(runs of the deck alone with ngspice).

The cause was found by solving the restart deck at -40 C with blocks taken out, each taken-out
block's outputs held through 1 kOhm (decks run alone with ngspice, transient operating point with
the deck's `.ic`). The bias, pump, filter, ring, buffer and reference driver solved, and so did
they with the detector or the divider added, both still unpowered at the operating point. With
the FLL added it failed, and it solved again with the FLL's feedback divide-by-two cell taken
out. The FLL sits in reset in every loop run, so in each `div2` cell both inputs of the two NOR
stages that make `master_out` and `q` are high. The node between the two p-devices of each NOR
(`master_out_stack` and `q_stack` in the earlier drawing) then has both devices off and leakage
alone; at 25 C it sits 27 mV below the supply. At -40 C on ss devices that leakage is too small
for the operating point, and gmin and source stepping fail on it. The bench's log named
`xref.gate`, a node of the reference driver, which hid the cause. A `.nodeset` of the four
nodes did not help; an `.ic` of them solved at -40 C. Every transistor run now starts these four
nodes at the supply by `.ic` (see the start of the transistor runs), and the restart and ten-cycle
runs at ss solve on their first start. The warm fourth start is gone. The circuit is unchanged,
and no measured node is held. The sign latch's output (`fll_sign`) sits at its held latch's
balance point (about 0.30 V) in the solution at every temperature, which no loop figure reads.

**Lock sampler over the settling run's budget.** With the lock sampler added to the detector block,
the settling run held 278 devices in place of 150 and spent 5.19e7 device-points at tt and ff,
over the 5e7 that one ngspice run may spend, and the bench 7.58e7 (`signoff sim` of the `loop`
bench at tt and ff). The sampler only watches the detector, so the settling run now keeps its
eight input devices alone, which load `ref`, `fb`, `up` and `dn` as the whole sampler does, and the
run spends 2.95e7. The bench's figures at tt and ff moved by at most 0.08 ps of wander and 0.1 ps
of static error against the run with the whole sampler.

**Ring runs over the budget with the new band DAC.** With the three-bit setting the ring runs hold
364 devices (5.66e5 device-points each) and the pick adds four of them, so the bench spent 5.19e7
at ff against 5e7 (ring runs 5.66e6, settling 2.80e7, restart 2.93e6, ten cycles 1.48e7, pump
gain 4.4e5). The ring runs now leave the divider out. The buffer keeps the divider's load off the
ring, and the fit's offset against the loop's own ring before the restart takes up what is left.
At ff the fit without the divider gave `vlock_v` 0.39319 V and `kvco_ghz_per_v` 2.4662 against
0.39299 V and 2.4584 with it, and each ring run costs 2.3e5 device-points in place of 5.66e5.

**Ring drift from the time step.** In both ten-cycle runs at ff the ring ran faster for its
`vctrl` as the run went on. Per divided period, the voltage at which the fitted ring runs as fast
as the transistor ring, less the mean `vctrl`, rose from 0.65 mV at 6 ns to 1.75 mV at 54 ns, about
0.02 mV/ns after the restart (0.005 mV/ns at tt, 0.001 mV/ns at ss). The fit's offset, read between
6 and 14 ns, missed about 0.5 mV of it over the ten cycles. The late run's deck with the band
bias nodes written out showed `vbn` rising by 2.9 uV/ns and `vbp` falling by 2.6 uV/ns from the
start, which the ring's gain at those nodes (about 7.5 times its gain at `vctrl`) turns into the
same 0.02 mV/ns. No device current explains it. It would take about 18 nA into 6.3 pF, against
about 0.1 nA of leakage across the filter resistors at the operating point. It is integration
error. The restart deck at ff gave 2.9 uV/ns at a 4.2 ps step, 2.3 uV/ns at 4.0 ps, 0.82 uV/ns at
3.0 ps and 0.19 uV/ns at 2.1 ps, and the ring, buffer and divider alone at 4.2 ps gave 0.1 uV/ns.
Every run with all blocks on transistors then stepped at 1/100 of a ring period (2.1 ps), and
since the device-point cut at 2.5 ps.

**Pump idle under uic.** The first settling run started from `uic`, so the bias and the pump's
replica loop began at zero and `vctrl` did not move for 120 ns while the phase error ran away.
The runs now solve the operating point with the starting voltages as `.ic`.

**Correction sign read from `vctrl`.** The first check of the ten transistor cycles compared
`vctrl` a quarter period before the first and the last reference edge. Both runs moved up, since
`vctrl` carries the last pump pulse on C2, and the proportional path turns a 40 ps error within a
few cycles. A later check read C1 alone over the first three cycles, which still moved against
the error while charge left from the start flowed between C2 and C1. The check now reads the
charge into the filter (C1 and C2 together) over the first three cycles, which only the pump
changes.

**Settling run step.** A 2 ps maximum step cost 1.2 s of CPU a reference cycle. A 10 ps maximum
step over 250 cycles (1.4e7 device-points) ran at tt and ss without the shunts, but at ff it
stopped with a time step too small at the reference driver's input at 13 ns, as it had done with
the shunts. The settling run steps at 5 ps at most over 230 cycles.

**Settling run above 5 ps.** For the device-point cut a longer step was tried again on the
settling deck of 748d2f5, run alone outside the bench. It aborted with a time step too small at a
node of the reference or feedback driver at 20 ps and 50 ps at ss and ff within the first 17 ns,
and at 10 ps at ff at the first feedback edge. At 8 ps it ran all 230 cycles at tt, ss and ff,
and at 7 ps at ff, but the bench's own run at 8 ps at ff aborted at the first feedback edge, with
a deck that differed from the one that had run only in its C1 start, by 0.2 uV. Cut-down decks locate the cause: the behavioural
feedback edge into the driver aborts at 50 ps, while a pulse source in its place, whose edges are
breakpoints, runs at 50 ps. The edge made from sine and cosine sources in place of `time`,
20 fF on the driver's input, and an unconnected node whose curvature holds the step short near
the edges all aborted in the same way. The longer steps also moved the figures: at 8 ps the wander
at tt was 3.22 ps against 1.37 ps, and the static error at ff -1.36 ps against -0.27 ps. The
settling run stays at 5 ps, and the cut is taken from the transistor runs.

**Late run left out.** An exploratory bench run at ff with the restart at 5 ns and 2.5 ps in the
transistor runs, which still held the late run, gave 8.67% (late) and 10.94% (early) agreement
against 6.76% and 9.75% in the CI run of 748d2f5, with both runs 1.18e7 device-points. With the
settling run at 5 ps that bench spends about 5.7e7 a corner, and 5.9e7 with the divider's later
first edge, so the late run was left out (see Device-points).

**Agreement against the fit's lock voltage.** With the late and early runs started from `vlock`
in the model, `agreement_pct` read 26.7% at tt and 27.6% at ss (late run), while the settling run
agreed within 2.5% and 0.4%. The transistor ring in the loop ran 0.02% fast at `vlock`
(4.7509 GHz at tt, 0.28 mV of `vctrl`), which moves the feedback edge by 0.8 ps a reference cycle
against a 40 ps start. The model's start in those runs now carries the fit's error, read from
the ring's own speed before the restart. Taking the start from that speed alone gave 46.0% in
the late run at ff (offline, from the bench's waveforms), where `vctrl` was still 0.3 mV below C1 at 15 ns after the
`.nodeset` start, so the speed is now compared with the mean `vctrl` over the same time.

**Shunts on every node.** The decks carried 10 nS from every node to ground (`rshunt`) to reach an
operating point at ss and ff. It moved the ring by 0.2% to 0.4% and leaked several nA from the
filter, which enters every loop figure. The shunt is gone, and the starts above replace it.

**Both sides of the filter's switch set.** With `.ic` on both `vctrl` and C1, gmin stepping at ss
stopped with a singular matrix at the bypass switch's drain and C1. Only C1 is set now.

**Divider ramp sets the detector.** The first ramped-divider decks started with the detector's
down flop set by the fb pulse at the end of the ramp, and `vctrl` fell by 90 mV at tt before the
first reference edge. A reference pulse at the end of the ramp now clears it.

**Detector latches at DC.** The detector's keeper latches hold any state at DC, and the solution
left the down output half on, with `vctrl` 3 mV below C1 at tt and 165 mV below it at ss. An `.ic`
on `up` and `dn` stopped gmin stepping with a singular matrix at tt, and an `.ic` on the latch
nodes did the same at ff. A pump enable held low at DC found no operating point at ff. The latch
nodes now start by `.ic` at tt and ss and by `.nodeset` at ff, where the solution still starts
with the down output on for 250 ps. C1 lost about 0.2 mV to it in a trial run, and the time
before the restart lets `vctrl` settle back towards C1.

**Settling run at ff.** Without a shunt the settling run found no operating point at ff. With
`up` and `dn` as a `.nodeset`, with nothing on the detector, or with a fuller `.nodeset` of its
nodes, gmin and source stepping failed and every node ended as NaN, and more gmin and source steps
did not help. An `.ic` on `up` and `dn`, or on the latch nodes, converged, but gmin stepping
passed a singular matrix at a device's thermal node on the way, and the run check failed the run
on that line. The same deck with `.ic` on `up` and `dn`, run once outside the bench, reached
920 ns with 1.87e5 time points and gave a 118.9 ps start, 0.28 ps wander, -2.4 ps static error
and 0.57% agreement. The settling run at ff now ramps the detector's supply from zero instead,
which solves without a warning and gave the same figures in the bench.

**Restart run at ss.** With the shunts, the run that finds the divider's first edge stopped at ss
with a time step too small at `ref` during the operating point, so the ten transistor cycles were
not run there. The starts above run at every corner.

**Ideal edges into the PFD.** Driving `ref` and the behavioural `fb` straight from sources
through 200 Ohm stopped the ff run with a time step too small at `ref`. Both now come through two
inverters of the kit's devices, each input with 1 fF, and every net between blocks carries
1 fF times `wire_scale`.

**Detector start at ff with the new blocks.** With the split ring bias, the new pump and the
trimmed FLL in the deck, the restart run at ff found no operating point from the `.nodeset` on the
detector's latches (gmin and source stepping failed with a singular matrix inside the detector),
and an `.ic` or `noopiter` did no better. The detector now has its own supply line in every run of
every block. At ff it ramps from zero with the divider's supply, and the clearing reference pulse
leaves it idle, as in the settling run. At tt and ss it is a DC source and the latches start by
`.ic` as before. Its current is part of the power figure.

**No operating point at ff with the coded pump.** With the pump's code inputs and degeneration legs,
the restart, late and early runs at ff stopped with "Transient op failed" at the reference
driver's gate, from the nodeset on `up` and `dn` that had served the band-coded pump. Dropping the
nodeset helped on one band DAC and not on the next. Each transistor run now tries three starts in
turn, and only where the log shows that no operating point was found: the corner's own start
(the ramped detector alone at ff), the nodeset with `noopiter`, and `noopiter` with gmin below its
default. None adds a shunt or acts after the operating point. In the CI run of cd193de the second
start served every transistor run at ff. In the CI run of 748d2f5, with the ring's stages joined through their common
nodes, the first two starts found no operating point in any of the three runs at ff and the third
served them all, so one more change of the kind would leave the runs at ff with no start left.

**Wrong sign after the divider's timed restart.** Once the divider held the state that it enters
on an output edge, its held output no longer pulsed `fb` at the end of its supply ramp, so the
reference pulse that had cleared the detector's down flop there set its up flop instead, and the
pump drove `vctrl` up by about 80 mV until the first feedback edge. At tt the early ten-cycle run
then moved 6.7 fC the wrong way (`wrong_sign_runs` 1, `signoff sim signoff/pll.toml loop --corner
tt` on 4b8d9b2). The detector's supply now ramps up at 2 ns, after the divider's, which wakes it
idle at every corner, and the restart run reads the reference driver's delay from one edge placed
after the first divided edge. The same run then gave -1.93 fC and no wrong sign at tt, and so did
ss and ff.
