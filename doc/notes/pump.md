# Phase detector, charge pump, loop filter and bias

## Design

The phase detector is two dynamic flip-flops with weak keepers, one clocked by `ref` and one by `fb`. An armed node is set high while the clock is low, and the clock edge then discharges the output node. A NAND gate and an inverter reset both flip-flops once both outputs are high. The reset path needs no added delay, because the latch reset and the output inverter already give a pulse of about 45 ps at tt.

While `rst` (the logic's `div_rst`) is high, both flip-flops are held cleared, so that the first pulse after the divider's restart starts from a reference edge and not from an up state that the reference edges set while `fb` was held. The NAND becomes an AND-OR-invert: a one-fin NMOS pulls its output low from `rst`, and a four-fin PMOS header gated by `rst` feeds its two-fin pull-up pair. The reset stays high while `rst` is, and the arms cannot charge. A release on a reference edge leaves `ref` high, so the up flop arms only in the following low phase and fires on the next reference edge. The reset inverter's PMOS has six fins, two more than before the clear, which makes up for the clear's drain on the NAND's output and keeps the reset pulse within 0.3 ps of its former width at every corner.

The charge pump sets a current of (VDD - `vref`)/R2 from a resistor of the filter's kind through the set loop, so the pump current follows 1/`res_scale` and Icp·R holds over corners. The set device (40 fins over 10.8 kOhm) is copied by a current DAC of degenerated NMOS mirrors: a base of 18 fins and segments of 1, 2, 4, 8, 16 and 32 fins, which `icp0` to `icp5` switch at their drains. Every mirror carries the same current a fin and the same 60 mV across its resistor (R11 x 18 over its fin count), so each code step adds 1/18 of the code 0 current, and the current runs from 10 uA at code 0 to 45 uA at code 63 at tt in 63 equal steps. The DAC feeds a PMOS diode of 48 fins, which biases the up source and its replica copy at four times its current. The sources are 192-fin PMOS devices, the sinks 192-fin low-threshold NMOS devices. The replica amplifier sets the common gate of both sinks so that the replica node, where the replica source and sink meet through always-on copies of the switches, equals `vctrl`. The up and down currents therefore match at whatever `vctrl` the loop holds.

The degeneration of the diode, the sources and the sinks follows the code. Each has a base resistor and two legs that `icp4` and `icp5` switch in beside it, with 16/18 and 32/18 of the base conductance, so the voltage across the degeneration stays within 80 mV to 115 mV on the sources and the diode and 60 mV to 86 mV on the sinks over every code. A fixed resistor would give 4.5 times as much at code 63 as at code 0, which either leaves code 0 with too little degeneration for its matching or code 63 with no headroom. The diode's legs are four times the sources' resistance with a quarter of their switch fins, so the diode and the sources stay a scaled copy at every code. The PMOS legs take `icp4` and `icp5` through two inverters in the cell.

Each source and sink is steered between `vctrl` and an idle node by a pair of four-fin super-low-threshold switches, so it never turns off and its drain stays near `vctrl`. The idle node is held at `vctrl` by a unity-gain buffer (a 128-fin pair, a degenerated 32-fin load and a 30 uA tail) with 1 pF on its output. Low `en` gates the switch drive only, so both currents go to the idle node and the bias and the replica loop stay settled for the hand-over.

The switch drive has a NAND gate with `en`, an inverter and then, for each switch pair, an inverter and a transmission gate of equal delay. The up path ends in the inverter at its main switch and the down path in the transmission gate, so both main switches sit three stages behind the detector. The up NAND's pull-down stack has one fin against two in the down NAND, which turns the up switch on later and removes the 8 ps to 10 ps of static phase that the drive gave with equal gates.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| up, dn | in | detector outputs |
| icp0 to icp5 | in | pump code, icp0 the least significant bit |
| en | in | high steers the currents to `vctrl`, low to the idle node |
| vref | in | set loop reference, tied to `vbias` in the loop |
| vctrl | inout | control voltage |

The loop filter holds R (9 kOhm), C1 (22 pF) and C2 (0.9 pF) with low-threshold transmission gates for the hold and the R bypass. C1's node is the port `c1`, which the window monitor reads, and the block puts 1 fF times `wire_scale` on it. The bias generator contains a self-biased current reference with a start-up circuit, a resistor divider for `vbias`, `vlo`, `vhi` and the input of `vmid`, and a class-AB source-follower buffer that drives `vmid`.

| Block | Leaf cell | Ports |
|---|---|---|
| `pfd` | `phase_detector`, `lock_sampler` | vdd vss ref fb rst up dn early late |
| `pump` | `charge_pump` | vdd vss up dn icp0 icp1 icp2 icp3 icp4 icp5 en vref vctrl |
| `filter` | `loop_filter` | vdd vss vctrl c1 vmid hold fll_en |
| `bias` | `bias_gen` | vdd vss en ibias vbias vmid vlo vhi |

The leaf cell of `pfd` is named `phase_detector` because a subcircuit cannot share the block's name. In the loop, `vref` of the pump is tied to `vbias`. `ibias` sources 2 uA from VDD into a diode-connected NMOS of its user.

## Matching

The up and down currents differ by the main source against its replica copy and by the main sink against its replica copy. The DAC and the PMOS diode are common to both and set only the absolute current. A pair of n fins differs by 28 mV/sqrt(n) of threshold, and its current by that times gm/(I(1 + gm·Rs)), about 2 mV/(n·kT/q + I·Rs) for the 192-fin devices in weak inversion. The voltage across the degeneration therefore sets the match, which is why the legs hold it near constant over the codes. Code 0 has the least, 80 mV on the sources and 60 mV on the sinks.

| Pair | Fins | Degeneration at code 0, 31, 63 | Estimated share of up against down (sigma) |
|---|---|---|---|
| up source against replica source | 192 | 80, 115, 98 mV | 1.7% to 1.8% at code 0 |
| down sink against replica sink | 192 | 60, 86, 74 mV | 2.1% to 2.2% at code 0 |
| sum of squares | | | 2.7% to 2.8% at code 0, about 2% at codes 31 and 63 |

The replica amplifier's offset (32-fin pair, 4-fin load) moves the replica node off `vctrl` and acts through the degenerated devices' output resistance. It is not separated in the seed runs, which include it.

The idle buffer's offset moves no current, but the drains of the sources and sinks carry about 25 fF between them, so every millivolt between the idle node and `vctrl` is shared into `vctrl` at each pulse, about 2.5 ps of static phase at 10 uA and 0.6 ps at 45 uA. The buffer's pair has 128 fins and its load is degenerated for that reason, and its tail of 30 uA keeps its output resistance low, because the idle currents' own mismatch flows through it. Code 0 is therefore the worst code for the static phase as well as for the match.

## Testbench

The `pump` testbench (`benches/pump_bench.py`) runs the detector, pump, filter and bias on transistors. Clocks and logic levels, the code bits among them, reach them through 1 kOhm with 20 ps edges. It first picks the `band_range` setting by the logic's rule (`model/band_choice.pick_range`) from its own runs of the ring (`vco` block with its buffer), band 15 at 0.50 VDD on three trial settings and band 0 at 0.50 VDD on the picked one, then the band for N = 19 on that setting by the sequencer's rule (`band_choice.choose`) from the same ring deck and its cache, and measures the ring's gain at the lock voltage from a quadratic through 0.40, 0.50 and 0.60 VDD (`band_choice.lock_point`). The setting's three bits reach the ring through 1 kOhm with 1 fF times `wire_scale`, as the band bits do. The bench prints each read of the pick (`band_range<setting>_band<band>_50_ghz`) and `band_range_setting`, and a pick whose band 0 reads too fast (`RangeError`) or a window check beyond band 0 or 15 (`BandError`) fails the bench after those figures. At codes 0, 31 and 63 it then runs, nominally and with each of the five seeds:

- a DC sweep of the up and down currents into a held `vctrl` from 0.30 to 0.70 VDD,
- a switching run with `vctrl` starting at the lock voltage on the filter: three cycles with the feedback edge 15 ps early, aligned and 15 ps late in the nominal run, and two cycles, 15 ps early and late, with each seed.

The charge per cycle into `vctrl` against the phase offset gives the static phase (the offset of zero charge) and the detector gain (its slope), so the gain is measured near zero phase and never taken from the DC current. The pump current's component at 250 MHz, read at the static phase, times the impedance at 250 MHz of the filter's R, C1 and C2 at the corner's scales gives the ripple on `vctrl`, and the ring's gain turns it into the reference sideband, Kvco·A/(2 f_ref). Each row is the worst over the three codes: the window mismatch over the nominal sweeps, the seed spread (the root mean square of the five seeds about the nominal run) over the codes, the static phase as the worst magnitude over the 18 switching runs, and the spur as the highest.

The bench fits its budget of 1.1e7 device-points a corner with three codes because each switching cycle is 1 ns long in place of the 4 ns reference period. The cycle holds 0.2 ns before the edges, the pulse and its settling. The mean current over its last 0.2 ns, which is the switches' leakage and the idle node's recovery, stands in for the remaining 3 ns of the period, both in the charge per cycle and in the pump's power, and it is removed before the 250 MHz component is taken. The seed runs drop the aligned cycle, which only the linearity figure needs. The DC sweeps count no time points. The switching runs take 1 ps steps.

| Cycle | Code | Static phase (ps) | Detector gain (uA) | 250 MHz component (nA) | Pump power (uW) |
|---|---|---|---|---|---|
| 4 ns, true period | 0 | -2.059 | 11.828 | 1.818 | 44.41 |
| 1 ns, idle tail for the rest | 0 | -2.088 | 11.907 | 1.851 | 44.41 |
| 4 ns, true period | 63 | -1.012 | 49.792 | 8.048 | 97.49 |
| 1 ns, idle tail for the rest | 63 | -1.025 | 50.099 | 8.180 | 97.50 |

The comparison above was run at tt, nominal, at the lock voltage of the pump bench, on the design before the sink legs were lowered to 60 mV, with `pump_bench.switching` called directly at both cycle lengths. The short cycle reads the static phase within 0.03 ps, the gain 0.6% to 0.7% high and the spur 0.15 dB high.

The same comparison was run on the committed design at ss and ff, nominal, with `vctrl` held at 0.50 VDD instead of the lock voltage:

| Corner | Cycle | Code | Static phase (ps) | Detector gain (uA) | 250 MHz component (nA) | Pump power (uW) |
|---|---|---|---|---|---|---|
| ss | 4 ns | 0 | -2.715 | 9.827 | 2.120 | 36.35 |
| ss | 1 ns | 0 | -2.756 | 9.856 | 2.130 | 36.35 |
| ss | 4 ns | 63 | 0.830 | 39.013 | 8.047 | 74.96 |
| ss | 1 ns | 63 | 0.789 | 39.130 | 8.088 | 74.95 |
| ff | 4 ns | 0 | -0.583 | 15.044 | 1.669 | 60.30 |
| ff | 1 ns | 0 | -0.567 | 15.252 | 1.842 | 60.30 |
| ff | 4 ns | 63 | -0.379 | 65.070 | 7.876 | 134.73 |
| ff | 1 ns | 63 | -0.340 | 65.951 | 8.529 | 134.74 |

At both corners the short cycle reads the static phase within 0.05 ps and the power within 0.01 uW. It reads the gain 0.3% high at ss and 1.4% high at ff, and the 250 MHz component 0.04 dB high at ss and 0.7 dB to 0.9 dB high at ff, where the switches leak most, so the spur row errs on the safe side.

## Results

Every figure comes from the schematic, in the runs `signoff sim signoff/pll.toml pump --corner tt`, `--corner ss` and `--corner ff` on the ring with the three-bit `band_range` setting, at the moved corners (ss at 0.665 V and -40 C, ff at 0.735 V and 125 C, with R 20% and C 10% high at ss and both low at ff). The pump, detector, filter and bias are those of the runs before, so what moved comes from the corners and from the lock point that the new ring gives.

| Figure | tt | ss | ff |
|---|---|---|---|
| `band_range_setting` | 4 | 6 | 0 |
| band 15 at 0.50 VDD on the trial settings (GHz) | 4.943 (3), 6.245 (5), 5.613 (4) | 3.582 (3), 4.645 (5), 5.245 (6) | 6.986 (3), 5.829 (1), 5.347 (0) |
| band 0 at 0.50 VDD on the picked setting (GHz) | 2.342 | 2.051 | 2.585 |
| lock band for N = 19 | 11 | 13 | 12 |
| vctrl at lock (% VDD) | 58.4 | 51.1 | 53.1 |
| ring gain at lock (GHz/V) | 3.38 | 3.44 | 2.46 |
| DC current at lock, code 0, 31, 63 (uA) | 10.07, 26.73, 43.26 | 7.91, 21.18, 34.70 | 13.96, 35.76, 57.45 |
| detector gain over DC current, code 0, 31, 63 | 1.184, 1.169, 1.153 | 1.186, 1.173, 1.157 | 1.164, 1.153, 1.141 |
| late-side gain over early-side gain, code 0, 31, 63 | 0.969, 0.990, 0.998 | 1.028, 1.032, 1.036 | 0.981, 1.012, 1.019 |
| up at 0.30 and 0.70 VDD, code 63 (uA) | 44.66, 38.96 | 35.01, 31.67 | 59.53, 48.62 |
| `mismatch_window_pct`, worst code (%) | 0.164 (63) | 0.063 (63) | 1.235 (63) |
| window mismatch, code 0, 31, 63 (%) | 0.056, 0.068, 0.164 | 0.021, 0.045, 0.063 | 0.314, 0.358, 1.235 |
| `mismatch_sigma_pct`, worst code (%) | 2.364 (0) | 2.695 (0) | 2.230 (0) |
| seed spread, code 0, 31, 63 (%) | 2.364, 1.494, 1.198 | 2.695, 1.914, 1.902 | 2.230, 1.211, 0.875 |
| static phase nominal, code 0, 31, 63 (ps) | -2.58, -2.26, -1.21 | -3.05, -2.50, -1.86 | 2.55, 1.34, 1.60 |
| `static_phase_ps`, worst of 18 runs (ps) | 5.97 (code 0, seed 11) | 7.23 (code 0, seed 11) | 6.06 (code 0, seed 59) |
| `spur_dbc`, worst of 18 runs (dBc) | -86.2 (code 63) | -86.5 (code 63) | -87.6 (code 63) |
| reset pulse (ps) | 44.2 | 52.5 | 38.9 |
| pump power, code 0, 31, 63 (uW) | 44.1, 70.4, 96.8 | 31.5, 51.4, 71.7 | 68.6, 104.9, 141.4 |
| detector power (uW) | 2.34 | 1.98 | 3.08 |
| device-points | 9.44e6 | 9.44e6 | 9.44e6 |
| CPU (s, machine shared with other runs) | 146 | 167 | 155 |

Every row of the bench is met at every corner: the static phase within 15 ps, the spur below -35 dBc and both mismatch rows within 3%. The static phase row holds at the lock voltage of N = 19 alone, where every switching run starts `vctrl`. After the window check the loop can lock with C1 anywhere from 0.40 to 0.60 VDD, and the bench does not measure the static phase there.

The static phase of each seed at tt in ps, with its up against down mismatch at the lock voltage:

| Run | code 0 | code 31 | code 63 |
|---|---|---|---|
| seed11 | -5.97 (+3.36%) | -4.37 (+2.25%) | -3.05 (+1.78%) |
| seed23 | 2.10 (-1.62%) | 1.76 (-0.87%) | 2.57 (-0.43%) |
| seed37 | -1.83 (+3.12%) | -2.39 (+2.05%) | -1.59 (+1.94%) |
| seed41 | -2.55 (+0.26%) | -3.94 (+0.28%) | -3.23 (+0.29%) |
| seed59 | 3.76 (+1.97%) | 1.84 (+1.09%) | 2.34 (+0.43%) |

Against the runs on the two-bit ring at the old corners, the lock point moved most. At tt the pick gives setting 4, on which band 11 keeps 4.75 GHz at 58.4% of VDD against band 10 at 52.6% before, and there the nominal static phase at code 0 went from -1.33 ps to -2.58 ps and the worst seed from 4.91 ps to 5.97 ps. The DC sweeps at tt are unchanged to the printed digits, so these moves come from the switching runs' start at the higher lock voltage. At ss, now cold, the window mismatch fell from 2.01% to 0.06% and the fall of the up current at code 63 across the window from 22% to 10%, while the seed spread at code 0 rose from 2.33% to 2.70% and the worst static phase from 4.99 ps to 7.23 ps. At ff, now hot, the window mismatch rose from 0.08% to 1.24% (code 63 at 0.30 VDD, 59.53 against 58.80 uA), and the up current at code 63 falls by 18% across the window. The reset pulse is 52.5 ps at ss and 38.9 ps at ff, against 60.6 ps and 33.5 ps at the old corners, so ss is now inside 40 ps to 60 ps and ff is 1.1 ps short of it. The pick's four ring runs and the band search on the new ring add 1.84e6 device-points, and the bench spends 9.44e6 a corner against 7.60e6, inside its 1.1e7. The codes and seeds of each corner now run side by side, each in a folder of its own, so that the bench's 18 sweeps and switching runs take a core each from the shared pool.

The current follows 1/`res_scale`, so it is 7.9 uA to 35 uA at ss and 14 uA to 57 uA at ff, with Icp·R the same at every corner. At code 63 the up current falls by 13% at tt, 10% at ss and 18% at ff from 0.30 to 0.70 VDD, where the source, its degeneration and the switch share about 0.2 V, while the replica holds up and down within 1.3%. The detector gain near zero phase is 14% to 19% above the DC current, more at code 0 than at code 63, so the code table and the loop model take the measured gain. The reset pulse is 38.9 ps at ff, outside 40 ps to 60 ps, and the charge against phase does not bend at zero as a dead zone would (late over early gain 0.97 to 1.04).

The fault run with the replica amplifier's inputs swapped (`tests/cases/faults/replica_opamp_swapped.patch` applied to a copy of the committed design, then `signoff sim signoff/pll.toml pump --corner tt`) gave 192.7 ps of static phase (code 31), a window mismatch of 199% and 7.52e6 device-points, so `static_phase` fails with it within the same budget.

## Pump code

`make pump-code` runs `benches/pump_code.py` (bench `pump_code` of `benches/design.toml`) at tt, ss and ff. At each corner it measures:

- the up and down currents into a held `vctrl` at every code at 0.40, 0.50 and 0.60 VDD, from one deck of DC sweeps,
- the detector gain at codes 0, 31 and 63 at 0.50 VDD with the pump bench's switching run, as a ratio to the DC current that is taken linear in the code between them, so the gain at every code and level is the DC current there times that ratio,
- the `band_range` setting by the logic's pick (`band_choice.pick_range`) on its own ring runs, as the pump bench takes it, and printed with its reads,
- for every speed bin, on that setting, the band that the search gives, the band above it that the window check can move to, and the band that the check keeps where it steps further (`band_choice.choose`, `Choice.candidates` and `Choice.band`), the ring at 0.40, 0.50 and 0.60 VDD and its gain at each point from a quadratic through them.

For each case of bin, band and half of the window (0.40 to 0.50 VDD and 0.50 to 0.60 VDD) it runs the project's loop model (`model/pll_model.spread`, continuous and sampled, with the corner's R and C) at both ends of the half, each with its own ring gain and detector gain, and picks by a binary search the code whose range of bandwidth is centred on 5 MHz to 8 MHz on a log scale. It prints each case's code and figures and writes no file. The logic's one table by bin, band and half, with no corner, is filled by `make pump-table` from the model bench's plant files of tt, ss and ff (model note), and the loop bench reads its code from that table.

