pump bench: phase detector, charge pump, loop filter and bias on transistors

.include $ROOT/blocks/pfd.sp
.include $ROOT/blocks/pump.sp
.include $ROOT/blocks/filter.sp
.include $ROOT/blocks/bias.sp

* the operating point at -40 C diverges to nan without a shunt on every node; 1 pA a volt is far below any leakage here
.option rshunt=1e12

.param offset=0 start=0.2 edge_start=1n hold_start=2n
.csparam supply={vdd}

.subckt driver vdd vss in out
R1 in gate 1k
N1 inverted gate vdd vdd pmos_lvt l=20n nfin=2
N2 inverted gate vss vss nmos_lvt l=20n nfin=2
N3 out inverted vdd vdd pmos_lvt l=20n nfin=4
N4 out inverted vss vss nmos_lvt l=20n nfin=4
.ends

* supplies, one for each block
vbias_supply vdd_bias 0 {vdd}
vpfd_supply vdd_pfd 0 {vdd}
vpump_supply vdd_pump 0 {vdd}
vfilter_supply vdd_filter 0 {vdd}
vdc_supply vdd_dc 0 {vdd}
vdrive_supply vdd_drive 0 {vdd}

* control levels, one state every 100 ns and 300 ns after the band step
venable enable_in 0 {vdd}
vlow low_in 0 0
vup_level up_level 0 pwl(0 {vdd} 100n {vdd} 100.05n {0} 200n {0} 200.05n {vdd} 300n {vdd} 300.05n {0} 400n {0} 400.05n {vdd} 500n {vdd} 500.05n {0} 900n {0} 900.05n {vdd} 1100n {vdd} 1100.05n {0} 1300n {0} 1300.05n {vdd})
vdn_level dn_level 0 pwl(0 {0} 100n {0} 100.05n {vdd} 200n {vdd} 200.05n {0} 300n {0} 300.05n {vdd} 400n {vdd} 400.05n {0} 500n {0} 500.05n {vdd} 900n {vdd} 900.05n {0} 1100n {0} 1100.05n {vdd} 1300n {vdd} 1300.05n {0})
vband_level band_level 0 pwl(0 {0} 600n {0} 600.05n {vdd} 1400n {vdd} 1400.05n {0})
vdc_enable dc_enable_in 0 pwl(0 {vdd} 1400n {vdd} 1400.05n {0})
xenable vdd_drive 0 enable_in enable driver
xlow vdd_drive 0 low_in low driver
xup_level vdd_drive 0 up_level up_dc driver
xdn_level vdd_drive 0 dn_level dn_dc driver
xband_level vdd_drive 0 band_level band_dc driver
xdc_enable vdd_drive 0 dc_enable_in dc_enable driver

* bias and its loads
xbias vdd_bias 0 enable ibias vbias vmid vlo vhi bias
Nibias_load ibias ibias 0 0 nmos_lvt l=40n nfin=2
Cibias ibias 0 {1f*wire_scale}
Cvbias vbias 0 {1f*wire_scale}
Cvmid vmid 0 {1f*wire_scale}
Cvlo vlo 0 {1f*wire_scale}
Cvhi vhi 0 {1f*wire_scale}

* pump currents into a held control voltage
xdc vdd_dc 0 up_dc dn_dc band_dc band_dc band_dc band_dc dc_enable vbias vctrl_dc pump
vctrl_dc vctrl_dc 0 pwl(0 {0.3*vdd} 200n {0.3*vdd} 200.05n {0.5*vdd} 400n {0.5*vdd} 400.05n {0.7*vdd} 1000n {0.7*vdd} 1000.05n {0.5*vdd} 1200n {0.5*vdd} 1200.05n {0.3*vdd} 1400n {0.3*vdd} 1400.05n {0.5*vdd})
Cup_dc up_dc 0 {1f*wire_scale}
Cdn_dc dn_dc 0 {1f*wire_scale}
Cband_dc band_dc 0 {1f*wire_scale}

* reference and feedback at 250 MHz
vref_edge ref_in 0 pulse(0 {vdd} {edge_start} 20p 20p 1.98n 4n)
vfb_edge fb_in 0 pulse(0 {vdd} {edge_start+offset} 20p 20p 1.98n 4n)
xref vdd_drive 0 ref_in ref driver
xfb vdd_drive 0 fb_in fb driver
xpfd vdd_pfd 0 ref fb up dn pfd
xpump vdd_pump 0 up dn low low low low enable vbias pump_out pump
vsense pump_out vctrl 0
xfilter vdd_filter 0 vctrl vmid low low filter
Cref ref 0 {1f*wire_scale}
Cfb fb 0 {1f*wire_scale}
Cup up 0 {1f*wire_scale}
Cdn dn 0 {1f*wire_scale}
Cvctrl vctrl 0 {1f*wire_scale}
.ic v(vctrl)={vdd/2} v(xfilter.xfilter.integrator)={vdd/2}

