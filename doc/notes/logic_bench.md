# Logic bench

## Design

The logic bench runs `rtl/pll_ctrl.sv` in Icarus through cocotb 2.1, with `ref_clk` at 4 ns, and closes every loop of the sequencer around a plant that stands for the analog blocks. The plant (`model/plant.py`) is built from one plant file, which describes one die at one corner and temperature in the format that the model bench writes under `model/plant/`. On each rising edge of `ref_clk` the bench reads every output of the logic, hands them to the plant for that reference cycle, and drives `fll_sign`, `win`, `early`, `late` and `duty_sign` on the following falling edge. Each case counts its failed checks. A failing case stays in the run and is listed with its misses.

`benches/logic_bench.py` compiles the module with `-I rtl`, runs the cases in `benches/logic/test_pll_ctrl.py` with cocotb's runner and reads cocotb's results file together with a record that each case writes of its checks and figures. It works in a folder under `$SIGNOFF_DIR` (or `--out`) and exits non-zero when it cannot run, for want of the simulator, on a compile error or with no results.

| Command | Cases | Prints |
|---|---|---|
| `python3 benches/logic_bench.py` | every case, against the committed plant files | `cases`, `failures` (failed checks over every case), `case_NAME_failures`, and each miss |
| `python3 benches/logic_bench.py --plant PATH --relock` | cold start in every bin and the 42 bin changes with one plant file, with the hand-over residue at `+residue` and at `-residue` | `relock_us`, `relock_case`, `cold_start_us`, `relock_unsettled`, `cosim_failures` |
| `python3 benches/logic_bench.py --plants DIR --case NAME` | the named cases, against the plant files in `DIR` | as the first |

`relock_us` is the worst time over the bin changes from the change of `speed_bin` until the plant's phase error stays under 10 ps for 20 cycles, and `cold_start_us` is the worst time from the release of `rst_n` to `lock`. A change that never settles counts in `relock_unsettled` and in `cosim_failures`, and is left out of `relock_us`.

## Plant

The plant keeps `vctrl`, the filter's C1 node, the latched sign and, after the hand-over, the state of the sampled loop. Its time is the count of reference cycles.

| Part | Model |
|---|---|
| ring | the file's table at (`band_range`, `band`, `vctrl`), linear in `vctrl` between the levels and along the end segments to the rails, times a scale that a case can move. A setting that was not measured, or `vctrl` outside 0 to VDD, is an error of the plant that fails the case |
| hold | `vctrl` and C1 at 0.50 VDD |
| lock error of the FLL | offset + trim_step x (`trim` - 128) |
| trim read (`trim_en` high) | `fll_sign` is 1 when the lock error at the present code is positive |
| search or pick read (`trim_en` low) | `fll_sign` is 1 when f_ring/(n x f_ref) - 1 lies below the lock error, and the opposite within `read_margin` of that point. The pick's reads of band 15 with N = 20 and band 0 with N = 13 take `ring.pick` on settings that the table lacks |
| FLL closed (`fll_en` high, `hold` low) | With `fll_rst` high, `vctrl` sits at 0.50 VDD. Otherwise the relative error moves towards the lock error plus the residue at `fll.rate`, limited to `fll.slew`, and `vctrl` is the ring's inverse on the band, railed at 0 or VDD where the band cannot reach, and C1 follows `vctrl` |
| window | `win[0]` C1 below 0.40 VDD, `win[1]` above 0.50 VDD, `win[2]` above 0.60 VDD |
| PLL (`cp_en` high with `div_rst`, `hold` and `fll_en` low) | from the FLL's error at the hand-over and a first feedback edge 0.5 ns late, the cycle-by-cycle loop of `pll_model.step_response`, linear about the lock point on the band, with the pump gain `pump.gain[icp]`, Kvco from the table's slope there, R, C1 and C2 scaled and `loop.delay`. A change of the scale, the die or the code moves the lock point and the gain and keeps the filter's voltages |
| lock sampler | `late` for a phase error above +50 ps (feedback late), `early` below -50 ps |
| temperature | the die is blended linearly between two files of one die (`tt_cold` to `tt_hot`) over a ramp of reference cycles, every figure of the file with it, the FLL's offset included |

