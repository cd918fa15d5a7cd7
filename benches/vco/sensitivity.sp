vco: ring frequency and current with a current drawn from the tuning diode

.include $ROOT/benches/driver.sp
.options method=trap

.param band=10
.param band_range=4
.param control=0.39

* drawn from vtp when positive, fed into it when negative
.param injected=4u

.param settle=1.5n
.param tstep=3.828p
.param tstop=4.307n

.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}

vring_supply vdd_ring 0 {vdd}
vdac_supply vdd_dac 0 {vdd}
vdrive_supply vdd_drive 0 {vdd}
vcontrol vctrl 0 {control}

* band code through logic drivers
vband0_level band0_level 0 {bit0*vdd}
xband0 vdd_drive 0 band0_level band0 driver
vband1_level band1_level 0 {bit1*vdd}
xband1 vdd_drive 0 band1_level band1 driver
vband2_level band2_level 0 {bit2*vdd}
xband2 vdd_drive 0 band2_level band2 driver
vband3_level band3_level 0 {bit3*vdd}
xband3 vdd_drive 0 band3_level band3 driver
vband_fast_level band_fast_level 0 0
xband_fast vdd_drive 0 band_fast_level band_fast driver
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

Iinject vtp 0 {injected}

.csparam half={vdd/2}
.csparam settle={settle}
.csparam tstep={tstep}
.csparam tstop={tstop}
.save v(ring_p) i(vring_supply) v(xstage1.top) v(xstage1.bottom)

.control
tran $&tstep $&tstop 0 $&tstep
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"

* ten cycles after settle
meas tran first when v(ring_p)=$&half rise=1 td=$&settle
meas tran eleventh when v(ring_p)=$&half rise=11 td=$&settle
meas tran ring_current avg i(vring_supply) from=$&first to=$&eleventh
meas tran top avg v(xstage1.top) from=$&first to=$&eleventh
meas tran bottom avg v(xstage1.bottom) from=$&first to=$&eleventh
let frequency = 10/(eleventh - first)
echo "frequency = $&frequency"
echo "ring_current = $&ring_current"
echo "top = $&top"
echo "bottom = $&bottom"
.endc
.end
