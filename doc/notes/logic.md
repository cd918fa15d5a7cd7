# Control logic

## Design

`rtl/pll_ctrl.sv` is one module, `pll_ctrl`, clocked by the rising edges of `ref_clk` alone, with an asynchronous active-low reset. Every output is a register, so each change of the band, the ratio, the trim or a restart reaches the analog blocks on a reference edge. `fll_sign`, `win`, `early`, `late` and `duty_sign` enter through two-flop synchronisers. `speed_bin` is taken as a register input of the reference domain, without a synchroniser, and a change is seen on the first edge after it.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk, rst_n | in | 1 | reference clock, reset |
| speed_bin | in | 3 | 0 to 6, N = 13 + speed_bin, 7 ignored |
| fll_sign | in | 1 | latched FLL sign, 1 when the divided output is slower than the reference |
| duty_sign | in | 1 | duty detector sign |
| win | in | 3 | C1's node below 0.40 VDD, above 0.50 VDD, above 0.60 VDD |
| early, late | in | 1 | lock sampler flags |
| band, band_range | out | 4, 3 | band code and full-scale setting |
| hold, fll_en, fll_rst, trim_en, cp_en | out | 1 | mid-supply hold, FLL closed with the R bypass, comparator reset, offset trim on ref/2, pump on |
| div_rst, fll_div_rst | out | 1 | divider held with the detector cleared, restart of the FLL's /2 stages alone |
| fll_strobe, band_fast | out | 1 | sign latch strobe, band filter bypassed |
| trim | out | 8 | FLL offset trim, 128 in the middle |
| icp | out | 6 | pump code |
| n | out | 5 | division ratio, 13 to 20 |
| dcc_code | out | 6 | corrector code, 32 |
| lock, cal_err | out | 1 | lock, failed calibration |

The sequencer is an enumerated state machine with one general counter. Its next state and the next value of every output are worked out in one combinational block and registered together. A read of the sign latch is a single state whose kind (trim, background trim, pick, band 0 check, band search) sets its timing and what its decision does. A step that starts a read (a new trial code, band, setting or ratio) does so on the same edge that takes the previous read's sign, so reads follow one another with no idle cycle.

The pump code comes from `pump_code()` in `rtl/pump_codes.svh`, which `model/pump_rom.py` generates from the logic's one table. The module includes it inside its body, so it compiles with `-I rtl`. The source keeps to what Icarus 13 accepts, with no `inside`, no assignment patterns, no `unique if` and no concurrent assertions.

| Parameter | Default | Meaning |
|---|---|---|
| `SEARCH_SETTLE` | 10 | cycles from a search or pick read's band change to the comparator's release |
| `SEARCH_INTEGRATE` | 18 | integration of a search or pick read |
| `TRIM_SETTLE` | 8 | cycles of a trim read with the comparator in reset after the trial code changes |
| `TRIM_INTEGRATE` | 24 | integration of a trim read |
| `SYNC` | 2 | cycles after the strobe's cycle before the sign is taken |
| `BAND_FAST` | 7 | cycles of `band_fast` after each change of the band or the setting |
| `FLL_SETTLE` | 80 | cycles from the comparator's release after the FLL closes to the window check |
| `LOCK_CLEAN` | 64 | consecutive clean cycles for lock |
| `LOSS_FLAGS`, `LOSS_WINDOW` | 4, 16 | flagged cycles within the window for a loss of lock |
| `CAL_TIMEOUT` | 1000 | cycles from the start of a search to a lock |
| `BIAS_CYCLES` | 50 | bias start after reset |
| `CLOSE_RESET` | 3 | cycles that the comparator stays in reset after the FLL closes |
| `BACKGROUND_PAUSE` | 1000 | cycles of lock before each background trim |

## States

