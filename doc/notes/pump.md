# Phase detector, charge pump, loop filter and bias

## Design

The phase detector is two dynamic flip-flops with weak keepers, one clocked by `ref` and one by `fb`. An armed node is set high while the clock is low, and the clock edge then discharges the output node. A NAND gate and an inverter reset both flip-flops once both outputs are high. The reset path needs no added delay, because the latch reset and the output inverter already give a pulse of about 45 ps at tt.

The charge pump sets a current of (VDD - `vref`)/R2 from a resistor of the filter's kind through the set loop, so the pump current follows 1/`res_scale` and Icp·R holds over corners. The set device (40 fins) is copied by a degenerated NMOS mirror of 34 fins plus segments of 1, 2, 4 and 8 fins, which band0 to band3 switch at their drains, so each band step adds 1/34 of the band 0 current. The mirror feeds a PMOS diode of 48 fins, which biases the up source and its replica copy at four times its current. The sources are 192-fin PMOS devices over 4 kOhm, the sinks 192-fin low-threshold NMOS devices over 4 kOhm. The replica amplifier sets the common gate of both sinks so that the replica node, where the replica source and sink meet through always-on copies of the switches, equals `vctrl`. The up and down currents therefore match at whatever `vctrl` the loop holds.

Each source and sink is steered between `vctrl` and an idle node by a pair of two-fin super-low-threshold switches, so it never turns off and its drain stays near `vctrl`. The idle node is held at `vctrl` by a unity-gain buffer (a 128-fin pair, a degenerated 32-fin load and a 30 uA tail) with 1 pF on its output. Low `en` gates the switch drive only, so both currents go to the idle node and the bias and the replica loop stay settled for the hand-over.

The switch drive has a NAND gate with `en`, an inverter and then, for each switch pair, an inverter and a transmission gate of equal delay. The up path ends in the inverter at its main switch and the down path in the transmission gate, so both main switches sit three stages behind the detector. The up NAND's pull-down stack has one fin against two in the down NAND, which turns the up switch on later and removes the 8 ps to 10 ps of static phase that the drive gave with equal gates.

The loop filter holds R (9 kOhm), C1 (22 pF) and C2 (0.9 pF) with low-threshold transmission gates for the hold and the R bypass. The bias generator contains a self-biased current reference with a start-up circuit, a resistor divider for `vbias`, `vlo`, `vhi` and the input of `vmid`, and a class-AB source-follower buffer that drives `vmid`.

| Block | Leaf cell | Ports |
|---|---|---|
| `pfd` | `phase_detector` | vdd vss ref fb up dn |
| `pump` | `charge_pump` | vdd vss up dn band0 band1 band2 band3 en vref vctrl |
| `filter` | `loop_filter` | vdd vss vctrl vmid hold fll_en |
| `bias` | `bias_gen` | vdd vss en ibias vbias vmid vlo vhi |

The leaf cell of `pfd` is named `phase_detector` because a subcircuit cannot share the block's name. In the loop, `vref` of the pump is tied to `vbias`. `ibias` sources 2 uA from VDD into a diode-connected NMOS of its user.

## Matching

The up and down currents differ by the main source against its replica copy and by the main sink against its replica copy. The mirror from the set device and the PMOS diode are common to both and set only the absolute current. A pair of n fins differs by 28 mV/sqrt(n) of threshold, and its current by that times gm/(I(1 + gm·Rs)). The sources and sinks run at about 0.11 uA a fin, in weak inversion (gm/I of 23/V at 125 C to 43/V at -40 C), with 80 mV to 100 mV across their degeneration.

| Pair | Fins | Degeneration | Share of up against down (sigma) |
|---|---|---|---|
| up source against replica source | 192 | 4 kOhm, gm·Rs 1.8 to 3.4 | 1.7% to 2.0% |
| down sink against replica sink | 192 | 4 kOhm, gm·Rs 1.8 to 3.4 | 1.7% to 2.0% |
| sum of squares | | | 2.4% to 2.8% |

