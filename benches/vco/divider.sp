vco: divider at ratio 19 behind the buffer, on the ring at band 15 with vctrl at vdd or on a driven buffer

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/blocks/divider.sp
.include $ROOT/benches/driver.sp
.include $ROOT/benches/load.sp
.options method=trap

* driven=1 replaces the ring by ramps of the given period through 1 kOhm
.param driven=0
.param band_range=4
.param period=132p
.param release={driven ? 1n : 2n}
.param tstep=2p
.param tstop=14.5n

* supplies
vring_supply vdd_ring 0 {vdd}
vbuffer_supply vdd_buffer 0 {vdd}
vload_supply vdd_load 0 {vdd}
vdrive_supply vdd_drive 0 {vdd}

* its held dynamic nodes have no operating point at ff, so the divider ramps up from zero
vdivider_supply vdd_divider 0 pwl(0 0 200p {vdd})
vrestart restart_source 0 pwl(0 0 200p {vdd} {release} {vdd} {release + 20p} 0)
Rrestart restart_source restart 1k
Rratio_high vdd_divider ratio_high 1k
Rratio_low ratio_low 0 1k
Cfb fb 0 2f

.if (driven == 1)
vdrive_p source_p 0 pulse(0 {vdd} 0 {0.3*period} {0.3*period} {0.2*period} {period})
vdrive_n source_n 0 pulse({vdd} 0 0 {0.3*period} {0.3*period} {0.2*period} {period})
Rdrive_p source_p ring_p 1k
Rdrive_n source_n ring_n 1k
.else
* band 15 through logic drivers, vctrl at vdd
vcontrol vctrl 0 {vdd}
vband0_level band0_level 0 {vdd}
xband0 vdd_drive 0 band0_level band0 driver
vband1_level band1_level 0 {vdd}
xband1 vdd_drive 0 band1_level band1 driver
vband2_level band2_level 0 {vdd}
xband2 vdd_drive 0 band2_level band2 driver
vband3_level band3_level 0 {vdd}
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
xvco vdd_ring 0 vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast ring_p ring_n vco
Cwire_vctrl vctrl 0 {1f*wire_scale}
.ic v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}
.endif

* buffer, loads and the divider at ratio 19
xbuffer vdd_buffer 0 ring_p ring_n clk_p clk_n cml2cmos
xload_p vdd_load 0 clk_p load
xload_n vdd_load 0 clk_n load
xdivider vdd_divider 0 clk_p ratio_high ratio_high ratio_low ratio_low ratio_high restart fb divider
Cwire_ring_p ring_p 0 {1f*wire_scale}
Cwire_ring_n ring_n 0 {1f*wire_scale}
Cwire_clk_p clk_p 0 {1f*wire_scale}
Cwire_clk_n clk_n 0 {1f*wire_scale}
Cwire_restart restart 0 {1f*wire_scale}

.csparam half={vdd/2}
.csparam tstep={tstep}
.csparam tstop={tstop}
.save v(ring_p) v(clk_p) v(fb) v(restart)

.control
tran $&tstep $&tstop 0 $&tstep
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"

* ring frequency and swing after 1 ns
meas tran ring_first when v(ring_p)=$&half rise=2 td=1n
meas tran ring_sixth when v(ring_p)=$&half rise=7 td=1n
meas tran ring_low min v(ring_p) from=1n to=3n
meas tran ring_high max v(ring_p) from=1n to=3n
echo "ring_first = $&ring_first"
echo "ring_sixth = $&ring_sixth"
echo "ring_low = $&ring_low"
echo "ring_high = $&ring_high"

* the first four fb edges after the restart, and the clock over 19 cycles from each of the first three
meas tran restart_fall when v(restart)=$&half fall=1
meas tran fb1 when v(fb)=$&half rise=1 td=$&restart_fall
meas tran fb2 when v(fb)=$&half rise=2 td=$&restart_fall
meas tran fb3 when v(fb)=$&half rise=3 td=$&restart_fall
meas tran fb4 when v(fb)=$&half rise=4 td=$&restart_fall
echo "fb1 = $&fb1"
echo "fb2 = $&fb2"
echo "fb3 = $&fb3"
echo "fb4 = $&fb4"
meas tran clock_start1 when v(clk_p)=$&half rise=1 td=$&fb1
meas tran clock_end1 when v(clk_p)=$&half rise=20 td=$&fb1
meas tran clock_start2 when v(clk_p)=$&half rise=1 td=$&fb2
meas tran clock_end2 when v(clk_p)=$&half rise=20 td=$&fb2
meas tran clock_start3 when v(clk_p)=$&half rise=1 td=$&fb3
meas tran clock_end3 when v(clk_p)=$&half rise=20 td=$&fb3
echo "clock_start1 = $&clock_start1"
echo "clock_end1 = $&clock_end1"
echo "clock_start2 = $&clock_start2"
echo "clock_end2 = $&clock_end2"
echo "clock_start3 = $&clock_start3"
echo "clock_end3 = $&clock_end3"
.endc
.end