The runs on the ring with the three-bit `band_range` setting (`signoff sim benches/design.toml pump_code --corner tt`, `--corner ss` and `--corner ff`, one corner a run, at the moved corners: ss at 0.665 V and -40 C, ff at 0.735 V and 125 C) gave the figures below, from the schematic. The bandwidth and margin are the loop model's (`model/pll_model.spread`, continuous and sampled, at the corner's R and C) over both ends of every case's half.

| Figure | tt | ss | ff |
|---|---|---|---|
| `band_range_setting` | 4 | 6 | 0 |
| band 15 at 0.50 VDD on the trial settings (GHz) | 4.936 (3), 6.237 (5), 5.606 (4) | 3.578 (3), 4.641 (5), 5.241 (6) | 6.978 (3), 5.821 (1), 5.339 (0) |
| band 0 at 0.50 VDD on the picked setting (GHz) | 2.341 | 2.051 | 2.584 |
| band kept for bin 0 to bin 6 | 5, 6, 8, 8, 9, 10, 11 | 7, 8, 9, 10, 11, 12, 13 | 4, 6, 7, 8, 9, 11, 12 |
| cases (bin, band, half) | 28 | 28 | 28 |
| codes | 7 to 17 | 2 to 16 | 13 to 22 |
| least bandwidth (MHz) | 5.40 (bin 5, band 11, half 0) | 4.98 (bin 2, band 8, half 0) | 5.68 (bin 0, band 4, half 0) |
| greatest bandwidth (MHz) | 7.40 (bin 0, band 5, half 0) | 8.05 (bin 0, band 7, half 0) | 7.06 (bin 0, band 5, half 0) |
| least phase margin (deg) | 64.0 | 61.9 | 63.5 |
| Kvco/N over the cases (MHz/V) | 120 to 203 | 124 to 283 | 102 to 152 |
| DC current at code 0, 31, 63 at 0.50 VDD (uA) | 10.14, 27.00, 44.15 | 7.91, 21.19, 34.76 | 14.00, 36.00, 58.25 |
| detector gain over DC current at code 0, 31, 63 | 1.173, 1.161, 1.147 | 1.184, 1.171, 1.156 | 1.160, 1.148, 1.134 |
| smallest and largest code step (uA) | 0.51, 0.76 | 0.41, 0.56 | 0.60, 1.23 |
| device-points | 1.24e7 | 1.28e7 | 1.48e7 |
| CPU (s, machine shared with other runs) | 213 | 223 | 237 |

