# Loop model

The loop model in `model/pll_model.py` describes the charge-pump loop in three forms. The continuous open-loop gain carries a half-period lag for the PFD's sampling and the loop delay of the PFD and divider. The sampled loop gain in z is exact for the linearised loop. The time-domain run goes cycle by cycle, with a pump pulse as long as the phase error, and integrates the filter and the ring's phase exactly over the pulse and the rest of the cycle. It is the model that is compared with the transistor settling run.

The phase error is the feedback edge minus the reference edge, so a positive error is a late feedback edge and gives an up pulse. Time zero is the first reference edge. The frequency-locked loop is modelled as a first-order loop with a gain per second and a slew limit, settling towards its trimmed offset.

## Planned loop

The loop was checked with Icp 20 uA at typical, Kvco/N 143 MHz/V at N = 19, R 9 kOhm, C1 22 pF, C2 0.9 pF and no loop delay. The spread is a grid of five points each over res_scale 0.8 to 1.2, cap_scale 0.9 to 1.1 and Kvco within 15%, with the pump current scaled by 1/res_scale so that Icp·R holds.

| Case | Model | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|
| typical | continuous with half-period lag | 6.02 | 64.7 |
| typical | sampled | 5.70 | 67.3 |
| spread | continuous with half-period lag | 5.07 to 7.10 | 62.7 or more |
| spread | sampled | 4.83 to 6.66 | 65.0 or more |
| spread, Icp fixed at 20 uA | continuous with half-period lag | 4.10 to 8.65 | 60.9 or more |
| spread, 21.5 uA at typical | worst of both | 5.20 to 7.68 | 62.4 or more |

A loop delay of 200 ps widens the bandwidth by at most 0.05 MHz and takes at most 0.25 degrees of margin.

From a 0.5% frequency error at hand-over, the phase error stays under 10 ps after 0.536 us at typical, with a peak of 165 ps. Over the 27 corners of res_scale 0.8, 1.0 and 1.2, cap_scale 0.9, 1.0 and 1.1 and Kvco at 0.85, 1.0 and 1.15 of nominal, it takes 0.364 to 0.752 us. The slowest case is res_scale 1.2, cap_scale 1.1 and the low Kvco. A starting phase error of 100 ps adds 20 ns at typical.

## Model bench

The `model` bench (`benches/model_bench.py`) measures at its corner every block input that the loop model and the logic's plant need, from the schematic through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and then judges the loop through the logic's one pump table. Benches share no results, so it runs its own ring, pump, FLL and delay runs.

| Part | Runs | Figures |
|---|---|---|
| ring | band 15 and band 0 at 0.50 VDD on every `band_range` setting, the pick by `band_choice.pick_range`, then every band at 0.30, 0.40, 0.50, 0.60 and 0.70 VDD on the picked setting and on every setting that a pick read inside the read margin could give instead (`vco_bench.tuning_curves`) | `band_range_setting`, `band_range_reachable`, the pick's reads |
| pump | the DC current of every code at 0.40, 0.50 and 0.60 VDD, and the pump bench's switching deck at codes 0, 31 and 63 at 0.50 VDD, whose gain near zero phase over the DC current scales every code | detector gain at every code and level, `detector_delay_ps` |
| FLL | both converters with the trim bank and the comparator held in reset, the feedback clock 2% slow and 2% fast, and 2% fast at code 144 (`benches/model/converters.sp`); the comparator fed by two current sources 2% and 25% apart, on `vctrl` with C1 through the R bypass, and 2% apart with its output open as in a read (`benches/model/integrator.sp`) | converter current and gain, trim step, integrator gain and slew |
| delays | the divider's power deck at ratio 19 and 4.75 GHz for clk to fb, and the switching run for the reference edge to `up` | `loop_delay_ps` |

The FLL's figures follow from the measured parts. The rate is the converters' gain (current per unit of relative frequency error) times the integrator's gain on `vctrl` times the least Kvco/(N fref) over every bin and band it can end on, so it is the slowest case. The slew is the integrator's slower ramp at 25% times the same least ring gain. The trim step is the change of the converters' balance over 16 codes, taken as a frequency error through the converters' gain. The offset is the worst untrimmed offset of the named seeds in `model/fll_trim.toml`, with the sign of the die that the table keeps, turned from the servo's share of the reference current into a frequency error by the converters' current over their gain. The read margin is the error at which a search read of 18 cycles, on the open integrator, moves the comparator's output by twice three sigma of the latch, with the latch's spread from the same table.