The replica amplifier's offset (32-fin pair, 4-fin load) moves the replica node off `vctrl` and acts through the degenerated devices' output resistance. It is not separated in the seed runs, which include it.

The idle buffer's offset moves no current, but the drains of the sources and sinks carry about 23 fF between them, so every millivolt between the idle node and `vctrl` is shared into `vctrl` at each pulse, about 1 ps of static phase. The buffer's pair has 128 fins and its load is degenerated for that reason, and its tail of 30 uA keeps its output resistance low, because the idle currents' own mismatch flows through it. The measured spread below is the root mean square of the five seeds of `mismatch.apply` about the nominal run, at each corner.

## Testbench

The `pump` testbench (`benches/pump_bench.py`) runs the detector, pump, filter and bias on transistors. Clocks and logic levels reach them through 1 kOhm with 20 ps edges. It first finds the lock band for N = 19 by the sequencer's binary search on the ring (`vco` block with its buffer, at mid-supply) and measures the ring's gain at the lock voltage from a quadratic through 0.40, 0.50 and 0.60 VDD. At the lock band it then runs, nominally and with each of the five seeds:

- a DC sweep of the up and down currents into a held `vctrl` from 0.30 to 0.70 VDD,
- three reference cycles with the feedback edge 15 ps early, aligned and 15 ps late, with `vctrl` starting at the lock voltage on the filter.

The charge per cycle into `vctrl` against the phase offset gives the static phase (the offset of zero charge) and the detector gain (its slope). The pump current's component at 250 MHz, read at the static phase, times the impedance at 250 MHz of the filter's R, C1 and C2 at the corner's scales gives the ripple on `vctrl`, and the ring's gain turns it into the reference sideband, Kvco·A/(2 f_ref). The static phase is the worst magnitude over the six runs, and the spur the highest. The switching runs take 1 ps steps, and each run costs about 1.7e6 device-points, 1.04e7 for the bench at one corner.

## Results

Every figure comes from the schematic, in the runs `signoff sim signoff/pll.toml pump --corner tt`, `--corner ss` and `--corner ff`.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock band for N = 19 | 10 | 14 | 5 |
| vctrl at lock (% VDD) | 50.2 | 51.0 | 52.0 |
| ring gain at lock (GHz/V) | 3.58 | 2.98 | 3.72 |
| DC pump current, `icp_ua` (uA) | 21.23 | 18.00 | 24.66 |
| DC current at 0.30 VDD, up (uA) | 21.43 | 18.57 | 24.89 |
| DC current at 0.70 VDD, up (uA) | 19.91 | 15.02 | 24.11 |
| detector gain near zero phase, `detector_gain_ua` (uA) | 23.71 | 20.22 | 27.40 |
| detector gain over DC current | 1.117 | 1.124 | 1.111 |
| late-side gain over early-side gain | 1.044 | 1.030 | 1.038 |
| up against down over 0.30 to 0.70 VDD, nominal (%) | 0.025 | 1.537 | 0.001 |
| up against down over five seeds, rms (%) | 1.98 | 1.27 | 2.32 |
| static phase, nominal (ps) | -0.26 | 0.17 | -0.60 |
| `static_phase_ps`, worst of six runs (ps) | 4.76 | 6.74 | 3.51 |
| `spur_dbc`, worst of six runs (dBc) | -93.6 | -94.3 | -93.4 |
| reset pulse (ps) | 44.2 | 60.9 | 33.4 |
| pump power (uW) | 62.1 | 50.6 | 78.3 |
| detector power (uW) | 2.31 | 2.07 | 2.77 |
| device-points | 1.04e+07 | 1.04e+07 | 1.04e+07 |

The static phase of each run in ps, with its up against down mismatch at the lock voltage (a negative phase is a feedback edge early at lock):