No case sits at code 0 or 63. The table now holds, at every corner, the band that the search gives and the one above it for every bin, and at tt bin 2 and at ss bin 1 the window check keeps the upper one. The loop bench's band for bin 6 has a code at every corner (band 11 at tt, 13 at ss and 12 at ff).

Against the draft on the two-bit ring at the old corners, ss moved most. On setting 6 the tuning current is scaled with the band current, so Kvco/N runs from 124 MHz/V to 283 MHz/V over the cases, and within one half of the window at the low bands it rises by about 45% (133 to 194 MHz/V at bin 0, band 7, half 0). One code can't hold that with the corner's R and C inside 5 MHz to 8 MHz, and the draft's range at ss is 4.98 MHz to 8.05 MHz. At ff the ring is now hot and on setting 0, so its gain is lower than before (102 to 152 MHz/V), and the codes move up to 13 to 22. The code steps are uneven at the carries into `icp4` and `icp5`, where the degeneration legs switch in, by up to a factor of 2 at ff, and the table takes the measured current at every code, so the draft holds them. The mend at ss is in the tuning law, by raising the ring's gain at the bottom of the window on the high settings, since the code follows the half and a finer split of the window would take another monitor level.

## Design failures

**Reset pulse too long.** Four delay inverters in the reset path gave an 85 ps pulse at tt. The latch reset and the output inverter alone take about 45 ps, so the delay stages were removed and the pulse is set by the sizes of the reset devices.