The bench then runs the loop model (`pll_model.spread`, continuous and sampled, worst of each) for every speed bin, every band that the bin can end on (`pump_table.bands_of`), both halves of the window and both ends of each half, with the corner's R and C, the measured loop delay, the ring's gain at each end from the quadratic through 0.40, 0.50 and 0.60 VDD, and the detector gain at the code that `model/pump_codes.toml` holds for that key. A key that the table does not hold fails the bench. It writes the plant file in its run folder and runs `benches/logic_bench.py --plant <file> --relock` with the hand-over residue at 0.5% of either sign, and prints `relock_us` and `cold_start_us` from it. Where the co-simulation can't run, the bench says so and prints neither figure, so both rows fail while the bandwidth and margin rows are still judged. With `--plant PATH` or `--plant-folder` it writes the plant file and stops after the measurement, and `--settings` measures more settings in full.

### Plant files and the pump table

`make plant` writes `model/plant/tt.toml`, `ss.toml` and `ff.toml` (bench `plant` of `benches/design.toml`), and `tt_cold.toml` and `tt_hot.toml` at -40 C and 125 C (bench `plant_temperatures`, `--at temp=-40,125`), each by the model bench's measurement. `tt.toml` holds settings 3 and 4, since band 15 on setting 3 reads inside the read margin. At tt the pick keeps setting 4 at 25 C and -40 C and setting 3 at 125 C, so both temperature files measure settings 2 to 5 in full, and a die picked at either temperature can run at the other. Each plant file carries, beside the shared keys, the detector gain at 0.40, 0.50 and 0.60 VDD (`pump.gain_levels`, `pump.gain_at_levels`).

`make pump-table` fills the logic's one table from the plant files of tt, ss and ff (`model/pump_table.py`). For every key of speed bin, band and half that a corner reaches on its picked setting, it takes the code whose bandwidth range over every corner where the key occurs, both ends of the half and both models, is centred on 5 to 8 MHz on a log scale. The table holds no corner. `model/pump_rom.py` then writes `rtl/pump_codes.svh`, a `case` over the 224 keys of bins 0 to 6, in which a key that no corner reaches takes the code of the nearest filled band of its bin and half (the lower one on a tie), listed at the head of the file. The table does not yet cover the crossings or band currents shifted by 3 sigma.

### Results

The figures below come from the schematic, run by `signoff sim signoff/pll.toml model --corner tt,ss,ff` on the ring with its rail pair, through the table that `make pump-table` filled from the plant files that `make plant` wrote on the same design. The relock and cold-start figures come from the co-simulation of the logic with each corner's plant.

| Figure | tt | ss | ff |
|---|---|---|---|
| `band_range_setting`, and the settings a pick read inside the margin can give | 4, 4 | 6, 6 | 0, 0 |
| band kept for bins 0 to 6 | 6, 7, 8, 9, 10, 11, 12 | 7, 8, 9, 10, 11, 12, 13 | 5, 7, 8, 9, 10, 12, 13 |
| detector gain at code 0, 31, 63 (uA) | 11.85, 31.23, 50.47 | 9.33, 24.74, 40.04 | 16.20, 41.22, 65.88 |
| loop delay, clk to fb and reference to `up` (ps) | 43.7 | 51.0 | 38.3 |
| converter current, gain per unit error (uA) | 10.28, 6.70 | 9.65, 5.84 | 11.88, 6.27 |
| trim step (% a code) | 0.193 | 0.188 | 0.190 |
| integrator on `vctrl`, open (V/us per uA) | 4.43, 6.32 | 3.83, 5.81 | 4.25, 6.70 |
| Kvco/(N fref) over the bins' bands (1/V) | 0.488 to 0.893 | 0.497 to 1.145 | 0.431 to 0.675 |
| FLL rate, slowest case (1/us) | 14.5 | 11.1 | 11.5 |
| FLL slew (1/us) | 1.60 | 1.30 | 1.71 |
| FLL offset at code 128 (%) | +2.61 | -4.22 | +4.55 |
| read margin (%) | 1.47 | 1.77 | 1.59 |
| `bw_min_mhz` | 5.433 | 4.977 | 4.828 |
| `bw_max_mhz` | 7.827 | 8.359 | 6.458 |
| `pm_deg` | 63.59 | 61.40 | 62.49 |
| `relock_us` (change) | 1.636 (bin 0 to 6, +0.5%) | 1.872 (bin 0 to 1, +0.5%) | 1.480 (bin 0 to 1, +0.5%) |
| `cold_start_us` | 3.73 | 3.97 | 3.58 |
| device-points: ring, pump, FLL, delays | 1.88e7, 2.3e6, 1.33e7, 1.0e6 | 2.00e7, 2.3e6, 1.33e7, 1.0e6 | 1.81e7, 2.3e6, 1.33e7, 1.0e6 |
| device-points, whole bench | 3.54e7 | 3.66e7 | 3.47e7 |

