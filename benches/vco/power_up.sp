vco: power-up from a supply ramp in the logic's reset state, with bias, filter and buffer

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/blocks/filter.sp
.include $ROOT/benches/load.sp
.options method=trap

* supply ramp; only the window after settle is kept, and the ring is timed there
.param ramp=2n
.param settle=130n
.param tstep=5p
.param tstop=150n

* every block on one supply, ramped from zero with no initial condition on any node
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* the logic's reset state, each output through the resistance of a gate on the same supply:
* bias enabled, vctrl and C1 held at vmid, FLL open, band 0 on band_range 0, band filter bypassed
Ren vdd en 1k
Rhold vdd hold 1k
Rfll_en fll_en 0 1k
Rband0 band0 0 1k
Rband1 band1 0 1k
Rband2 band2 0 1k
Rband3 band3 0 1k
Rband_range0 band_range0 0 1k
Rband_range1 band_range1 0 1k
Rband_range2 band_range2 0 1k
Rband_fast vdd band_fast 1k
Cwire_en en 0 {1f*wire_scale}
Cwire_hold hold 0 {1f*wire_scale}
Cwire_fll_en fll_en 0 {1f*wire_scale}
Cwire_band0 band0 0 {1f*wire_scale}
Cwire_band1 band1 0 {1f*wire_scale}
Cwire_band2 band2 0 {1f*wire_scale}
Cwire_band3 band3 0 {1f*wire_scale}
Cwire_band_range0 band_range0 0 {1f*wire_scale}
Cwire_band_range1 band_range1 0 {1f*wire_scale}
Cwire_band_range2 band_range2 0 {1f*wire_scale}
Cwire_band_fast band_fast 0 {1f*wire_scale}

* bias, filter, ring and buffer with its loads
xbias vdd 0 en ibias vbias vmid vlo vhi bias
vibias ibias 0 0
xfilter vdd 0 vctrl c1 vmid hold fll_en filter
xvco vdd 0 vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast ring_p ring_n vco
xbuffer vdd 0 ring_p ring_n clk_p clk_n cml2cmos
xload_p vdd 0 clk_p load
xload_n vdd 0 clk_n load
Cwire_vmid vmid 0 {1f*wire_scale}
Cwire_vbias vbias 0 {1f*wire_scale}
Cwire_vlo vlo 0 {1f*wire_scale}
Cwire_vhi vhi 0 {1f*wire_scale}
Cwire_vctrl vctrl 0 {1f*wire_scale}
Cwire_ring_p ring_p 0 {1f*wire_scale}
Cwire_ring_n ring_n 0 {1f*wire_scale}
Cwire_clk_p clk_p 0 {1f*wire_scale}
Cwire_clk_n clk_n 0 {1f*wire_scale}

.csparam settle={settle}
.csparam tstep={tstep}
.csparam tstop={tstop}
.save v(ring_p) v(ring_n) v(vctrl) v(vmid)

.control
tran $&tstep $&tstop $&settle $&tstep
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
echo "tstop_set = $&tstop"
let vctrl_settled = v(vctrl)[0]
let vmid_settled = v(vmid)[0]
echo "vctrl_settled = $&vctrl_settled"
echo "vmid_settled = $&vmid_settled"

* the ring's differential output over the window, for the post script
let ring_difference = v(ring_p) - v(ring_n)
wrdata power_up_wave.txt ring_difference
.endc
.end