The plant also judges the reads as the logic makes them. It counts as a fault a search read that starts less than 10 cycles after its band change or integrates less than 18 cycles, a trim read shorter than 8 + 24 cycles, a search read after a band change with `band_fast` high for fewer than 7 cycles, a search read with no restart of the FLL's divide-by-two stages since its band change or the last strobe, a band, ratio or trim that moves while the comparator integrates, a trim read that pulses `div_rst` or `fll_div_rst`, a strobe without a read, a ratio outside 13 to 20 and a hand-over on a band that cannot reach N times the reference. Every fault is a miss of the case it occurs in.

The rules that the checks compare against come from the plant too. The trim is the code that the sequencer's binary search reaches on the plant's signs, the setting is `band_choice.pick_range` with the plant's reads, and the band is `band_choice.choose` started from the search's band, with the window judged at the FLL's least and greatest error over the eight cycles before the hand-over, where the synchroniser and the check's two edges take their samples. Where the read of the band at the decision, or of the one above it, lies inside `read_margin`, the neighbour that the wrong sign gives is accepted as well.

## Cases

Every lock is checked for `n` = 13 + bin, `cal_err` low, `dcc_code` at 32, the pump alone driving the loop, C1 inside the tuning window (0.30 to 0.70 VDD), `icp` from the pump table for that bin and band, the band against the rule, and a phase error that settles under 10 ps.

| Case | Plant | What it checks |
|---|---|---|
| `cold_start` | `tt`, `ss`, `ff` | from reset in each of the 7 bins at each corner, the lock, the trim code of the whole search, the `band_range` of the pick and the band of the search and window check |
| `bin_changes` | `tt` | all 42 changes between two bins in one tour, each from lock in the bin it leaves, each locking and timed |
| `relock_time` | `tt`, or the given file | the same 42 changes with the residue at `+residue` and at `-residue`, each within 2 us |
| `unreachable_bin` | `ff` | with the ring scaled until band 0 on the lowest setting runs 5% above bin 0 at 0.40 VDD, `cal_err` within 4000 cycles and no lock, and with the ring restored, a lock in bin 1 and then a lock in bin 0 that clears `cal_err` |
| `stale_band` | `tt` | bin 6 stores its band, the ring slows by 5% while in bin 0, and the return to bin 6 ends on the rule's band |
| `window_steps` | `tt` | the ring moved by +10% and -10% as the FLL closes after a bin change, so that the window check must step down once and up twice, and the band is the rule's from the searched band |
| `frequency_step` | `tt` | a 2% step of the ring while locked in bin 4 drops `lock` within 100 cycles, and the logic relocks in bin 4 |
| `change_during_search` | `tt` | a change from bin 0 to bin 6, and then to bin 3 after the first read of that search, locks in bin 3 |
| `change_during_pick` | `ss`, `ff` | a change to bin 6 after the pick's first read waits for the whole pick, so the setting is the pick's and the lock is in bin 6 |
| `change_during_trim` | `tt` | a change to bin 4 after the third trim read at reset still gives the whole trim and the pick, then the lock in bin 4 |
| `reset_during_trim` | `tt` | reset after the third trim read, then a clean cold start with the whole trim |
| `invalid_bin` | `tt` | bin 7 for 500 cycles and then the same bin again start no relock, and `lock`, the ratio and the band hold, before a change to bin 5 |
| `background_trim` | `tt` | 100 us locked in bin 6 with the background trim running, with `lock` held, no restart, the FLL open and the phase error under 10 ps throughout |
| `change_during_background` | `tt` | a change from bin 2 to bin 5 after two reads of a background trim puts the committed code back on the bank on the relock's first edge, and the lock in bin 5 keeps it |
| `cold_to_hot` | `tt_cold`, `tt_hot` | a die calibrated at -40 C in bin 3 and warmed to 125 C over 200 us holds `lock`, the background trim moves its code, and the change to bin 5 relocks within 2 us with a hand-over error within 0.5% (residue at zero) |

All cases but `relock_time` run with the hand-over residue at zero, so that the hand-over error shows the trim alone.

## Results

While the bench was written the cases were first run against plant files made by hand from the ring, pump and FLL figures of the CI run of 8309d83 (schematic), which were not kept, and then against the files of `make plant` (model bench, schematic). On the latter the cases at ss, at ff and on the die taken from -40 C to 125 C pass, and every case at tt stops, for the reason given under Design failures. The bench was also run against single-line changes of the logic, to see that it fails them, and each was caught.