**Reset pulse outside 40 ps to 60 ps.** The detector's reset pulse was 60.6 ps at ss and 33.5 ps at ff at the old corners, and is 52.5 ps at ss and 38.9 ps at ff at the moved ones. It was left as it is, because the static phase, the spur and the linearity through zero phase meet their limits with it at every corner, and it stays open against the plan's range.

**Metastable detector.** The operating point found the flip-flops' keepers at mid-supply, and the transient later stopped with a time step too small while they resolved. The testbench starts `up` and `dn` at zero with `.ic`, and every deck that holds the detector must do the same.

**Floating nodes when disabled.** Turning the pump's bias off with `en` left the replica and switch nodes floating between off devices, and the transient aborted at the falling edge of `en`. Now `en` only gates the switch drive, and the bias and replica loop stay on.

**Hold too slow at ss.** With 24 fins in the C1 hold switch the hold took 68 ns at ss. The switch now has 64 fins and settles in 39 ns.

**Pump current tripled over the bands.** The first code gave 15 uA plus 2 uA a band, so the closed-loop bandwidth at tt ran from 9.3 MHz at band 4 to 14.6 MHz at band 10. The ring's gain rises with the band about as fast as N does, so Kvco/N hardly changes, and the band step became 1/34 of the band 0 current.

