# Phase detector, charge pump, loop filter and bias

## Design

The phase detector is two dynamic flip-flops with weak keepers, one clocked by `ref` and one by `fb`. An armed node is set high while the clock is low, and the clock edge then discharges the output node. A NAND gate and an inverter reset both flip-flops once both outputs are high. The reset path needs no added delay, because the latch reset and the output inverter already give a pulse of about 45 ps at tt.

The charge pump sets a current of (VDD - `vref`)/R from a resistor of the filter's kind through an op-amp, so the pump current follows 1/`res_scale` and Icp·R holds over corners. The up sources are PMOS segments of about 0.36 uA a fin at tt. 39 fins are always on, and segments of 1, 2, 4 and 8 fins are switched at their gates by band0 to band3, so each band step adds one fin. A replica branch with the same sources and always-on switches feeds a second op-amp, which sets the common gate of the NMOS sinks so that the replica node equals `vctrl`. The up and down currents therefore match at whatever `vctrl` the loop holds. Low `en` gates the switch drive only, so the bias and the replica loop stay settled for the hand-over.

The loop filter holds R (9 kOhm), C1 (22 pF) and C2 (0.9 pF) with low-threshold transmission gates for the hold and the R bypass. The bias generator contains a self-biased current reference with a start-up circuit, a resistor divider for `vbias`, `vlo`, `vhi` and the input of `vmid`, and a class-AB source-follower buffer that drives `vmid`.

| Block | Leaf cell | Ports |
|---|---|---|
| `pfd` | `phase_detector` | vdd vss ref fb up dn |
| `pump` | `charge_pump` | vdd vss up dn band0 band1 band2 band3 en vref vctrl |
| `filter` | `loop_filter` | vdd vss vctrl vmid hold fll_en |
| `bias` | `bias_gen` | vdd vss en ibias vbias vmid vlo vhi |

The leaf cell of `pfd` is named `phase_detector` because a subcircuit cannot share the block's name. In the loop, `vref` of the pump is tied to `vbias`. `ibias` sources 2 uA from VDD into a diode-connected NMOS of its user.

## Band code

The ring's gain divided by N changes little from band to band, because each band spans about the same share of its frequency. The pump current therefore needs to rise by only about a third from band 0 to band 15, from 14.5 uA to 19.9 uA at tt.

The code was set with the `pump_code` testbench (`benches/pump_code.py`). At each corner it repeats the sequencer's binary band search at mid-supply for N = 13 to 19. It keeps the band found and the band above wherever N x 250 MHz locks inside 0.40 to 0.60 VDD, and takes the ring's gain at the lock voltage from a quadratic through its frequencies at 0.40, 0.50 and 0.60 VDD. It then measures the pump current at that band and voltage, and runs the loop model in its continuous and sampled forms with the corner's `res_scale` and `cap_scale`. For comparison it also prints the target current, which places the two models' bandwidths symmetrically, on a log scale, inside 5 to 8 MHz.

| Corner | Bands used | Target current (uA) |
|---|---|---|
| tt | 4 to 10 | 15.5 to 16.5 |
| ss | 6 to 14 | 14.7 to 16.2 |
| ff | 0 to 5 | 18.8 to 20.0 |

At a band shared with tt, the pump current changes by a factor of 0.81 at ss and 1.30 at ff, while the targets change by 0.94 and 1.26. Bands 6 to 10 serve both tt and ss, so at those bands the code cannot meet both targets, and the ss case sits about 16% lower relative to its target than the tt case. This comes from the ring, whose gain as a share of its frequency is lower at ss. The code splits that difference. The worst low bandwidth is therefore at ss (N = 13, band 6) and the worst high at tt (N = 19, band 10).

## Results

The `pump` testbench runs the detector, pump, filter and bias on transistors with 250 MHz edges through kit-sized inverters.

| Figure | tt | ss |
|---|---|---|
| icp_up_30_ua, icp_dn_30_ua | 14.74, 14.75 | 12.18, 12.22 |
| icp_up_50_ua, icp_dn_50_ua | 14.49, 14.50 | 11.93, 11.93 |
| icp_up_70_ua, icp_dn_70_ua | 13.85, 13.86 | 11.25, 11.26 |
| mismatch_pct | 0.08 | 0.34 |
| icp_b0_ua, icp_b15_ua | 14.5, 19.9 | 11.9, 16.3 |
| icp_disabled_na | 0.07 | 14.9 |
| reset_pulse_ps | 44.4 | 61.1 |
| detector_gain_ua | 16.5 | 13.8 |
| static_phase_ps | 6.9 | 9.5 |
| vmid_settle_ns | 23.2 | 38.6 |
| bias_power_uw | 38.8 | 39.6 |
| pump_power_uw | 22.2 | 17.5 |
| pfd_power_uw | 2.3 | 2.1 |