| Run | tt | ss | ff |
|---|---|---|---|
| nominal | -0.26 (+0.00%) | 0.17 (-0.03%) | -0.60 (-0.00%) |
| seed11 | -1.66 (+2.66%) | -1.02 (+1.31%) | -1.89 (+3.12%) |
| seed23 | 4.76 (-0.89%) | 4.79 (+0.05%) | 3.51 (-1.12%) |
| seed37 | -1.36 (+3.06%) | -0.22 (+2.30%) | -1.53 (+3.44%) |
| seed41 | -2.50 (+0.71%) | -2.75 (+0.87%) | -2.16 (+0.73%) |
| seed59 | 4.73 (+1.38%) | 6.74 (-0.33%) | 3.19 (+1.89%) |

The detector gain near zero phase is 11% to 12% above the DC current (see the design failures), so the band code and the loop model take the detector gain. The reset pulse is 61 ps at ss and 33 ps at ff, outside 40 ps to 60 ps, with the detector unchanged. The gain on the late side is 1.03 to 1.04 times the gain on the early side (`gain_late_to_early`), so the charge against phase does not bend at zero as a dead zone would, with the 33 ps pulse at ff too. The measured spread of 1.3% to 2.3% rms lies inside the 3% budget and below the 2.4% to 2.8% estimated above. At ss the current falls from 18.6 uA at 0.30 VDD to 15.0 uA at 0.70 VDD, where the source, its degeneration and the two-fin switch share 0.2 V, while the replica keeps up and down within 1.6%.

The figures above were taken on the ring as it was before its bias was split. The full CI run on
the split-bias ring (`signoff run signoff/pll.toml`) gave a worst static phase of 4.42 ps at tt,
7.25 ps at ss and 4.09 ps at ff, a spur of -93.4, -94.7 and -93.4 dBc, a window mismatch of
0.025%, 2.06% and 0.001%, and a seed spread of 1.86%, 1.14% and 2.29%. The fault run with the
replica amplifier's inputs swapped gave 110.5, 87.3 and 127.0 ps of static phase.

## Band code

`make pump-code` (`benches/pump_code.py`) repeats the band search at mid-supply for N = 13 to 19, keeps the band found and the band above wherever N x 250 MHz locks inside 0.40 to 0.60 VDD, and takes the ring's gain at the lock voltage. At each of those bands and voltages it measures the DC current and the detector gain near zero phase with the `pump` testbench's own runs, and runs the loop model with the detector gain. It also prints the target gain, which places the continuous and sampled models' bandwidths symmetrically, on a log scale, inside 5 MHz to 8 MHz.

It was first run at tt on the ring before its bias was split:

| N | Band | vlock (% VDD) | Kvco (GHz/V) | DC current (uA) | Detector gain (uA) | Target (uA) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| 13 | 4 | 48.1 | 2.59 | 18.5 | 20.7 | 15.5 | 8.34 to 9.01 | 62.6 |
| 14 | 5 | 49.8 | 2.78 | 18.9 | 21.2 | 15.5 | 8.53 to 9.23 | 62.4 |
| 15 | 6 | 51.7 | 2.96 | 19.3 | 21.7 | 15.6 | 8.72 to 9.44 | 62.2 |
| 15 | 7 | 41.9 | 2.86 | 19.9 | 22.1 | 16.1 | 8.57 to 9.27 | 62.4 |
| 16 | 7 | 53.8 | 3.15 | 19.8 | 22.2 | 15.6 | 8.88 to 9.63 | 62.0 |
| 16 | 8 | 40.1 | 3.00 | 20.4 | 22.5 | 16.4 | 8.60 to 9.30 | 62.4 |
| 17 | 8 | 51.5 | 3.29 | 20.3 | 22.7 | 15.9 | 8.95 to 9.70 | 62.0 |
| 18 | 9 | 50.6 | 3.44 | 20.8 | 23.2 | 16.1 | 9.03 to 9.80 | 61.9 |
| 19 | 10 | 50.2 | 3.58 | 21.2 | 23.7 | 16.3 | 9.12 to 9.89 | 61.8 |
| 19 | 11 | 40.3 | 3.45 | 21.8 | 24.1 | 16.9 | 8.92 to 9.66 | 62.0 |