| State | Held outputs | Leaves for |
|---|---|---|
| `S_BIAS` | `hold`, `band_fast`, `fll_rst`, `div_rst` | the first trim read after `BIAS_CYCLES` |
| `S_READ` | those of the read's kind (below) | the next read, the FLL's close, an error or `S_LOCKED` |
| `S_CLOSE` | `fll_en`, `fll_rst`, and `fll_div_rst` in the last of its cycles | `S_SETTLE` after `CLOSE_RESET` cycles |
| `S_SETTLE` | `fll_en` | `S_WINDOW` after `FLL_SETTLE` cycles |
| `S_WINDOW` | `fll_en` | a band step (`S_SETTLE`), a full search on the next setting, an error, or the hand-over |
| `S_HANDOVER` | `cp_en`, `div_rst` for its one cycle | `S_LOCKING` |
| `S_LOCKING` | `cp_en` | `S_LOCKED` after `LOCK_CLEAN` clean cycles |
| `S_LOCKED` | `cp_en`, `lock` | a background trim read after `BACKGROUND_PAUSE` cycles |
| `S_ERROR` | `hold`, `fll_rst`, `cal_err` | a relock on a change of `speed_bin` |

Three events act in any state after the state's own step. A loss of lock (`LOSS_FLAGS` flagged cycles among the last `LOSS_WINDOW`) drops `lock` and starts a relock in the same bin. A change of `speed_bin` to a bin from 0 to 6 that differs from the present one starts a relock in the new bin, except during the bias start, the trim and the pick, where the bin is taken over and the search that follows the pick runs in it. Bin 7 is ignored. A search that has not locked `CAL_TIMEOUT` cycles after it started drops the bin's stored band. A narrowed search then gives way to a full one, and a full search sets `cal_err`. A relock starts with the trim where no complete trim is held and with the pick where no complete pick is held, and is otherwise a narrowed search.

## Registers

| Register | Bits | Reset | Content |
|---|---|---|---|
| `bin` | 3 | 0 | the speed bin being served |
| `band`, `band_range` | 4, 3 | 0, 0 | outputs, the band and the full-scale setting |
| `range_valid` | 1 | 0 | set by a complete pick |
| `trim_code` | 8 | 128 | committed offset trim |
| `trim_trial`, `trim_bit` | 8, 8 | 128, 0x80 | trial code and bit of the trim search, the shadow register while locked |
| `trim_valid` | 1 | 0 | set by a complete trim at reset |
| `pick_base`, `pick_bit` | 3, 3 | 0, 4 | setting and bit of the pick |
| `search_base`, `search_bit`, `search_low`, `search_top`, `search_walk` | 4, 4, 4, 4, 2 | 0, 8, 0, 15, none | bands kept so far, bit, span searched and outward walk of the band search |
| `stored_band`, `stored_valid` | 28, 7 | 0, 0 | one band for each bin, stored at lock, with its valid bit |
| `bin_error`, `range_error` | 7, 1 | 0, 0 | a failed calibration in each bin and a failed pick, whose OR is `cal_err` |
| `last_step`, `below_first`, `above_first` | 2, 1, 1 | none, 0, 0 | last step of the window check and the first of its two samples |
| `flag_history` | 16 | 0 | lock sampler flags of the last `LOSS_WINDOW` cycles, cleared at lock |
| `cal_count`, `cal_timing`, `cal_full` | 10, 1, 1 | 0, 0, 0 | calibration timer and whether it times a full search |
| `count`, `fast_count` | 10, 4 | 0, 0 | the state's counter and the `band_fast` counter |
| `dcc_code` | 6 | 32 | corrector code, held until the corrector's counter is added |

## Reads

Every read holds `fll_rst` high until the comparator's release, raises `fll_strobe` for one cycle on the edge that ends the integration, raises `fll_rst` again as the strobe falls, and takes the synchronised sign `SYNC` cycles later, on the edge that starts the next step. A search or pick read changes `band`, `band_range` and `n` on its first edge, with `band_fast` high for `BAND_FAST` cycles and `div_rst` and `fll_div_rst` high for that one cycle, and holds `hold` high with `fll_en` and `cp_en` low. A relock's first read starts on the edge that raises `hold`, so the settling of `vctrl` and C1 at mid-supply overlaps the read's 10 cycles before the release. A trim read changes only `trim` and raises `trim_en`, and it pulses neither restart. The latch's output must be valid before the edge that ends the strobe's cycle, where the synchroniser's first flop takes it.

| Read | Comparator in reset | Integration | Strobe | Synchroniser | Whole read |
|---|---|---|---|---|---|
| trim, at reset or in the background | 8 | 24 | 1 | 2 | 35 cycles, 140 ns |
| pick, band 0 check and band search | 10, with `band_fast` for 7 and the restarts in the first | 18 | 1 | 2 | 31 cycles, 124 ns |