**Pump mismatch of 13% to 17%.** Sources and sinks of 0.36 uA a fin without degeneration gave 7.7 ps of static phase for each sigma. The sources and sinks became 192 fins over 4 kOhm, and the measured spread 1.3% to 2.3% rms.

**Operating point lost at ff, and shunts on the filter.** The first testbench needed `rshunt=1e12` on every node, and its first transient at ff still failed. The testbench now holds no shunt and sets `.ic` on `vctrl` alone, since with `.ic` on both sides of the R bypass switch the first Newton pass met a singular matrix. The DC currents come from a DC sweep that continues from one operating point. Each switching run and DC sweep starts its operating point with gmin stepping (`noopiter`), because the plain Newton pass from the zero guess met a singular matrix inside a device with some seeds. Gmin stepping in turn failed once at ff (seed 11) and met a singular matrix once with the replica fault, so a run that fails is repeated once from a plain Newton pass, and the time points of both runs count in the bench's cost.

**Time step too small at source breakpoints.** With a 2 ps maximum step the switching run stopped at a breakpoint of the feedback source with a step of 2.5e-24 s, with trap and gear alike and with the edge times on whole picoseconds. The switching runs use 1 ps steps. With the first pump, 1 ps steps agreed with 0.5 ps within 1% on the charge per cycle, and 5 ps steps read 60% high.