| Change to the logic | Caught by |
|---|---|
| band search reading `fll_sign` inverted | `cold_start` and `bin_changes`, with the band one above the rule's |
| background reads on the committed code instead of the trial code | `cold_to_hot`, with the hand-over error over 0.5% |
| background reads pulsing `fll_div_rst` | `background_trim` |
| a discarded background search committing its trial code | `change_during_background` |
| bin 7 taken as a bin | `invalid_bin` |
| `cal_err` not cleared by a lock in its bin | `unreachable_bin` |
| comparator held in reset through every read | `cold_start`, with no lock and strobes without a read |
| loss of lock never declared | `frequency_step` |
| the window check never stepping down | `window_steps` |
| search integration of 12 cycles | `cold_start`, with reads short of 10 + 18 cycles |

## Design failures

**Window judged at lock.** The first version checked C1 against 0.40 to 0.60 VDD at lock and failed a bin whose lock sat just above 0.60 VDD on the band that the window check had kept. The window check judges C1 while the FLL holds the loop at its own error, and the PLL then moves the loop to N times the reference, so a lock near a window edge can end just outside it. Lock is now checked against the tuning window, and the band against the rule with the window taken at the FLL's error.

**Window taken at the hand-over alone.** With the model bench's first file at 125 C and the residue at -0.5%, the FLL was still rising at the window check in bin 2, and crossed band 7's 0.60 VDD point in the cycles between the check's samples and the hand-over. The rule taken at the hand-over asked for band 8 where the logic had rightly kept band 7. The rule is now taken at the FLL's least and greatest error over the eight cycles before the hand-over, and either band passes.

**The rule's band with a read inside the margin.** A band whose mid-supply read lies within `read_margin` of the decision reads the wrong way by design of the plant, so the search can end one band off and the window check may keep it. The band check accepts the rule's band and the neighbour that such a read gives, and nothing else.

**An aborted read taken as a moved read.** A bin change that discards a background trim changes the band on the edge that raises `fll_rst`, and the plant first counted it as a band change during an integration. A read now ends without a fault when `fll_rst` rises before its strobe.

**`cal_err` in another bin.** After bin 0 failed, the lock in bin 1 kept `cal_err` high, which the logic does by design, since the flag clears only on a lock in the bin that failed. That lock is not judged on `cal_err`.

**A plant fault counted every cycle.** A plant asked for a setting that its file lacks fails on every cycle that follows, and the first runs against the model bench's plant files listed tens of thousands of misses for that one cause. Each kind of fault is now listed once, at its first cycle and with the count of its repeats, and counts as one failed check.

**A warming faster than the loop can follow.** The first temperature ramp took the die from -40 C to 125 C in 40 us. With the model bench's first files at -40 C and 125 C the lock in bin 3 moved from mid-window to below the tuning window on its band, where the table's end segment gives the ring less than half its gain, and the ramp's phase error grew past 50 ps, so the logic declared a loss of lock. A ramp drives a steady phase error of its rate times N(C1 + C2)/(Icp Kvco), and a real die warms over milliseconds. The ramp now takes 200 us, which keeps that error under 10 ps.

**The pick lands on a setting that the tt file lacks.** With `make plant`'s file at tt, band 15 on setting 3 sits 1.14% below 5.00 GHz at mid-supply, inside the file's read margin of 1.31%. The pick's read of it goes the way that hurts, as the plant is built to do, so the logic keeps setting 3, and the file holds setting 4 alone, so every cold start at tt stops on the first search read. The logic does what the rule asks of a read it cannot resolve. The mend is in the plant files, which are to carry the settings either side of the pick at every corner, as the files at -40 C and 125 C already do. With the margin cut to 0.9% in a copy of the file, so that the pick keeps setting 4, every case passes. `make plant` now measures every setting that a read inside the margin can give, and `tt.toml` holds settings 3 and 4; every case passes on it (CI run of 160cc8d).

**Window steps that asked for no step.** The `window_steps` case first moved the ring by a fixed
10% when the FLL closed, and judged the band the logic kept against a fresh search on the moved
ring. On the tt plant file a 10% move at bin 5 left C1 inside 0.40 to 0.60 VDD, so the case
tested nothing, and the fresh search named band 11 where the window check from the searched band
rightly stayed on band 12 (two failed checks). The case now sizes the move from the plant so
that the searched band's frequency at the window's edge lies 3% past the target, and judges the
kept band from the searched band by the sequencer's rule; it steps down at bin 5 and up at bin 3.
