# Phase detector, charge pump, loop filter and bias

## Design

The phase detector is two dynamic flip-flops with weak keepers, one clocked by `ref` and one by `fb`. An armed node is set high while the clock is low, and the clock edge then discharges the output node. A NAND gate and an inverter reset both flip-flops once both outputs are high. The reset path needs no added delay, because the latch reset and the output inverter already give a pulse of about 45 ps at tt.

The charge pump sets a current of (VDD - `vref`)/R from a resistor of the filter's kind through an op-amp, so the pump current follows 1/`res_scale` and Icp·R holds over corners. The up sources are binary-weighted PMOS segments of 1 uA a fin (15 fins fixed, 2, 4, 8 and 16 fins switched by the band bits at their gates). A replica branch with the same sources and always-on switches feeds a second op-amp, which sets the common gate of the NMOS sinks so that the replica node equals `vctrl`. The up and down currents therefore match at whatever `vctrl` the loop holds. Low `en` gates the switch drive only, so the bias and the replica loop stay settled for the hand-over.

The loop filter holds R (9 kOhm), C1 (22 pF) and C2 (0.9 pF) with low-threshold transmission gates for the hold and the R bypass. The bias generator contains a self-biased current reference with a start-up circuit, a resistor divider for `vbias`, `vlo`, `vhi` and the input of `vmid`, and a class-AB source-follower buffer that drives `vmid`.

| Block | Leaf cell | Ports |
|---|---|---|
| `pfd` | `phase_detector` | vdd vss ref fb up dn |
| `pump` | `charge_pump` | vdd vss up dn band0 band1 band2 band3 en vref vctrl |
| `filter` | `loop_filter` | vdd vss vctrl vmid hold fll_en |
| `bias` | `bias_gen` | vdd vss en ibias vbias vmid vlo vhi |

The leaf cell of `pfd` is named `phase_detector` because a subcircuit cannot share the block's name. In the loop, `vref` of the pump is tied to `vbias`. `ibias` sources 2 uA from VDD into a diode-connected NMOS of its user.

## Results

The `pump` testbench runs the detector, pump, filter and bias on transistors with 250 MHz edges through kit-sized inverters.

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_up_30_ua, icp_dn_30_ua | 15.45, 15.46 | 12.69, 12.73 | 20.17, 20.18 |
| icp_up_50_ua, icp_dn_50_ua | 15.20, 15.20 | 12.37, 12.38 | 19.88, 19.88 |
| icp_up_70_ua, icp_dn_70_ua | 14.40, 14.41 | 11.41, 11.43 | 18.98, 18.99 |
| mismatch_pct | 0.07 | 0.34 | 0.04 |
| icp_b0_ua, icp_b15_ua | 15.2, 43.8 | 12.4, 34.2 | 19.9, 57.9 |
| icp_disabled_na | 0.07 | 15.4 | 0.01 |
| reset_pulse_ps | 44.4 | 61.1 | 33.5 |
| detector_gain_ua | 16.7 | 13.7 | 21.3 |
| static_phase_ps | 2.5 | 0.6 | 1.8 |
| vmid_settle_ns | 23.2 | 38.6 | 13.4 |
| bias_power_uw | 38.8 | 39.6 | 42.0 |
| pump_power_uw | 22.6 | 17.8 | 30.6 |
| pfd_power_uw | 2.3 | 2.1 | 2.8 |

The mismatch is the worst over band 0 and band 15 at 0.30, 0.50 and 0.70 VDD. At band 15 and 0.70 VDD the up switch runs short of headroom, so the current falls by 9% at tt and 16% at ss, with both directions still matched. The reset pulse is outside 40 to 60 ps at ff and just above it at ss. The gain near zero phase is 10% above the pump current at tt, because the switch nodes share charge with `vctrl`, and the loop model should use the measured gain. The divider output `vmid` sits at 0.501 VDD at tt, 0.471 VDD at ss and 0.520 VDD at ff. The bench runs no mismatch seeds and computes no reference spur.

## Design failures

**Reset pulse too long.** Four delay inverters in the reset path gave an 85 ps pulse at tt. The latch reset and the output inverter alone take about 45 ps, so the delay stages were removed and the pulse is set by the sizes of the reset devices.

**Operating point lost at -40 C.** The first operating point at ff went to nan in every node. A shunt of 1e12 ohm on every node (`rshunt`) lets it converge and adds about 1 pA a volt.

**Metastable detector.** The operating point found the flip-flops' keepers at mid-supply, and the transient later stopped with a time step too small while they resolved. The testbench now starts `up` and `dn` at zero with `.ic`, and every deck that holds the detector must do the same.

**Floating nodes when disabled.** Turning the pump's bias off with `en` left the replica and switch nodes floating between off devices, and the transient aborted at the falling edge of `en`. Now `en` only gates the switch drive, and the bias and replica loop stay on.

**Repeated operating points.** A series of `op` runs at ff failed at random from a cold start. The currents are now measured in one transient that steps the pump's inputs and the held `vctrl` every 100 ns.

**Replica loop after a band step.** At ss the sinks' gate had not settled 100 ns after band 0 changed to band 15, which read as 6.3% mismatch. The state after the band step now lasts 300 ns.

**Hold too slow at ss.** With 24 fins in the C1 hold switch the hold took 68 ns at ss. The switch now has 64 fins and settles in 39 ns.

**Charge per cycle and the time step.** With 5 ps steps the charge per cycle read 60% high against a 0.5 ps run. The static-phase runs use 1 ps steps, which agree with 0.5 ps within 1%.