* the detector's latches have a metastable operating point, so start it with both outputs low
.ic v(up)=0 v(dn)=0

* hold from 0.2 V away
vhold_edge hold_in 0 pulse(0 {vdd} {hold_start} 20p 20p 200n 400n)
xhold vdd_drive 0 hold_in hold driver
xsettle vdd_filter 0 vsettle vmid hold low filter
Chold hold 0 {1f*wire_scale}
Cvsettle vsettle 0 {1f*wire_scale}
.ic v(vsettle)={vdd/2+start} v(xsettle.xfilter.integrator)={vdd/2+start}

.control
set num_threads=1
set failed = 0
setplot const
let icp_b0 = 0
let charge_aligned = 0
let charge_late = 0
let charge_early = 0
let settle_high = 0

* currents across the control window, with the edges and the hold parked
alterparam edge_start=10u
alterparam hold_start=10u
reset
tran 1n 1500n
meas tran current_0 avg i(vctrl_dc) from=70n to=95n
meas tran current_1 avg i(vctrl_dc) from=170n to=195n
meas tran current_2 avg i(vctrl_dc) from=270n to=295n
meas tran current_3 avg i(vctrl_dc) from=370n to=395n
meas tran current_4 avg i(vctrl_dc) from=470n to=495n
meas tran current_5 avg i(vctrl_dc) from=570n to=595n
meas tran current_6 avg i(vctrl_dc) from=870n to=895n
meas tran current_7 avg i(vctrl_dc) from=970n to=995n
meas tran current_8 avg i(vctrl_dc) from=1070n to=1095n
meas tran current_9 avg i(vctrl_dc) from=1170n to=1195n
meas tran current_10 avg i(vctrl_dc) from=1270n to=1295n
meas tran current_11 avg i(vctrl_dc) from=1370n to=1395n
meas tran current_12 avg i(vctrl_dc) from=1470n to=1495n
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12
  if length(current_$state) = 0
    echo "error: no current in state $state"
    set failed = 1
  end
end
meas tran bias_current avg i(vbias_supply) from=270n to=295n
if length(bias_current) = 0
  echo "error: no bias supply current"
  set failed = 1
end
if $failed = 0
  let up_30 = current_0 * 1e6
  let dn_30 = -current_1 * 1e6
  let up_50 = current_2 * 1e6
  let dn_50 = -current_3 * 1e6
  let up_70 = current_4 * 1e6
  let dn_70 = -current_5 * 1e6
  let dn_70_band15 = -current_6 * 1e6
  let up_70_band15 = current_7 * 1e6
  let up_50_band15 = current_8 * 1e6
  let dn_50_band15 = -current_9 * 1e6
  let dn_30_band15 = -current_10 * 1e6
  let up_30_band15 = current_11 * 1e6
  let disabled = abs(current_12) * 1e9
  let ups = vector(6)
  let downs = vector(6)
  let ups[0] = up_30
  let downs[0] = dn_30
  let ups[1] = up_50
  let downs[1] = dn_50
  let ups[2] = up_70
  let downs[2] = dn_70
  let ups[3] = up_30_band15
  let downs[3] = dn_30_band15
  let ups[4] = up_50_band15
  let downs[4] = dn_50_band15
  let ups[5] = up_70_band15
  let downs[5] = dn_70_band15
  if vecmin(ups) < 1 or vecmin(downs) < 1
    echo "error: the pump gives no current somewhere in the window"
    set failed = 1
  end
  let worst = vecmax(200 * abs(ups - downs) / (ups + downs))
  let const.icp_b0 = (up_50 + dn_50) / 2
  let icp_b15 = (up_50_band15 + dn_50_band15) / 2
  let bias_power = -bias_current * supply * 1e6
  echo "icp_up_30_ua = $&up_30"
  echo "icp_dn_30_ua = $&dn_30"
  echo "icp_up_50_ua = $&up_50"
  echo "icp_dn_50_ua = $&dn_50"
  echo "icp_up_70_ua = $&up_70"
  echo "icp_dn_70_ua = $&dn_70"
  echo "mismatch_pct = $&worst"
  echo "icp_b0_ua = $&icp_b0"
  echo "icp_b15_ua = $&icp_b15"
  echo "icp_disabled_na = $&disabled"
  echo "bias_power_uw = $&bias_power"
end

