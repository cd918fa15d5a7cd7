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

Every figure below comes from the schematic (no layout exists), from a run named in the table.
Runs marked CI are made by `signoff run signoff/pll.toml` on every landing. Nothing here is a
random-jitter figure: the ISF and noise estimate is not built yet.

| Row of the specification | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, band 0 at 0.30 VDD | at most 3.25 GHz | 2.30 | 2.06 | 3.03 | `vco` bench, CI |
| range_high, band 15 at 0.70 VDD | at least 4.75 GHz | 6.90 | 5.32 | 9.50 | `vco` bench, CI |
| band_overlap | at least 20% | 62.1 | 59.9 | 61.4 | `vco` bench, CI |
| divider_at_ring_max (own row), miscounts | 0 | 0 | 0 | 0 | `vco` bench, CI |
| fll_lock_tt and fll_lock, error after 300 ns | at most 2% | 0.43 | 0.80 | no operating point | `fll` bench, CI |
| fll_handover_tt (own row) | at most 0.5% | 0.43 | | | `fll` bench, CI |
| lock_start, phase error at the start | at least 100 ps | 118.8 | 122.8 | 120.8 | `loop` bench, settling run, CI |
| lock_tt and lock, peak-to-peak phase error, last 20 cycles | at most 10 ps | 0.035 | 0.192 | 0.000 | `loop` bench, settling run, CI |
| lock_count, miscounted cycles | 0 | 0 | not taken | 0 | `loop` bench, ten transistor cycles, CI |
| model_agreement | at most 20% | 1.1 | 1.0 | 18.1 | `loop` bench, settling run against the model, CI |
| lock_correction (own row), runs of the wrong sign | 0 | 0 | not taken | 0 | `loop` bench, ten transistor cycles, CI |
| power, corrector included | at most 20 mW | 1.10 without the corrector | | 1.37 without it | `loop` bench, ten transistor cycles, CI |

The `loop` bench at typical found band 10 with the lock voltage at 0.346 V, a ring gain of
3.66 GHz/V there and a pump current of 18.4 uA. In its settling run the phase error starts 119 ps
late, swings to 538 ps early as the 25 mV start drains, stays under 10 ps after 0.68 us and
within 1 ps of its final value of +1 ps after 1.07 us (`doc/plots/lock_settle_tt.png`, drawn by
`benches/plot_lock.py`). One time point of the whole transistor deck cost 4.5 ms of CPU time on
the session's ngspice and 20.6 ms on the stock ngspice of CI, where the 326,084 points of the
whole-loop run below would take about 1.9 hours a corner. CI therefore uses the two runs in its
place.

`make lock-full` runs the whole loop on transistors at typical (every block, with the FLL present
and disabled) from the settling run's starting point, 25 mV above the lock voltage. It was run
once on this design, outside CI, on the session's ngspice. The phase error started 233 ps late,
swung to 502 ps early, stayed under 10 ps from 0.69 us on and ended at +2.0 ps, with 0.004 ps
peak to peak and no miscounted cycle over the last 20 reference cycles
(`doc/plots/lock_full_tt.png`). The run took 326,084 time points and 1,756 s of CPU time,
band search and fit included, at 5.6 ms a time point.

At ss the restart run before the ten transistor cycles found no operating point, so the count and
the correction's sign were not taken there. The failed run voids every figure of the loop bench at
ss for `signoff`, so the loop rows stand pending there although the settling run met them. At ff the model and the
settling run differ by 18% of the step, close to the 20% limit.

The remaining rows of the specification (bandwidth, phase margin, relock, random jitter, spur,
static phase over mismatch, duty cycle, power with the corrector, and the logic's rows) wait for
parts that are not built yet. Each stands in `signoff/pending` with its reason, and CI prints that
list. The pump's band code was set against the loop model by `make pump-code`, which gives 5.60 to
7.37 MHz and at least 63.7 degrees over every band and speed bin at the three corners from the DC
pump current.

## Using it

The project needs ngspice 45 with the OSDI BSIM-CMG model of the kit, xschem, Python 3 and the
sign-off command `signoff`, which judges every figure against the specification. The last line
of a `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make tt` | installs the Python packages, netlists the cells and runs the benches at the typical corner (the main job) |
| `make test` | installs the Python packages, netlists the cells, runs the project's tests and then `signoff run signoff/pll.toml` |
| `make lock-full` | the whole loop on transistors at typical, outside CI |

CI runs `.ci/run`, which calls `make test`. A full run of it on 8 cores took 83 minutes of wall
time in `signoff run`, most of it the `fll` bench at tt on CI's stock ngspice, against the 30
minutes that CI aims at. Shortening that bench is on the pending list.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, device symbols and the netlist script |
| `blocks/` | SPICE blocks above the leaf cells |
| `benches/` | ngspice decks and bench scripts |
| `model/` | the sampled loop model |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | the project's tests, with inputs in `tests/cases/` |
| `doc/` | datasheet, design review table, design notes and plots |
