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

RESULTS_TABLE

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

CI runs `.ci/run`, which calls `make test`.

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
