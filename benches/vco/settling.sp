vco: band_dac bias after a band step, with band_fast asserted from the step

.include $ROOT/benches/driver.sp
.options method=trap

* the band code steps from start to finish at step_time, and band_fast is high for fast_pulse
.param start=9
.param band_range=4
.param finish=11
.param control=0.39
.param step_time=2n
.param fast_pulse=28n
.param tstep=4p
.param tstop=44n

.param from0={start - 2*floor(start/2)} to0={finish - 2*floor(finish/2)}
.param from1={floor(start/2) - 2*floor(start/4)} to1={floor(finish/2) - 2*floor(finish/4)}
.param from2={floor(start/4) - 2*floor(start/8)} to2={floor(finish/4) - 2*floor(finish/8)}
.param from3={floor(start/8) - 2*floor(start/16)} to3={floor(finish/8) - 2*floor(finish/16)}

vring_supply vdd_ring 0 {vdd}
vdac_supply vdd_dac 0 {vdd}
vdrive_supply vdd_drive 0 {vdd}
vcontrol vctrl 0 {control}

* band code and band_fast through logic drivers
vband_fast_level band_fast_level 0 pwl(0 0 {step_time} 0 {step_time + 20p} {vdd}
+ {step_time + fast_pulse} {vdd} {step_time + fast_pulse + 20p} 0)
xband_fast vdd_drive 0 band_fast_level band_fast driver
vband0_level band0_level 0 pwl(0 {from0*vdd} {step_time} {from0*vdd} {step_time + 20p} {to0*vdd})
xband0 vdd_drive 0 band0_level band0 driver
vband1_level band1_level 0 pwl(0 {from1*vdd} {step_time} {from1*vdd} {step_time + 20p} {to1*vdd})
xband1 vdd_drive 0 band1_level band1 driver
vband2_level band2_level 0 pwl(0 {from2*vdd} {step_time} {from2*vdd} {step_time + 20p} {to2*vdd})
xband2 vdd_drive 0 band2_level band2 driver
vband3_level band3_level 0 pwl(0 {from3*vdd} {step_time} {from3*vdd} {step_time + 20p} {to3*vdd})
xband3 vdd_drive 0 band3_level band3 driver
Cwire_band0 band0 0 {1f*wire_scale}
Cwire_band1 band1 0 {1f*wire_scale}
Cwire_band2 band2 0 {1f*wire_scale}
Cwire_band3 band3 0 {1f*wire_scale}
Cwire_band_fast band_fast 0 {1f*wire_scale}

* band_range setting, static, each bit through the output resistance of a gate
.param range0={band_range - 2*floor(band_range/2)}
.param range1={floor(band_range/2) - 2*floor(band_range/4)}
.param range2={floor(band_range/4) - 2*floor(band_range/8)}
vband_range0_level band_range0_level 0 {range0*vdd}
Rband_range0 band_range0_level band_range0 1k
Cwire_band_range0 band_range0 0 {1f*wire_scale}
vband_range1_level band_range1_level 0 {range1*vdd}
Rband_range1 band_range1_level band_range1 1k
Cwire_band_range1 band_range1 0 {1f*wire_scale}
vband_range2_level band_range2_level 0 {range2*vdd}
Rband_range2 band_range2_level band_range2 1k
Cwire_band_range2 band_range2 0 {1f*wire_scale}

* the vco block laid out flat, with the ring and band_dac on their own supplies
xdac vdd_dac 0 vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast vbp vbn vtp vtn band_dac
xstage1 vdd_ring 0 vbp vbn vtp vtn ring_n ring_p p1 n1 top_common bottom_common ring_stage
xstage2 vdd_ring 0 vbp vbn vtp vtn p1 n1 p2 n2 top_common bottom_common ring_stage
xstage3 vdd_ring 0 vbp vbn vtp vtn p2 n2 p3 n3 top_common bottom_common ring_stage
xstage4 vdd_ring 0 vbp vbn vtp vtn p3 n3 ring_p ring_n top_common bottom_common ring_stage
Ctop_common top_common 0 {1f*wire_scale}
Cbottom_common bottom_common 0 {1f*wire_scale}
Cvbp vbp 0 {1f*wire_scale}
Cvbn vbn 0 {1f*wire_scale}
Cvtp vtp 0 {1f*wire_scale}
Cvtn vtn 0 {1f*wire_scale}
Cp1 p1 0 {1f*wire_scale}
Cn1 n1 0 {1f*wire_scale}
Cp2 p2 0 {1f*wire_scale}
Cn2 n2 0 {1f*wire_scale}
Cp3 p3 0 {1f*wire_scale}
Cn3 n3 0 {1f*wire_scale}
Cwire_vctrl vctrl 0 {1f*wire_scale}
Cwire_ring_p ring_p 0 {1f*wire_scale}
Cwire_ring_n ring_n 0 {1f*wire_scale}
.ic v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd}

.csparam before={step_time - 0.1n}
.csparam tstep={tstep}
.csparam tstop={tstop}
.save v(vbn) v(vbp) v(xdac.diode_n) v(xdac.diode_p) v(ring_p)

.control
tran $&tstep $&tstop 0 $&tstep
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"

* the last time that each filtered node lies more than a tenth of its step from its diode's final value
meas tran vbn_before find v(vbn) at=$&before
meas tran vbn_final find v(xdac.diode_n) at=$&tstop
meas tran vbn_end find v(vbn) at=$&tstop
let vbn_tolerance = 0.1*abs(vbn_final - vbn_before)
let vbn_outside = abs(v(vbn) - vbn_final) gt vbn_tolerance
let vbn_last = vecmax(time*vbn_outside)
echo "vbn_before = $&vbn_before"
echo "vbn_final = $&vbn_final"
echo "vbn_end = $&vbn_end"
echo "vbn_last_outside = $&vbn_last"

meas tran vbp_before find v(vbp) at=$&before
meas tran vbp_final find v(xdac.diode_p) at=$&tstop
meas tran vbp_end find v(vbp) at=$&tstop
let vbp_tolerance = 0.1*abs(vbp_final - vbp_before)
let vbp_outside = abs(v(vbp) - vbp_final) gt vbp_tolerance
let vbp_last = vecmax(time*vbp_outside)
echo "vbp_before = $&vbp_before"
echo "vbp_final = $&vbp_final"
echo "vbp_end = $&vbp_end"
echo "vbp_last_outside = $&vbp_last"
.endc
.end