| Search | Reads, each 1 when the output is slower than `n` times the reference | Result |
|---|---|---|
| offset trim | 8 from code 0, most significant bit first, where a 1 clears the bit | the trim code, committed after the last read |
| `band_range` pick | band 15 with `n` = 20 on settings 3, then 1 or 5, then the next, where a 1 adds the bit | the lowest setting read fast, or 7 |
| band 0 check | band 0 with `n` = 13 on the picked setting | a 1 sets `range_valid`, a 0 sets `cal_err` |
| full band search | bands 8, then 4 or 12, and so on, with `n` = 13 + bin, where a 1 keeps the bit | the highest band at or below the target |
| narrowed band search | the predicted band p, then two more within bands p - 4 to p + 3 (clipped to 0 to 15) | as the full search, within those eight |
| outward walk | one read a band beyond an edge of the eight bands, unless the edge is band 0 or 15 | the first band whose read turns |

The predicted band is the bin's stored band where it is valid, else the present band plus the change in N, clipped to 0 to 15. A narrowed search whose result is its lowest band has not read that band, so its walk reads it first and then goes down one band a read until a read is slow. It ends on band 0 without reading it. One whose result is its highest band reads upwards until a read is fast, and ends on band 15 without reading further.

## Window check and hand-over

The FLL closes on the searched band. `hold` falls and `fll_en` rises on one edge, with the comparator in reset for `CLOSE_RESET` cycles and `fll_div_rst` high in the last of them, and the comparator is then released for `FLL_SETTLE` cycles. The window check samples the synchronised `win` on successive edges until `win[0]` and `win[2]` read alike on two of them. Below 0.40 VDD the band steps down by one and above 0.60 VDD up by one, each step with `band_fast` and another `FLL_SETTLE`, and a step in the direction opposite to the last one is not taken, so the check hands over where it stands. A step below band 0 or above band 15 moves `band_range` one setting that way, keeps `range_valid`, drops every stored band and runs a full search. A step beyond setting 0 or 7 sets `cal_err` and stops in `S_ERROR`.

At the hand-over `div_rst` rises for one cycle with `fll_en` falling, `fll_rst` rising, `cp_en` rising and `icp` taking `pump_code(bin, band, win[1])`, where `win[1]` is the synchronised half at the deciding edge. `div_rst` falls on the next edge. Lock is declared after `LOCK_CLEAN` consecutive cycles with neither `early` nor `late`, and the band is then stored for the bin and the bin's calibration error cleared.

## Background trim

After `BACKGROUND_PAUSE` cycles of lock the trim search runs again, 8 reads with `trim_en` high and `fll_en` low, in `trim_trial`. The `trim` port carries the trial code while these reads run and `trim_code` at every other time, and `trim_code` takes the result on the edge after the last read. A change of `speed_bin` or a loss of lock discards the search and puts `trim_code` back on `trim` on the edge that starts the relock, with `trim_en` low. The search leaves `div_rst`, `fll_div_rst` and `cp_en` alone and repeats while the loop stays locked. A bench that reads the committed code must read it while `trim_en` is low.

## Sequence lengths

Cycles at the default parameters, counted in reference edges (4 ns) from the edge that starts each step.

| Cold start, from the reset release | Cycles | Edge at the end |
|---|---|---|
| bias start, `band_fast` high | 50 | 50 |
| offset trim, 8 reads of 35 | 280 | 330 |
| `band_range` pick, 3 reads and the band 0 check, 31 each | 124 | 454 |
| full band search, 4 reads of 31 | 124 | 578 |
| FLL closed, comparator in reset | 3 | 581 |
| FLL settling | 80 | 661 |
| window check, second sample and hand-over with `div_rst` high | 1 | 662 |
| `div_rst` released | 1 | 663, 2.65 us |

| Relock on a change of `speed_bin`, from the edge that sees it | Cycles | Edge at the end |
|---|---|---|
| narrowed search, 3 reads of 31 | 93 | 93 |
| FLL closed, comparator in reset | 3 | 96 |
| FLL settling | 80 | 176 |
| window check and hand-over | 1 | 177 |
| `div_rst` released | 1 | 178, 0.71 us |