The mismatch is the worst over band 0 and band 15 at 0.30, 0.50 and 0.70 VDD. The reset pulse is just above 60 ps at ss. The gain near zero phase is 14% above the pump current at tt and 15% at ss, because the switch nodes share charge with `vctrl`. The run at ff stops on a time step too small and gives no figures (see the design failures).

The `pump_code` testbench gives the following loop figures from the DC pump current. The low and high bandwidths are the lower and higher of the continuous and sampled models, and the phase margin is the lower of the two.

| Corner | N | Band | vlock (% VDD) | Kvco (GHz/V) | Icp (uA) | Target (uA) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 13 | 4 | 47.9 | 2.57 | 16.2 | 15.5 | 6.40 to 6.81 | 64.4 |
| tt | 14 | 5 | 49.5 | 2.76 | 16.6 | 15.6 | 6.53 to 6.96 | 64.3 |
| tt | 15 | 6 | 51.5 | 2.95 | 16.9 | 15.6 | 6.64 to 7.08 | 64.2 |
| tt | 15 | 7 | 41.5 | 2.84 | 17.5 | 16.2 | 6.64 to 7.09 | 64.2 |
| tt | 16 | 7 | 53.5 | 3.13 | 17.2 | 15.7 | 6.76 to 7.22 | 64.1 |
| tt | 17 | 8 | 50.6 | 3.25 | 17.6 | 16.1 | 6.74 to 7.20 | 64.1 |
| tt | 18 | 9 | 49.7 | 3.40 | 18.0 | 16.3 | 6.83 to 7.29 | 64.0 |
| tt | 19 | 9 | 59.8 | 3.66 | 17.7 | 15.9 | 6.85 to 7.32 | 64.0 |
| tt | 19 | 10 | 49.4 | 3.54 | 18.4 | 16.5 | 6.89 to 7.37 | 64.0 |
| ss | 13 | 6 | 58.4 | 2.24 | 13.5 | 14.7 | 5.60 to 5.92 | 64.4 |
| ss | 13 | 7 | 48.3 | 2.20 | 14.0 | 15.0 | 5.72 to 6.06 | 64.3 |
| ss | 14 | 8 | 50.2 | 2.36 | 14.3 | 15.1 | 5.80 to 6.14 | 64.2 |
| ss | 15 | 9 | 53.7 | 2.52 | 14.5 | 15.1 | 5.86 to 6.21 | 64.1 |
| ss | 15 | 10 | 42.7 | 2.46 | 15.0 | 15.5 | 5.95 to 6.31 | 64.0 |
| ss | 16 | 10 | 57.3 | 2.67 | 14.7 | 15.2 | 5.90 to 6.25 | 64.1 |
| ss | 16 | 11 | 47.3 | 2.62 | 15.2 | 15.5 | 6.02 to 6.38 | 63.9 |
| ss | 17 | 12 | 46.0 | 2.73 | 15.6 | 15.8 | 6.04 to 6.41 | 63.9 |
| ss | 18 | 12 | 59.3 | 2.93 | 15.2 | 15.6 | 5.95 to 6.31 | 64.0 |
| ss | 18 | 13 | 47.4 | 2.86 | 15.8 | 16.0 | 6.07 to 6.44 | 63.9 |
| ss | 19 | 14 | 49.2 | 2.97 | 16.1 | 16.2 | 6.07 to 6.44 | 63.9 |
| ff | 13 | 0 | 43.8 | 2.59 | 19.1 | 19.2 | 6.12 to 6.47 | 63.7 |
| ff | 14 | 0 | 56.3 | 2.85 | 18.7 | 18.8 | 6.13 to 6.48 | 63.7 |
| ff | 14 | 1 | 44.5 | 2.77 | 19.7 | 19.3 | 6.25 to 6.61 | 63.8 |
| ff | 15 | 1 | 56.3 | 3.03 | 19.3 | 18.9 | 6.26 to 6.62 | 63.8 |
| ff | 15 | 2 | 45.5 | 2.96 | 20.1 | 19.4 | 6.37 to 6.75 | 63.8 |
| ff | 16 | 2 | 56.5 | 3.21 | 19.7 | 19.1 | 6.36 to 6.74 | 63.8 |
| ff | 16 | 3 | 46.7 | 3.15 | 20.6 | 19.5 | 6.50 to 6.90 | 63.8 |
| ff | 17 | 3 | 57.1 | 3.39 | 20.2 | 19.2 | 6.48 to 6.88 | 63.8 |
| ff | 17 | 4 | 42.9 | 3.30 | 21.1 | 19.7 | 6.58 to 6.98 | 63.9 |
| ff | 18 | 4 | 52.9 | 3.55 | 20.8 | 19.4 | 6.59 to 7.00 | 63.9 |
| ff | 18 | 5 | 41.0 | 3.45 | 21.7 | 20.0 | 6.67 to 7.09 | 63.9 |
| ff | 19 | 5 | 50.5 | 3.70 | 21.5 | 19.7 | 6.70 to 7.12 | 63.9 |