The run spent 2.2e7 device-points. Every case lies between 8.34 MHz and 9.89 MHz with at least 61.8 degrees, above the 8 MHz limit. On this ring the detector gain is 34% to 45% above its target, and its band step of about 0.5 uA against a target step of about 0.2 uA is too large. Centring it would take R2 from 106 kOhm to about 150 kOhm and a band step of about a third of the present one.

A second run at tt on the split-bias ring (`make pump-code`, 2.7e7 device-points, 319 s of CPU) gave:

| N | Band | vlock (% VDD) | Kvco (GHz/V) | Detector gain (uA) | Target (uA) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|
| 13 | 4 | 55.7 | 2.56 | 20.6 | 15.6 | 8.23 to 8.88 | 62.8 |
| 13 | 5 | 42.8 | 2.10 | 21.1 | 19.0 | 6.84 to 7.31 | 64.1 |
| 14 | 5 | 57.3 | 2.82 | 21.1 | 15.3 | 8.64 to 9.35 | 62.3 |
| 14 | 6 | 46.0 | 2.42 | 21.7 | 17.8 | 7.54 to 8.10 | 63.4 |
| 15 | 6 | 59.0 | 3.09 | 21.5 | 14.9 | 9.04 to 9.80 | 61.9 |
| 15 | 7 | 49.0 | 2.72 | 22.2 | 16.9 | 8.17 to 8.82 | 62.8 |
| 16 | 8 | 45.3 | 2.81 | 22.7 | 17.5 | 8.06 to 8.70 | 62.9 |
| 17 | 8 | 56.7 | 3.46 | 22.6 | 15.1 | 9.40 to 10.21 | 61.5 |
| 17 | 9 | 45.2 | 2.91 | 23.2 | 18.0 | 8.03 to 8.66 | 63.0 |
| 18 | 9 | 56.3 | 3.54 | 23.1 | 15.6 | 9.30 to 10.09 | 61.6 |
| 18 | 10 | 45.6 | 3.03 | 23.7 | 18.3 | 8.08 to 8.71 | 62.9 |
| 19 | 10 | 56.3 | 3.65 | 23.6 | 16.0 | 9.26 to 10.05 | 61.6 |
| 19 | 11 | 46.4 | 3.17 | 24.2 | 18.4 | 8.19 to 8.84 | 62.8 |

The cases span 6.84 MHz to 10.2 MHz, a ratio of 1.49 against the 1.6 between the limits. Because the tuning path now scales with the band, the target current hardly moves with the band (14.9 uA to 19.0 uA, set mostly by where in the window each case locks), while the pump still adds about 0.5 uA a band. A flat current near 16.5 uA at tt, about 0.75 of the present one, would centre the cases in 5 MHz to 8 MHz. The pump current and its band code are to be set again with the model bench, which judges the bandwidth at every corner.

## Design failures

**Reset pulse too long.** Four delay inverters in the reset path gave an 85 ps pulse at tt. The latch reset and the output inverter alone take about 45 ps, so the delay stages were removed and the pulse is set by the sizes of the reset devices.

**Reset pulse outside 40 ps to 60 ps.** The detector's reset pulse is 60.9 ps at ss and 33.4 ps at ff. It was left as it is, because the static phase, the spur and the linearity through zero phase meet their limits with it at every corner, and it stays open against the plan's range.

**Metastable detector.** The operating point found the flip-flops' keepers at mid-supply, and the transient later stopped with a time step too small while they resolved. The testbench starts `up` and `dn` at zero with `.ic`, and every deck that holds the detector must do the same.

**Floating nodes when disabled.** Turning the pump's bias off with `en` left the replica and switch nodes floating between off devices, and the transient aborted at the falling edge of `en`. Now `en` only gates the switch drive, and the bias and replica loop stay on.

**Hold too slow at ss.** With 24 fins in the C1 hold switch the hold took 68 ns at ss. The switch now has 64 fins and settles in 39 ns.

**Pump current tripled over the bands.** The first code gave 15 uA plus 2 uA a band, so the closed-loop bandwidth at tt ran from 9.3 MHz at band 4 to 14.6 MHz at band 10. The ring's gain rises with the band about as fast as N does, so Kvco/N hardly changes, and the band step is now 1/34 of the band 0 current.