* hold from above and from below, with the edges parked
alterparam hold_start=2n
reset
tran 0.1n 80n
meas tran hold_time when v(hold)={supply/2} rise=1
let settle_error = abs(v(vsettle) - v(vmid))
let integrator_error = abs(v(xsettle.xfilter.integrator) - v(vmid))
meas tran settle_above when settle_error=5m fall=last
meas tran integrator_above when integrator_error=5m fall=last
meas tran residue_above max settle_error from=75n to=80n
meas tran integrator_residue_above max integrator_error from=75n to=80n
if length(hold_time) = 0 or length(settle_above) = 0 or length(integrator_above) = 0 or length(residue_above) = 0 or length(integrator_residue_above) = 0
  echo "error: the hold from above did not settle"
  set failed = 1
end
if $failed = 0
  if residue_above > 5m or integrator_residue_above > 5m
    echo "error: vctrl or C1 still more than 5 mV above vmid"
    set failed = 1
  end
  let const.settle_high = max(settle_above, integrator_above) - hold_time
end

alterparam start=-0.2
reset
tran 0.1n 80n
meas tran hold_time when v(hold)={supply/2} rise=1
let settle_error = abs(v(vsettle) - v(vmid))
let integrator_error = abs(v(xsettle.xfilter.integrator) - v(vmid))
meas tran settle_below when settle_error=5m fall=last
meas tran integrator_below when integrator_error=5m fall=last
meas tran residue_below max settle_error from=75n to=80n
meas tran integrator_residue_below max integrator_error from=75n to=80n
if length(hold_time) = 0 or length(settle_below) = 0 or length(integrator_below) = 0 or length(residue_below) = 0 or length(integrator_residue_below) = 0
  echo "error: the hold from below did not settle"
  set failed = 1
end
if $failed = 0
  if residue_below > 5m or integrator_residue_below > 5m
    echo "error: vctrl or C1 still more than 5 mV below vmid"
    set failed = 1
  end
  let settle_low = max(settle_below, integrator_below) - hold_time
  let vmid_settle = max(const.settle_high, settle_low) * 1e9
  echo "vmid_settle_ns = $&vmid_settle"
end

* aligned edges, with the hold parked
* the charge per cycle is a small difference of large switching charges and needs 1 ps steps to settle within 1%
alterparam hold_start=10u
alterparam edge_start=1n
reset
tran 1p 12n 0 1p
meas tran q_aligned integ i(vsense) from=7n to=11n
meas tran up_width trig v(up) val={supply/2} rise=1 td=8n targ v(up) val={supply/2} fall=1 td=8n
meas tran dn_width trig v(dn) val={supply/2} rise=1 td=8n targ v(dn) val={supply/2} fall=1 td=8n
meas tran pump_current avg i(vpump_supply) from=7n to=11n
meas tran pfd_current avg i(vpfd_supply) from=7n to=11n
if length(q_aligned) = 0 or length(up_width) = 0 or length(dn_width) = 0 or length(pump_current) = 0 or length(pfd_current) = 0
  echo "error: a measurement of the aligned run failed"
  set failed = 1
end
if $failed = 0
  let reset_pulse = max(up_width, dn_width) * 1e12
  let pump_power = -pump_current * supply * 1e6
  let pfd_power = -pfd_current * supply * 1e6
  echo "reset_pulse_ps = $&reset_pulse"
  echo "pump_power_uw = $&pump_power"
  echo "pfd_power_uw = $&pfd_power"
  let const.charge_aligned = q_aligned
end

* feedback late
alterparam offset=20p
reset
tran 1p 12n 0 1p
meas tran q_late integ i(vsense) from=7n to=11n
if length(q_late) = 0
  echo "error: a measurement of the late run failed"
  set failed = 1
end
if $failed = 0
  let const.charge_late = q_late
end

* feedback early
alterparam offset=-20p
reset
tran 1p 12n 0 1p
meas tran q_early integ i(vsense) from=7n to=11n
if length(q_early) = 0
  echo "error: a measurement of the early run failed"
  set failed = 1
end
if $failed = 0
  let const.charge_early = q_early
  setplot const
  let slope_late = (charge_late - charge_aligned) / 20p
  let slope_early = (charge_aligned - charge_early) / 20p
  let slope = (charge_late - charge_early) / 40p
  let gain_ratio = slope * 1e6 / icp_b0
  if slope_late <= 0 or slope_early <= 0 or slope_late > 1.4 * slope_early or slope_early > 1.4 * slope_late
    echo "error: the detector gain is not linear through zero phase"
    set failed = 1
  end
  * charge sharing at the switch nodes lifts the gain near zero phase above the pump current, so only a gross error fails
  if gain_ratio < 0.5 or gain_ratio > 2
    echo "error: the detector gain is far from the pump current"
    set failed = 1
  end
  let static_signed = -charge_aligned / slope * 1e12
  let static_phase = abs(static_signed)
  let gain = slope * 1e6
  echo "detector_gain_ua = $&gain"
  echo "static_phase_signed_ps = $&static_signed"
  echo "static_phase_nominal_ps = $&static_phase"
end

if $failed = 1
  quit 1
end
.endc
.end