Over every case the bandwidth lies between 5.60 MHz (ss, N = 13, band 6) and 7.37 MHz (tt, N = 19, band 10), and the phase margin is at least 63.7 degrees. If the loop model takes the detector gain near zero phase in place of the DC current, every bandwidth rises by about 14%, and the tt cases above band 7 pass 8 MHz (7.37 MHz becomes about 8.4 MHz). Setting the pump's source diode to 15 fins in place of 14 would lower every current by 7% and keep both readings inside 5 to 8 MHz with margins of 2% to 5%. The divider output `vmid` sits at 0.501 VDD at tt, 0.471 VDD at ss and 0.520 VDD at ff. The bench runs no mismatch seeds and computes no reference spur.

## Design failures

**Reset pulse too long.** Four delay inverters in the reset path gave an 85 ps pulse at tt. The latch reset and the output inverter alone take about 45 ps, so the delay stages were removed and the pulse is set by the sizes of the reset devices.

**Operating point lost at -40 C.** The first operating point at ff went to nan in every node. A shunt of 1e12 ohm on every node (`rshunt`) lets it converge and adds about 1 pA a volt.

**Metastable detector.** The operating point found the flip-flops' keepers at mid-supply, and the transient later stopped with a time step too small while they resolved. The testbench now starts `up` and `dn` at zero with `.ic`, and every deck that holds the detector must do the same.

**Floating nodes when disabled.** Turning the pump's bias off with `en` left the replica and switch nodes floating between off devices, and the transient aborted at the falling edge of `en`. Now `en` only gates the switch drive, and the bias and replica loop stay on.

**Repeated operating points.** A series of `op` runs at ff failed at random from a cold start. The currents are now measured in one transient that steps the pump's inputs and the held `vctrl` every 100 ns.

**Replica loop after a band step.** At ss the sinks' gate had not settled 100 ns after band 0 changed to band 15, which read as 6.3% mismatch. The state after the band step now lasts 300 ns.

**Hold too slow at ss.** With 24 fins in the C1 hold switch the hold took 68 ns at ss. The switch now has 64 fins and settles in 39 ns.

**Charge per cycle and the time step.** With 5 ps steps the charge per cycle read 60% high against a 0.5 ps run. The static-phase runs use 1 ps steps, which agree with 0.5 ps within 1%.

**Pump current tripled over the bands.** The first code gave 15 uA plus 2 uA a band, so the closed-loop bandwidth at tt ran from 9.3 MHz at band 4 to 14.6 MHz at band 10. The ring's gain rises with the band about as fast as N does, so Kvco/N hardly changes. The band steps are now one fin of 0.36 uA on a base of 39 fins.

**Ring gain from the window's ends.** The slope between 0.30 and 0.70 VDD read about 10% below the gain at the lock voltage, because the tuning curve is steepest near mid-supply. Currents set from it came out about 10% high. The `pump_code` testbench fits the ring at 0.40, 0.50 and 0.60 VDD instead and takes the slope at the lock voltage.

**Band sweep in the pump testbench.** A sweep of every band code was added to the `pump` testbench and then removed. Pulse sources with long periods on the band bits stopped the run on a time step too small at a band step, a second pump instance made the operating point at ff fail, and on the main instance the run at ff still stopped at random up and down switching events after 1.4 us. The current at each band that a speed bin uses is measured by the `pump_code` testbench instead, at the lock voltage.

**Transient at ff with the band-coded pump.** With the sources at 0.36 uA a fin, the first transient of the `pump` testbench at ff fails its operating point. With `.option noopiter` the operating point converges, but the run then stops on a time step too small at the switching event at 400 ns, and with gear integration it stops at 1.4 us. The run at ff is open.