At tt the one table holds the bandwidth and margin rows. At ss it misses by 0.5% below 5 MHz and 4.5% above 8 MHz, and at ff by 3.4% below 5 MHz. The relock row holds at every corner, and cold start is 0.58 to 0.97 us over its 3 us stretch limit. Over the three corners the fill found seven keys whose range, at their best code, spans 1.60 or more against the 1.6 between the limits: bin 0 band 7 half 0 (1.60), bin 1 band 8 half 1 (1.68), bin 3 band 10 half 1 (1.69), bin 4 band 11 half 1 (1.66), bin 5 band 12 half 1 (1.69), bin 6 band 13 half 1 (1.67) and bin 6 band 14 half 1 (1.66). Each is a key that ss reaches on setting 6 and ff on setting 0, where one code must serve Kvco/N about 1.8 times apart (design failure "One table against the corners"). On the ring before its rail pair the table held 54 keys, and the model bench gave 5.40 to 7.76 MHz at tt, 4.93 to 8.16 MHz at ss and 4.79 to 7.02 MHz at ff.

The fault `tests/cases/faults/pump_dac_reversed.patch` reverses the pump DAC's bits in the pump block. A copy of the project with it applied, run at tt with the same command, gave 3.278 to 20.647 MHz and 48.18 degrees, so all three rows fail, at 4.51e7 device-points (the whole bench, over the 3e7 planned for the fault, which counted the ring and pump parts alone).

## Design failures

**Bandwidth floor of the sampled loop.** The exact sampled loop reaches only 4.83 MHz at the low Kvco, below the specification's 5 MHz, where the continuous model gives 5.07 MHz. C2 smooths the kick of each pump pulse, so the sampled loop has almost no lag beyond that of the continuous loop without sampling. The half-period lag of the usual approximation adds peaking and widens the -3 dB bandwidth by about 5%. The spread of the loop is therefore judged on both models, taking the worst of each figure. A pump current of 21.5 uA at typical, with Icp·R held, brings the spread inside the limits on both models. The pump current is set in the pump block, so this stays open until the pump is trimmed to the measured ring gain.

**Pump current fixed over corners.** With Icp held at 20 uA while R moves by 20%, the bandwidth spreads from 4.10 to 8.65 MHz, outside both limits. The loop needs the pump current set across a resistor of the filter's kind.

**First feedback edge placed early.** A starting phase error of +200 ps came out as 199.75 ps, because the up pulse begins at the reference edge and speeds up the ring before the feedback edge arrives. The starting phase of the ring now includes that stretch of the pulse, so the first error is exactly the one asked for.

**CPU time of small matrix exponentials.** A 1000-cycle run used four times its wall time in CPU, because the linear algebra library started threads for each 4 by 4 matrix exponential. The model is to be run with `OPENBLAS_NUM_THREADS=1` set, which keeps a 1000-cycle run at 0.5 s of CPU.

**Converters measured before they settled.** The first converter runs took their currents from 48 ns after the start and read the converters' gain 11% high at tt (7.51 against 6.70 uA). Both converters, with the bias and the held nodes starting from the operating point, take about 90 ns to settle at tt and at ss, so the runs now average from 96 ns over four converter cycles, which agree with runs to 200 ns within 0.02%.

**Trim offsets are shares of current.** The FLL bench's offsets before and after trim are the servo's current over the reference converter's, while a converter's current moves by only 0.60 to 0.65 of a relative frequency change at 125 MHz (6.70 against 10.28 uA at tt), since the held node sags as the current rises. The frequency error of an untrimmed die is therefore about 1.5 times the table's offset (2.61% at tt for 1.70%), and a trim code moves the frequency by 0.19%, about 1.4 times the 0.13% that the seeds' codes suggest. The plant takes both in frequency.

**No operating point at -40 C.** The converters' run at code 144 found no operating point at tt and -40 C, and the pump bench's switching deck found none at ss once the lock sampler sat in the detector's block. The model bench tries each deck again with `itl1=2000`, with and without `noopiter`, as the FLL's lock runs do, and all points of a failed try count in its cost.

**A pick read inside the read margin.** At tt, band 15 on setting 3 reads 4.943 GHz, 1.1% below the pick's 5 GHz, inside the read margin of 1.47%, so the co-simulation's plant picked setting 3 for one sign of the residue and stopped, because the bench had measured setting 4 alone. The bench now measures in full every setting that a read inside the margin can give.

**One table against the corners.** With the pump code keyed by speed bin, band and half alone, a key that ss reaches on setting 6 and ff on setting 0 must serve Kvco/N about 1.8 times apart, which no code holds inside 5 to 8 MHz. The logic knows its `band_range` setting, so a table keyed also by the setting would separate the corners (an interface change), and the ring's tuning gain could follow the setting less steeply than the band current does, which lifts the gain on the low settings. The within-half rise at ss on setting 6 still needs more gain at the bottom of the window on the high settings, as the pump note says.