**Pump mismatch of 13% to 17%.** Sources and sinks of 0.36 uA a fin without degeneration gave 7.7 ps of static phase for each sigma. The sources and sinks are now 192 fins over 4 kOhm, and the measured spread is 1.3% to 2.3% rms.

**Operating point lost at ff, and shunts on the filter.** The first testbench needed `rshunt=1e12` on every node, and its first transient at ff still failed. The testbench now holds no shunt and sets `.ic` on `vctrl` alone, since with `.ic` on both sides of the R bypass switch the first Newton pass met a singular matrix. The DC currents come from a DC sweep that continues from one operating point. Each switching run and DC sweep starts its operating point with gmin stepping (`noopiter`), because the plain Newton pass from the zero guess met a singular matrix inside a device with some seeds. Gmin stepping in turn failed once at ff (seed 11) and met a singular matrix once with the replica fault, so a run that fails is repeated once from a plain Newton pass, and the time points of both runs count in the bench's cost.

**Time step too small at source breakpoints.** With a 2 ps maximum step the switching run stopped at a breakpoint of the feedback source with a step of 2.5e-24 s, with trap and gear alike and with the edge times on whole picoseconds. The switching runs use 1 ps steps. With the first pump, 1 ps steps agreed with 0.5 ps within 1% on the charge per cycle, and 5 ps steps read 60% high.

**Testbench drivers under mismatch.** With the clocks through kit-sized inverters, the seeds offset the drivers too, and the skew between the reference and feedback drivers added to the static phase. The clocks now come through a source resistance with 20 ps edges.

**Idle buffer offset.** With an 8-fin pair and a 2-fin load the idle node sat 25 mV above `vctrl` with seed 11, and the charge shared at each pulse gave 33 ps of static phase at tt. The output resistance of the buffer (about 1/gm) also turned the idle currents' mismatch into a further offset. The pair now has 128 fins, the load is degenerated and the tail is 30 uA, and seed 11 gives 1.7 ps at tt.

**Static phase from the switch drive.** With equal NAND gates the nominal static phase was -8 ps to -11 ps at tt for every size of the switches and drive inverters tried, because the up switch delivered more charge per pulse than the down switch. A one-fin pull-down stack in the up NAND brought it under 1 ps at every corner.

**Detector gain above the DC current.** The gain near zero phase was 13% to 22% above the DC current with 8-fin switches, and is 11% to 12% with the present 2-fin switches. At each switch-over the drains of the sources and sinks are kicked by the switches' gate and channel charge and settle into `vctrl` with a time constant of about 50 ps, close to the pulse width, so the share of that charge that reaches `vctrl` grows with the pulse. The attempts, at tt:

| Attempt | Gain over DC current |
|---|---|
| steering with 4-fin low-Vt switches, equal drive | 16.2% |
| 8-fin and 16-fin super-low-Vt switches, drive inverters and transmission gates sized over 1 to 6 fins | 10.5% to 16% |
| cross-coupled inverters between each pair of switch gates to align their crossings | 23% |
| drive inverters sized for a low crossing on the PMOS pair and a high crossing on the NMOS pair | 27 uA against about 22.5 uA, with 15 ps of static phase |
| cross-coupled NOR gates on the PMOS pair and NAND gates on the NMOS pair (make before break), 2-fin to 32-fin switches | 10.3% to 27%, with 11 ps to 16 ps of static phase before any trim |
| present drive with 1-fin, 2-fin, 4-fin and 8-fin switches | 6.7%, 11.7%, 15.6%, 17.3% |

The excess falls with the switch size in every arrangement, so the charge that the switches themselves move at each switch-over is the main cause, and a make-before-break drive alone does not remove it. One-fin switches gave 6.7% but 3.2% of up against down at the ends of the window, so the design keeps two fins, at 11% to 12% over the corners. The band code and the loop model take the measured gain, so the loop's bandwidth holds, and the gain's spread over corners is what the excess costs.
