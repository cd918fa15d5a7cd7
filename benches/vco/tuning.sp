vco: ring frequency on one band at one control voltage, with the buffer and its loads

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/benches/load.sp
.options method=trap

* band code and control voltage as a share of vdd
.param band=10
.param band_range=4
.param fraction=0.557

* the ring is timed from the first edge after settle, over five cycles and checked over three more
.param settle=1n
.param tstep=3.8p
.param tstop=3.3n

* wave=1 writes the ring's output to ring_wave.txt instead of measuring it, for a ring that may stop
.param wave=0

.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}

* supplies
vring_supply vdd_ring 0 {vdd}
vbuffer_supply vdd_buffer 0 {vdd}
vload_supply vdd_load 0 {vdd}

* control voltage through a source resistance
vcontrol control_level 0 {fraction*vdd}
Rcontrol control_level vctrl 10k

* band code, static, each bit through the output resistance of a gate
vband0_level band0_level 0 {bit0*vdd}
Rband0 band0_level band0 1k
vband1_level band1_level 0 {bit1*vdd}
Rband1 band1_level band1 1k
vband2_level band2_level 0 {bit2*vdd}
Rband2 band2_level band2 1k
vband3_level band3_level 0 {bit3*vdd}
Rband3 band3_level band3 1k
vband_fast_level band_fast_level 0 0
Rband_fast band_fast_level band_fast 1k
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

* ring, buffer and loads
xvco vdd_ring 0 vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast ring_p ring_n vco
xbuffer vdd_buffer 0 ring_p ring_n clk_p clk_n cml2cmos
xload_p vdd_load 0 clk_p load
xload_n vdd_load 0 clk_n load
Cwire_vctrl vctrl 0 {1f*wire_scale}
Cwire_ring_p ring_p 0 {1f*wire_scale}
Cwire_ring_n ring_n 0 {1f*wire_scale}
Cwire_clk_p clk_p 0 {1f*wire_scale}
Cwire_clk_n clk_n 0 {1f*wire_scale}

* the operating point is solved with the ring held on one side, then released
.ic v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}

.csparam half={vdd/2}
.csparam settle={settle}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam wave={wave}
.save v(ring_p) v(clk_p) i(vring_supply) i(vbuffer_supply)

.control
tran $&tstep $&tstop 0 $&tstep
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"

if wave = 1
  wrdata ring_wave.txt v(ring_p)
else
  meas tran first when v(ring_p)=$&half rise=1 td=$&settle
  meas tran sixth when v(ring_p)=$&half rise=6 td=$&settle
  meas tran ninth when v(ring_p)=$&half rise=9 td=$&settle
  meas tran out_rise when v(clk_p)=$&half rise=1 td=$&first
  meas tran out_fall when v(clk_p)=$&half fall=1 td=$&out_rise
  meas tran out_next when v(clk_p)=$&half rise=1 td=$&out_fall
  meas tran ring_current avg i(vring_supply) from=$&first to=$&sixth
  meas tran buffer_current avg i(vbuffer_supply) from=$&first to=$&sixth
  let frequency_ghz = 5e-9/(sixth - first)
  let duty = 100*(out_fall - out_rise)/(out_next - out_rise)
  echo "first = $&first"
  echo "sixth = $&sixth"
  echo "ninth = $&ninth"
  echo "frequency_ghz = $&frequency_ghz"
  echo "duty_pct = $&duty"
  echo "ring_current = $&ring_current"
  echo "buffer_current = $&buffer_current"
end
.endc
.end