**Testbench drivers under mismatch.** With the clocks through kit-sized inverters, the seeds offset the drivers too, and the skew between the reference and feedback drivers added to the static phase. The clocks now come through a source resistance with 20 ps edges.

**Idle buffer offset.** With an 8-fin pair and a 2-fin load the idle node sat 25 mV above `vctrl` with seed 11, and the charge shared at each pulse gave 33 ps of static phase at tt. The output resistance of the buffer (about 1/gm) also turned the idle currents' mismatch into a further offset. The pair now has 128 fins, the load is degenerated and the tail is 30 uA, and seed 11 gives 1.7 ps at tt.

**Static phase from the switch drive.** With equal NAND gates the nominal static phase was -8 ps to -11 ps at tt for every size of the switches and drive inverters tried, because the up switch delivered more charge per pulse than the down switch. A one-fin pull-down stack in the up NAND brought it under 1 ps at every corner.

**Detector gain above the DC current.** The gain near zero phase was 13% to 22% above the DC current with 8-fin switches, and 11% to 12% with 2-fin switches at about 21 uA. With the 4-fin switches of the coded pump it is 14% to 20%. At each switch-over the drains of the sources and sinks are kicked by the switches' gate and channel charge and settle into `vctrl` with a time constant of about 50 ps, close to the pulse width, so the share of that charge that reaches `vctrl` grows with the pulse. The attempts, at tt:

| Attempt | Gain over DC current |
|---|---|
| steering with 4-fin low-Vt switches, equal drive | 16.2% |
| 8-fin and 16-fin super-low-Vt switches, drive inverters and transmission gates sized over 1 to 6 fins | 10.5% to 16% |
| cross-coupled inverters between each pair of switch gates to align their crossings | 23% |
| drive inverters sized for a low crossing on the PMOS pair and a high crossing on the NMOS pair | 27 uA against about 22.5 uA, with 15 ps of static phase |
| cross-coupled NOR gates on the PMOS pair and NAND gates on the NMOS pair (make before break), 2-fin to 32-fin switches | 10.3% to 27%, with 11 ps to 16 ps of static phase before any trim |
| present drive with 1-fin, 2-fin, 4-fin and 8-fin switches | 6.7%, 11.7%, 15.6%, 17.3% |

The excess falls with the switch size in every arrangement, so the charge that the switches themselves move at each switch-over is the main cause, and a make-before-break drive alone does not remove it. One-fin switches gave 6.7% but 3.2% of up against down at the ends of the window, so the band-coded design kept two fins, at 11% to 12% over the corners. The coded pump needs four (see the sink's headroom below). The code table and the loop model take the measured gain, so the loop's bandwidth holds, and the gain's spread over corners is what the excess costs.

**No band-only current holds 5 MHz to 8 MHz.** On one band Kvco/N runs from 128 MHz/V (0.40 VDD, ss, N = 13) to 207 MHz/V (0.60 VDD, tt, N = 16), and the loop model gave 4.6 MHz to 8.1 MHz with one current. The band bits were replaced by a 6-bit code from 10 uA to 45 uA, which the logic takes from the band, the speed bin and the half of the window, and the draft table of `make pump-code` centres every case between 5.40 MHz and 7.40 MHz.

**One degeneration resistor over a 4.5 to 1 range.** With a fixed resistor the degeneration at code 63 is 4.5 times that at code 0. Sized for matching at code 0 (80 mV), it takes 360 mV at code 63, which the 0.2 V of headroom at the window's ends can't hold, and sized for headroom at code 63 it leaves code 0 about 20 mV, about 4% sigma of up against down by the estimate above. The degeneration of the diode, the sources and the sinks now has legs that `icp4` and `icp5` switch in, which hold 60 mV to 115 mV over every code for 14 more devices. Switching every bit would hold it flat, but costs 30 more devices in every run that holds the pump.

**Sink out of headroom at code 63.** The first coded pump, with 2-fin switches and 80 mV sink legs, gave 13.0% of up against down at code 63 and 3.1% at code 31 at tt, both at 0.30 VDD. There the 2-fin switch dropped 115 mV at 38 uA and left the sink 5 mV, and the replica amplifier's output topped out at 0.35 V with the replica node 36 mV above `vctrl`. With 4-fin switches tt gave 1.0%, but ss still gave 6.3% at code 63 and 3.7% at code 31. DC sweeps at ss, code 63, of three changes gave 2.0% with the sink legs at 60 mV, 2.5% with 8-fin sink switches and 3.4% with 384-fin sinks. The sink legs were lowered to 60 mV, which raised the seed spread at code 0 from 2.17% to 2.37% at tt, and the design gives 2.0% at ss.

**Three codes in one bench's budget.** The switching runs of the band-coded bench took 1.7e6 device-points each with three 4 ns cycles, so three codes would have taken about 3.1e7 a corner. The cycles are now 1 ns, with the idle current of their last 0.2 ns carried over the rest of the period, and the seed runs take two cycles. The bench takes 7.5e6 a corner with three codes. The check against true 4 ns cycles is in the testbench section.

**Sweeps of every code in one deck.** The first code deck for `make pump-code` read the up currents of a sweep after the down sweep, and ngspice stopped with `RHS "up_current[0]" invalid`, because each DC sweep makes a new plot. Each sweep is now read as soon as it ends.

**Loop gain near zero phase against the loop's settling.** The loop bench's model now takes the pump's gain near zero phase at the table's code (16.32 uA at code 7 at tt) in place of the DC current, and its agreement with the settling run fell from 1.96% to 16.64% against a limit of 20%, with 5.75% and 8.58% on the late and early runs. The model run again on the same settling waveform, outside the bench, with the DC current of that code (about 13.96 uA) gave 1.81%, and with 15 uA gave 8.64%. The settling run starts up to 680 ps off, where the switches' fixed charge a pulse is small against the charge of the pulse, so its large-signal gain is the DC current, while the gain near zero phase sets the bandwidth. The bench keeps the gain near zero phase, as the loop's bandwidth rows need, and the agreement row is met with less margin than before.

**Loop bench over its device-points.** The coded pump has 18 more devices (75 against 57), which the settling run, the restart run and the ten-cycle runs all hold, and the loop bench took 7.04e7 device-points at tt against 6.55e7 before (settling run 2.76e7, late and early runs 1.72e7 each, restart 5.2e6, ring 2.7e6, pump gain 4.3e5). The settling run is still drifting by about 1 ps every 10 cycles at its last cycle, so it can't be cut to make up the difference, and this stays open.

**Clear on the reset gate's output.** The one-fin NMOS of the clear on the NAND's output lengthened the reset pulse by about 1 ps at every corner (44.2 to 45.2 ps at tt, 61.0 to 62.3 ps at ss and 33.3 to 34.1 ps at ff in single switching runs at code 0), since that node is on the reset path. Six fins in the reset inverter's PMOS in place of four brought it back (44.2, 60.8 and 33.4 ps in the same runs).

**Bench stopped at its time limit.** The first runs of the bench on the new ring at ss and ff (`signoff sim signoff/pll.toml pump --corner ss`) were stopped by signoff after the bench's 30 minutes with 29 and 30 of their 46 runs done. The runs went one after another, and each waited for a core of the shared pool while eight long runs of other benches held them. The nominal and seed runs of every code now go side by side, each with its own folder, and the bench then took about 18 minutes at ss and ff.

**No operating point at ss with the lock sampler.** Once the lock sampler sat in the detector's
block, the switching run of seed 37 at code 31 found no operating point at ss and -40 C from
either of the bench's two starts (gmin stepping, then a plain Newton pass), and the bench stopped
in the CI run of e5cfb73. The same deck solved with the iteration limit raised to 2,000. The bench
now tries two more starts with `itl1=2000`, with and without `noopiter`, and the time points of
every failed start count in its cost (CI run of 160cc8d, every corner).
