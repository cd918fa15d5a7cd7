This file is written by `make crossings` (`benches/crossings.py`) from what `signoff sim`
printed for each row of each bench at each crossing. Figures come from the schematic.

| Crossing | Block | Bench | Row | Status | Figure |
|---|---|---|---|---|---|
| ss_hot | ring | `vco` | range_low | met on the schematic | 1.2638 GHz (at most 3.25) at ss temp=125.0 |
| ss_hot | ring | `vco` | range_high | met on the schematic | 6.1171 GHz (at least 4.75) at ss temp=125.0 |
| ss_hot | ring | `vco` | band_overlap | met on the schematic | 47.38 % (at least 20) at ss temp=125.0 |
| ss_hot | ring | `vco` | divider_at_ring_max | met on the schematic | 0 (at most 0) at ss temp=125.0 |
| ss_hot | ring | `vco` | bias_jitter | met on the schematic | 1.037 ps (at most 1.5) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_seed_band15 | met on the schematic | 5.2638 GHz (at least 4.75) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_seed_band0 | met on the schematic | 2.4865 GHz (at most 3.25) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_seed_oscillation | met on the schematic | 0 (at most 0) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_band_current_sigma | missed on the schematic | 4.6 % (at most 1.5) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_band_step | missed on the schematic | 0.518 (at most 0.4) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_band15_ss | met on the schematic | 6.1171 GHz (at least 5) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_band15_check_hi | met on the schematic | 5.4191 GHz (at least 4.9) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_band0_check_lo | met on the schematic | 2.401 GHz (at most 3.15) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_range_pick | met on the schematic | 5.4184 GHz (at most 6) at ss temp=125.0 |
| ss_hot | ring | `vco` | vco_band_ratio | met on the schematic | 2.2384 (at least 2.05) at ss temp=125.0 |
| ss_hot | ring | `vco` | band_settling | met on the schematic | 13.77 ns (at most 32) at ss temp=125.0 |
| ss_hot | ring power-up | `power_up` | ring_power_up_frequency | met on the schematic | 1.307 GHz (at least 0.5) at ss temp=125.0 |
| ss_hot | ring power-up | `power_up` | ring_power_up_swing | met on the schematic | 0.9465 VDD (at least 0.5) at ss temp=125.0 |
| ss_hot | detector and pump | `pump` | reference_spur | met on the schematic | -89.18 dBc (at most -35) at ss temp=125.0 |
| ss_hot | detector and pump | `pump` | static_phase | met on the schematic | 5.414 ps (at most 15) at ss temp=125.0 |
| ss_hot | detector and pump | `pump` | pump_match_window | met on the schematic | 2.006 % (at most 3) at ss temp=125.0 |
| ss_hot | detector and pump | `pump` | pump_match_sigma | met on the schematic | 2.33 % (at most 3) at ss temp=125.0 |
| ss_hot | divider | `divider` | restart_phase_min | met on the schematic | 0.1254 ns (at least 0.1) at ss temp=125.0 |
| ss_hot | divider | `divider` | restart_phase_max | met on the schematic | 0.4823 ns (at most 0.5) at ss temp=125.0 |
| ss_hot | hand-over | `handover` | handover_up_pulse | met on the schematic | 0.5436 ns (at most 0.6) at ss temp=125.0 |
| ss_hot | fll trim bank | `trim_bank` | fll_trim_carry_min | met on the schematic | 0.98 LSB (at least 0.5) at ss temp=125.0 |
| ss_hot | fll trim bank | `trim_bank` | fll_trim_carry_max | met on the schematic | 1 LSB (at most 1.5) at ss temp=125.0 |
| ss_hot | fll | `fll_lock` | (figures) | ran, no row in its configuration | start_error_fitted_below_pct=-5.452, mean_error_fitted_below_pct=-1.0671, handover_error_fitted_below_pct=1.0702, start_error_fitted_above_pct=3.5881, mean_error_fitted_above_pct=-0.6701, handover_error_fitted_above_pct=0.6713, mean_error_pct=-1.0671, error_pct=1.0671 |
| ss_hot | lock sampler | `sampler` | lock_sampler_flags | not measured | 1 of 1 runs gave no value: at ss temp=125.0, the command of bench sampler exited with 1: sampler bench failed: late flags are not monotonic: clean at 48.0 ps, flagged at 48.0 ps; see build/crossings/ss_hot/sampler/spec/sampler/ss_temp_125.0/command.log |
| ss_hot | lock sampler | `sampler` | lock_sampler_clean | not measured | 1 of 1 runs gave no value: at ss temp=125.0, the command of bench sampler exited with 1: sampler bench failed: late flags are not monotonic: clean at 48.0 ps, flagged at 48.0 ps; see build/crossings/ss_hot/sampler/spec/sampler/ss_temp_125.0/command.log |
| ss_hot | window monitor | `monitor` | monitor_low | met on the schematic | -4.5 mV (at least -10, at most 10) at ss temp=125.0 |
| ss_hot | window monitor | `monitor` | monitor_high | met on the schematic | -6.5 mV (at least -10, at most 10) at ss temp=125.0 |
| ss_hot | window monitor | `monitor` | monitor_half | missed on the schematic | -19.5 mV (at least -10, at most 10) at ss temp=125.0 |
| ff_cold | ring | `vco` | range_low | met on the schematic | 1.6038 GHz (at most 3.25) at ff temp=-40.0 |
| ff_cold | ring | `vco` | range_high | met on the schematic | 11.2785 GHz (at least 4.75) at ff temp=-40.0 |
| ff_cold | ring | `vco` | band_overlap | met on the schematic | 51.09 % (at least 20) at ff temp=-40.0 |
| ff_cold | ring | `vco` | divider_at_ring_max | met on the schematic | 0 (at most 0) at ff temp=-40.0 |
| ff_cold | ring | `vco` | bias_jitter | met on the schematic | 1.359 ps (at most 1.5) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_seed_band15 | met on the schematic | 5.3841 GHz (at least 4.75) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_seed_band0 | met on the schematic | 1.921 GHz (at most 3.25) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_seed_oscillation | met on the schematic | 0 (at most 0) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_band_current_sigma | missed on the schematic | 8.09 % (at most 1.5) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_band_step | missed on the schematic | 0.427 (at most 0.4) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_band15_ss | met on the schematic | 11.2785 GHz (at least 5) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_band15_check_hi | met on the schematic | 5.4202 GHz (at least 4.9) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_band0_check_lo | met on the schematic | 1.8617 GHz (at most 3.15) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_range_pick | met on the schematic | 5.535 GHz (at most 6) at ff temp=-40.0 |
| ff_cold | ring | `vco` | vco_band_ratio | met on the schematic | 2.6036 (at least 2.05) at ff temp=-40.0 |
| ff_cold | ring | `vco` | band_settling | met on the schematic | 5.75 ns (at most 32) at ff temp=-40.0 |
| ff_cold | ring power-up | `power_up` | ring_power_up_frequency | met on the schematic | 1.7241 GHz (at least 0.5) at ff temp=-40.0 |
| ff_cold | ring power-up | `power_up` | ring_power_up_swing | met on the schematic | 1.5084 VDD (at least 0.5) at ff temp=-40.0 |
| ff_cold | detector and pump | `pump` | reference_spur | met on the schematic | -84.53 dBc (at most -35) at ff temp=-40.0 |
| ff_cold | detector and pump | `pump` | static_phase | met on the schematic | 4.04 ps (at most 15) at ff temp=-40.0 |
| ff_cold | detector and pump | `pump` | pump_match_window | met on the schematic | 0.078 % (at most 3) at ff temp=-40.0 |
| ff_cold | detector and pump | `pump` | pump_match_sigma | met on the schematic | 2.464 % (at most 3) at ff temp=-40.0 |
| ff_cold | divider | `divider` | restart_phase_min | met on the schematic | 0.1109 ns (at least 0.1) at ff temp=-40.0 |
| ff_cold | divider | `divider` | restart_phase_max | met on the schematic | 0.4672 ns (at most 0.5) at ff temp=-40.0 |
| ff_cold | hand-over | `handover` | handover_up_pulse | met on the schematic | 0.4996 ns (at most 0.6) at ff temp=-40.0 |
| ff_cold | fll trim bank | `trim_bank` | fll_trim_carry_min | met on the schematic | 0.9963 LSB (at least 0.5) at ff temp=-40.0 |
| ff_cold | fll trim bank | `trim_bank` | fll_trim_carry_max | met on the schematic | 1 LSB (at most 1.5) at ff temp=-40.0 |
| ff_cold | fll | `fll_lock` | (figures) | ran, no row in its configuration | start_error_fitted_below_pct=-6.2452, mean_error_fitted_below_pct=-0.4713, handover_error_fitted_below_pct=0.5274, start_error_fitted_above_pct=5.7592, mean_error_fitted_above_pct=-0.4533, handover_error_fitted_above_pct=0.4661, mean_error_pct=-0.4713, error_pct=0.4713 |
| ff_cold | lock sampler | `sampler` | lock_sampler_flags | met on the schematic | 0 (at most 0) at ff temp=-40.0 |
| ff_cold | lock sampler | `sampler` | lock_sampler_clean | met on the schematic | 0 (at most 0) at ff temp=-40.0 |
| ff_cold | window monitor | `monitor` | monitor_low | met on the schematic | -3.5 mV (at least -10, at most 10) at ff temp=-40.0 |
| ff_cold | window monitor | `monitor` | monitor_high | met on the schematic | -4.5 mV (at least -10, at most 10) at ff temp=-40.0 |
| ff_cold | window monitor | `monitor` | monitor_half | missed on the schematic | 13.5 mV (at least -10, at most 10) at ff temp=-40.0 |
| ff_hot_low_supply | ring | `vco` | range_low | met on the schematic | 2.0219 GHz (at most 3.25) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | range_high | met on the schematic | 9.0924 GHz (at least 4.75) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | band_overlap | met on the schematic | 41.38 % (at least 20) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | divider_at_ring_max | met on the schematic | 0 (at most 0) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | bias_jitter | met on the schematic | 1.159 ps (at most 1.5) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_seed_band15 | met on the schematic | 5.233 GHz (at least 4.75) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_seed_band0 | met on the schematic | 2.4955 GHz (at most 3.25) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_seed_oscillation | met on the schematic | 0 (at most 0) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_band_current_sigma | missed on the schematic | 5.61 % (at most 1.5) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_band_step | missed on the schematic | 0.573 (at most 0.4) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_band15_ss | met on the schematic | 9.0924 GHz (at least 5) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_band15_check_hi | met on the schematic | 5.5713 GHz (at least 4.9) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_band0_check_lo | met on the schematic | 2.4886 GHz (at most 3.15) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_range_pick | met on the schematic | 5.3942 GHz (at most 6) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | vco_band_ratio | met on the schematic | 2.1447 (at least 2.05) at ff vdd=0.665 |
| ff_hot_low_supply | ring | `vco` | band_settling | met on the schematic | 9.11 ns (at most 32) at ff vdd=0.665 |
| ff_hot_low_supply | ring power-up | `power_up` | ring_power_up_frequency | met on the schematic | 2.1014 GHz (at least 0.5) at ff vdd=0.665 |
| ff_hot_low_supply | ring power-up | `power_up` | ring_power_up_swing | met on the schematic | 0.9481 VDD (at least 0.5) at ff vdd=0.665 |
| ff_hot_low_supply | detector and pump | `pump` | reference_spur | met on the schematic | -87.07 dBc (at most -35) at ff vdd=0.665 |
| ff_hot_low_supply | detector and pump | `pump` | static_phase | met on the schematic | 7.149 ps (at most 15) at ff vdd=0.665 |
| ff_hot_low_supply | detector and pump | `pump` | pump_match_window | met on the schematic | 1.964 % (at most 3) at ff vdd=0.665 |
| ff_hot_low_supply | detector and pump | `pump` | pump_match_sigma | met on the schematic | 2.323 % (at most 3) at ff vdd=0.665 |
| ff_hot_low_supply | divider | `divider` | restart_phase_min | met on the schematic | 0.1153 ns (at least 0.1) at ff vdd=0.665 |
| ff_hot_low_supply | divider | `divider` | restart_phase_max | met on the schematic | 0.472 ns (at most 0.5) at ff vdd=0.665 |
| ff_hot_low_supply | hand-over | `handover` | handover_up_pulse | met on the schematic | 0.515 ns (at most 0.6) at ff vdd=0.665 |
| ff_hot_low_supply | fll trim bank | `trim_bank` | fll_trim_carry_min | met on the schematic | 0.9927 LSB (at least 0.5) at ff vdd=0.665 |
| ff_hot_low_supply | fll trim bank | `trim_bank` | fll_trim_carry_max | met on the schematic | 1 LSB (at most 1.5) at ff vdd=0.665 |
| ff_hot_low_supply | fll | `fll_lock` | (figures) | ran, no row in its configuration | start_error_fitted_below_pct=-7.2539, mean_error_fitted_below_pct=1.4167, handover_error_fitted_below_pct=1.4295, start_error_fitted_above_pct=1.5564, mean_error_fitted_above_pct=1.8627, handover_error_fitted_above_pct=1.8814, mean_error_pct=1.8627, error_pct=1.8627 |
| ff_hot_low_supply | lock sampler | `sampler` | lock_sampler_flags | met on the schematic | 0 (at most 0) at ff vdd=0.665 |
| ff_hot_low_supply | lock sampler | `sampler` | lock_sampler_clean | met on the schematic | 0 (at most 0) at ff vdd=0.665 |
| ff_hot_low_supply | window monitor | `monitor` | monitor_low | met on the schematic | -4.5 mV (at least -10, at most 10) at ff vdd=0.665 |
| ff_hot_low_supply | window monitor | `monitor` | monitor_high | met on the schematic | -6.5 mV (at least -10, at most 10) at ff vdd=0.665 |
| ff_hot_low_supply | window monitor | `monitor` | monitor_half | missed on the schematic | -10.5 mV (at least -10, at most 10) at ff vdd=0.665 |
| ss_devices_low_passives | ring | `vco` | range_low | met on the schematic | 1.0757 GHz (at most 3.25) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | range_high | met on the schematic | 6.7615 GHz (at least 4.75) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | band_overlap | met on the schematic | 52.66 % (at least 20) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | divider_at_ring_max | met on the schematic | 0 (at most 0) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | bias_jitter | met on the schematic | 1.239 ps (at most 1.5) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_seed_band15 | met on the schematic | 5.2662 GHz (at least 4.75) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_seed_band0 | met on the schematic | 2.1249 GHz (at most 3.25) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_seed_oscillation | met on the schematic | 0 (at most 0) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_band_current_sigma | missed on the schematic | 5.89 % (at most 1.5) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_band_step | missed on the schematic | 0.452 (at most 0.4) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_band15_ss | met on the schematic | 6.7615 GHz (at least 5) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_band15_check_hi | met on the schematic | 5.2688 GHz (at least 4.9) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_band0_check_lo | met on the schematic | 2.0257 GHz (at most 3.15) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_range_pick | met on the schematic | 5.4408 GHz (at most 6) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | vco_band_ratio | met on the schematic | 2.513 (at least 2.05) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring | `vco` | band_settling | met on the schematic | 9.2 ns (at most 32) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring power-up | `power_up` | ring_power_up_frequency | met on the schematic | 1.0616 GHz (at least 0.5) at ss temp=25.0 vdd=0.7 |
| ss_devices_low_passives | ring power-up | `power_up` | ring_power_up_swing | met on the schematic | 1.3353 VDD (at least 0.5) at ss temp=25.0 vdd=0.7 |
| ss_devices_low_passives | detector and pump | `pump` | reference_spur | met on the schematic | -83.43 dBc (at most -35) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | detector and pump | `pump` | static_phase | met on the schematic | 5.96 ps (at most 15) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | detector and pump | `pump` | pump_match_window | met on the schematic | 1.318 % (at most 3) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | detector and pump | `pump` | pump_match_sigma | met on the schematic | 2.359 % (at most 3) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | divider | `divider` | restart_phase_min | met on the schematic | 0.1226 ns (at least 0.1) at ss temp=25.0 vdd=0.7 |
| ss_devices_low_passives | divider | `divider` | restart_phase_max | met on the schematic | 0.4785 ns (at most 0.5) at ss temp=25.0 vdd=0.7 |
| ss_devices_low_passives | hand-over | `handover` | handover_up_pulse | met on the schematic | 0.5315 ns (at most 0.6) at ss temp=25.0 vdd=0.7 |
| ss_devices_low_passives | fll trim bank | `trim_bank` | fll_trim_carry_min | met on the schematic | 0.9911 LSB (at least 0.5) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | fll trim bank | `trim_bank` | fll_trim_carry_max | met on the schematic | 1 LSB (at most 1.5) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | fll | `fll_lock` | (figures) | ran, no row in its configuration | start_error_fitted_below_pct=-7.1303, mean_error_fitted_below_pct=0.1396, handover_error_fitted_below_pct=0.1598, start_error_fitted_above_pct=3.2954, mean_error_fitted_above_pct=0.3273, handover_error_fitted_above_pct=0.3422, mean_error_pct=0.3273, error_pct=0.3273 |
| ss_devices_low_passives | lock sampler | `sampler` | lock_sampler_flags | met on the schematic | 0 (at most 0) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | lock sampler | `sampler` | lock_sampler_clean | met on the schematic | 0 (at most 0) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | window monitor | `monitor` | monitor_low | met on the schematic | -5.5 mV (at least -10, at most 10) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | window monitor | `monitor` | monitor_high | met on the schematic | -8.5 mV (at least -10, at most 10) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ss_devices_low_passives | window monitor | `monitor` | monitor_half | met on the schematic | -3.5 mV (at least -10, at most 10) at ss cap_scale=0.9 res_scale=0.8 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | range_low | met on the schematic | 1.5383 GHz (at most 3.25) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | range_high | met on the schematic | 9.6017 GHz (at least 4.75) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | band_overlap | met on the schematic | 48.32 % (at least 20) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | divider_at_ring_max | met on the schematic | 0 (at most 0) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | bias_jitter | met on the schematic | 1.03 ps (at most 1.5) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_seed_band15 | met on the schematic | 5.4229 GHz (at least 4.75) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_seed_band0 | met on the schematic | 2.0849 GHz (at most 3.25) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_seed_oscillation | met on the schematic | 0 (at most 0) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_band_current_sigma | missed on the schematic | 6.71 % (at most 1.5) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_band_step | missed on the schematic | 0.466 (at most 0.4) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_band15_ss | met on the schematic | 9.6017 GHz (at least 5) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_band15_check_hi | met on the schematic | 5.438 GHz (at least 4.9) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_band0_check_lo | met on the schematic | 2.0198 GHz (at most 3.15) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_range_pick | met on the schematic | 5.5768 GHz (at most 6) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | vco_band_ratio | met on the schematic | 2.4432 (at least 2.05) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring | `vco` | band_settling | met on the schematic | 8.52 ns (at most 32) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring power-up | `power_up` | ring_power_up_frequency | met on the schematic | 1.7224 GHz (at least 0.5) at ff temp=25.0 vdd=0.7 |
| ff_devices_high_passives | ring power-up | `power_up` | ring_power_up_swing | met on the schematic | 1.3213 VDD (at least 0.5) at ff temp=25.0 vdd=0.7 |
| ff_devices_high_passives | detector and pump | `pump` | reference_spur | met on the schematic | -89.29 dBc (at most -35) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | detector and pump | `pump` | static_phase | met on the schematic | 5.613 ps (at most 15) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | detector and pump | `pump` | pump_match_window | met on the schematic | 0.057 % (at most 3) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | detector and pump | `pump` | pump_match_sigma | met on the schematic | 2.37 % (at most 3) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | divider | `divider` | restart_phase_min | met on the schematic | 0.114 ns (at least 0.1) at ff temp=25.0 vdd=0.7 |
| ff_devices_high_passives | divider | `divider` | restart_phase_max | met on the schematic | 0.4713 ns (at most 0.5) at ff temp=25.0 vdd=0.7 |
| ff_devices_high_passives | hand-over | `handover` | handover_up_pulse | met on the schematic | 0.5072 ns (at most 0.6) at ff temp=25.0 vdd=0.7 |
| ff_devices_high_passives | fll trim bank | `trim_bank` | fll_trim_carry_min | met on the schematic | 0.9935 LSB (at least 0.5) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | fll trim bank | `trim_bank` | fll_trim_carry_max | met on the schematic | 1 LSB (at most 1.5) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | fll | `fll_lock` | (figures) | ran, no row in its configuration | start_error_fitted_below_pct=-8.9317, mean_error_fitted_below_pct=-2.1936, handover_error_fitted_below_pct=2.213, start_error_fitted_above_pct=1.6446, mean_error_fitted_above_pct=-1.9115, handover_error_fitted_above_pct=1.9211, mean_error_pct=-2.1936, error_pct=2.1936 |
| ff_devices_high_passives | lock sampler | `sampler` | lock_sampler_flags | met on the schematic | 0 (at most 0) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | lock sampler | `sampler` | lock_sampler_clean | met on the schematic | 0 (at most 0) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | window monitor | `monitor` | monitor_low | met on the schematic | -2.5 mV (at least -10, at most 10) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | window monitor | `monitor` | monitor_high | met on the schematic | -3.5 mV (at least -10, at most 10) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
| ff_devices_high_passives | window monitor | `monitor` | monitor_half | met on the schematic | 3.5 mV (at least -10, at most 10) at ff cap_scale=1.1 res_scale=1.2 temp=25.0 vdd=0.7 |