Each window step adds 81 cycles (0.32 us) and each read of an outward walk 31 (0.12 us). A recalibration on the next setting takes 208 cycles from the step to the hand-over, without window steps. After the release of `div_rst`, lock follows `LOCK_CLEAN` clean cycles and the synchroniser's 2 once the loop's phase error stays inside the lock sampler's threshold, which the logic bench closes around the model's plant. A bin change during the trim or the pick waits for the pick's end, at most 404 cycles (1.62 us) after the trim starts.

## Benches

The reset test is `benches/reset_test.py`, the `reset` bench of `signoff/pll.toml`. It compiles `benches/logic/reset_tb.sv` with `rtl/pll_ctrl.sv` in Icarus, with `-I rtl`, and runs it. The bench drives every input, asserts `rst_n` between edges for 8 cycles and releases it, then checks every output port for x or z bits in reset, right after the release and once a cycle for 3,000 cycles. Its inputs stay at known values, with the window inside 0.40 to 0.60 VDD, no lock sampler flags and a fixed pattern of signs, with the band 0 check answered slow so that the sequence runs to lock and into the background trim. `speed_bin` changes from 3 to 5 at cycle 2,000, and a second reset is asserted between edges at cycle 2,600. The script prints `unknown_outputs`, the number of output ports with an unknown bit, and names each such port. It exits non-zero when Icarus is missing, the compile or the run fails, or its log lacks the count, so a test that can't run fails.

The logic bench, `benches/logic_bench.py`, closes the module around the model's plant in cocotb. The fault `tests/cases/faults/search_sign_inverted.patch` inverts the sign that the band search reads, in the full and the narrowed search and in the outward walk, and the logic bench's failures must count it.

## Results

`python3 benches/reset_test.py` prints `unknown_outputs = 0` after 3,005 checks, with lock reached (`lock_seen = 1`).

Synthesis with `yosys -p "read_slang -I rtl rtl/pll_ctrl.sv; synth -top pll_ctrl"` gives 1,900 generic cells, of which 205 are flip-flops with asynchronous reset, no latches and no errors (Yosys 0.69, with `rtl/pump_codes.svh` as generated when this note was written). No cell library is mapped here, and no layout exists.

The logic bench (`python3 benches/logic_bench.py`), run against the plant files under `model/plant/` as `make plant` first wrote them from the schematic, printed `cases = 15` and `failures = 38`. Every failure is a case on the tt file that stopped at the pick. There, band 15 on setting 3 runs at 4.943 GHz at mid-supply, 1.1% under 5.00 GHz and inside the plant's read margin of 1.31%, so the read follows the sign of the trimmed residue and reads fast. The logic then keeps setting 3, as the plant's own rule does, and the tt file holds setting 4 alone. The cases on the ss, ff, tt at -40 C and tt at 125 C files all passed. The relock runs (`--relock --plant`) on the same files gave:

| Plant file | `relock_us` | Worst change | `cold_start_us` |
|---|---|---|---|
| ss | 1.864 | bin 0 to bin 3, residue +0.5% | 3.960 |
| ff | 1.484 | bin 0 to bin 1, residue +0.5% | 3.580 |
| tt, -40 C | 1.656 | bin 0 to bin 3, residue +0.5% | 3.752 |
| tt, 125 C | 1.712 | bin 0 to bin 2, residue +0.5% | 3.808 |
| tt | none, the pick stops on setting 3 | | |

With the fault applied to a copy, the same bench printed `failures = 41`. The three added misses are a band one above the rule's at bin 0, in the cold start and in the case of an unreachable bin, and a relock of 2.244 us from bin 3 to bin 5 after the die warms from -40 C to 125 C. Most cases on these files still met their checks under the fault, and the bench's failures rose by three only.

## Design failures

### Divider held through the offset trim

The first version held `div_rst` high from reset until the first read of the pick, because the divider has no use while both converters run from ref/2. The model's plant counts `div_rst` or `fll_div_rst` during a trim read as a restart, and a directed run showed the first trim read also keeping `div_rst` from the bias state on its start edge. `div_rst` is now high in reset and during the bias start only, and falls on the edge that starts the first trim read.
