fll: a band search read on the ring, from the band change to the strobe

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/blocks/divider.sp
.include $ROOT/blocks/fll.sp
.include $ROOT/blocks/filter.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/driver.sp
.options method=trap

* the band steps from band_from to band_to on a reference edge with band_fast high for
* fast_cycles, the divider and the /2 stages restart on the same edge and start one cycle
* later, and the comparator integrates from the end of band_fast and is strobed once
.param band_from=12
.param band_to=10
.param band_range=4
.param ratio=19
.param code=128
.param period=4n
.param edge0=1n
.param lag=50p
.param rise=20p
.param change=2
.param fast_cycles=7
.param integrate=32
.param release={edge0 + (change + fast_cycles)*period + lag}
.param strobe_time={release + integrate*period}
.param tstop={strobe_time + 1n}
.param tmax=5p

* fll_ramp=1 ramps the fll block's supply from zero, where its comparator's loop finds no
* operating point at ff
.param fll_ramp=0

* the converters' held nodes and gates from the trim run
.param held_ref={0.2*vdd/0.7} held_fb={0.2*vdd/0.7} gate_ref=0.363 gate_fb=0.363

.param from0={band_from - 2*floor(band_from/2)}
.param from1={floor(band_from/2) - 2*floor(band_from/4)}
.param from2={floor(band_from/4) - 2*floor(band_from/8)}
.param from3={floor(band_from/8) - 2*floor(band_from/16)}
.param to0={band_to - 2*floor(band_to/2)}
.param to1={floor(band_to/2) - 2*floor(band_to/4)}
.param to2={floor(band_to/4) - 2*floor(band_to/8)}
.param to3={floor(band_to/8) - 2*floor(band_to/16)}
.param ratio0={ratio - 2*floor(ratio/2)}
.param ratio1={floor(ratio/2) - 2*floor(ratio/4)}
.param ratio2={floor(ratio/4) - 2*floor(ratio/8)}
.param ratio3={floor(ratio/8) - 2*floor(ratio/16)}
.param ratio4={floor(ratio/16) - 2*floor(ratio/32)}
.param trim0={code - 2*floor(code/2)}
.param trim1={floor(code/2) - 2*floor(code/4)}
.param trim2={floor(code/4) - 2*floor(code/8)}
.param trim3={floor(code/8) - 2*floor(code/16)}
.param trim4={floor(code/16) - 2*floor(code/32)}
.param trim5={floor(code/32) - 2*floor(code/64)}
.param trim6={floor(code/64) - 2*floor(code/128)}
.param trim7={floor(code/128) - 2*floor(code/256)}
.param changed={edge0 + change*period + lag}

* supplies
vdd vdd 0 {vdd}
vdd_fll vdd_fll 0 pwl(0 {vdd*(1 - fll_ramp)} 0.2n {vdd})
vdd_drive vdd_drive 0 {vdd}

* reference and the logic's lines through logic drivers
vref_level ref_level 0 pulse(0 {vdd} {edge0 - rise/2} {rise} {rise} {period/2 - rise} {period})
xref vdd_drive 0 ref_level ref driver
vband0_level band0_level 0 pwl(0 {from0*vdd} {changed} {from0*vdd} {changed + rise} {to0*vdd})
vband1_level band1_level 0 pwl(0 {from1*vdd} {changed} {from1*vdd} {changed + rise} {to1*vdd})
vband2_level band2_level 0 pwl(0 {from2*vdd} {changed} {from2*vdd} {changed + rise} {to2*vdd})
vband3_level band3_level 0 pwl(0 {from3*vdd} {changed} {from3*vdd} {changed + rise} {to3*vdd})
xband0 vdd_drive 0 band0_level band0 driver
xband1 vdd_drive 0 band1_level band1 driver
xband2 vdd_drive 0 band2_level band2 driver
xband3 vdd_drive 0 band3_level band3 driver
vband_fast_level band_fast_level 0 pwl(0 0 {changed} 0 {changed + rise} {vdd}
+ {changed + fast_cycles*period} {vdd} {changed + fast_cycles*period + rise} 0)
xband_fast vdd_drive 0 band_fast_level band_fast driver
vrestart_level restart_level 0 pwl(0 {vdd} {changed + period} {vdd} {changed + period + rise} 0)
xdiv_rst vdd_drive 0 restart_level div_rst driver
xfll_div_rst vdd_drive 0 restart_level fll_div_rst driver
vrst_level rst_level 0 pwl(0 {vdd} {release} {vdd} {release + rise} 0)
xrst vdd_drive 0 rst_level rst driver
vstrobe_level strobe_level 0 pwl(0 0 {strobe_time} 0 {strobe_time + rise} {vdd})
xstrobe vdd_drive 0 strobe_level strobe driver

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

* static codes through the output resistance of a logic gate
vratio0 ratio0_level 0 {ratio0*vdd}
vratio1 ratio1_level 0 {ratio1*vdd}
vratio2 ratio2_level 0 {ratio2*vdd}
vratio3 ratio3_level 0 {ratio3*vdd}
vratio4 ratio4_level 0 {ratio4*vdd}
Rratio0 ratio0_level n0 {1k*res_scale}
Rratio1 ratio1_level n1 {1k*res_scale}
Rratio2 ratio2_level n2 {1k*res_scale}
Rratio3 ratio3_level n3 {1k*res_scale}
Rratio4 ratio4_level n4 {1k*res_scale}
vtrim0 trim0_level 0 {trim0*vdd}
vtrim1 trim1_level 0 {trim1*vdd}
vtrim2 trim2_level 0 {trim2*vdd}
vtrim3 trim3_level 0 {trim3*vdd}
vtrim4 trim4_level 0 {trim4*vdd}
vtrim5 trim5_level 0 {trim5*vdd}
vtrim6 trim6_level 0 {trim6*vdd}
vtrim7 trim7_level 0 {trim7*vdd}
Rtrim0 trim0_level trim0 {1k*res_scale}
Rtrim1 trim1_level trim1 {1k*res_scale}
Rtrim2 trim2_level trim2 {1k*res_scale}
Rtrim3 trim3_level trim3 {1k*res_scale}
Rtrim4 trim4_level trim4 {1k*res_scale}
Rtrim5 trim5_level trim5 {1k*res_scale}
Rtrim6 trim6_level trim6 {1k*res_scale}
Rtrim7 trim7_level trim7 {1k*res_scale}
vlow low_level 0 0
vhigh high_level 0 {vdd}
Ren low_level en {1k*res_scale}
Rtrim_en low_level trim_en {1k*res_scale}
Rfll_en low_level fll_en {1k*res_scale}
Rhold high_level hold {1k*res_scale}
Rbias_en high_level bias_en {1k*res_scale}

* ring, buffer and divider; the divider's held dynamic nodes have no operating point of their
* own, so its supply ramps
vdd_divider vdd_divider 0 pwl(0 0 200p {vdd})
xvco vdd 0 vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast outp outn vco
xbuffer vdd 0 outp outn clk clkb cml2cmos
xdivider vdd_divider 0 clk n0 n1 n2 n3 n4 div_rst fb divider
Cwire_outp outp 0 {1f*wire_scale}
Cwire_outn outn 0 {1f*wire_scale}
Cwire_clk clk 0 {1f*wire_scale}
Cwire_clkb clkb 0 {1f*wire_scale}
.ic v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}

* vctrl and C1 held at vmid by the filter, the FLL open
xbias vdd 0 bias_en ibias vbias vmid vlo vhi bias
Ribias ibias 0 {10k*res_scale}
xfilter vdd 0 vctrl c1 vmid hold fll_en filter
xfll vdd_fll 0 ref fb en rst fll_div_rst strobe trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vbias vmid vctrl fll_sign fll
Cwire_ref ref 0 {1f*wire_scale}
Cwire_rst rst 0 {1f*wire_scale}
Cwire_strobe strobe 0 {1f*wire_scale}
Cwire_div_rst div_rst 0 {1f*wire_scale}
Cwire_fll_div_rst fll_div_rst 0 {1f*wire_scale}
Cwire_band_fast band_fast 0 {1f*wire_scale}
Cwire_fb fb 0 {1f*wire_scale}
Cwire_vbias vbias 0 {1f*wire_scale}
Cwire_vmid vmid 0 {1f*wire_scale}
Cwire_ibias ibias 0 {1f*wire_scale}
Cwire_vlo vlo 0 {1f*wire_scale}
Cwire_vhi vhi 0 {1f*wire_scale}
Cwire_fll_sign fll_sign 0 {1f*wire_scale}

.ic v(xfll.xconvref.hold)={held_ref} v(xfll.xconvfb.hold)={held_fb}
+ v(xfll.gref)={gate_ref} v(xfll.gfb)={gate_fb}

.csparam period={period}
.csparam release={release}
.csparam integrate={integrate}
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam level={vdd}

.control
tran $&tmax $&tstop 0 $&tmax
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"

* the comparator output against the level it was released from, at each edge of the read
let cycle = 1
while cycle le integrate
  let edge = release + cycle*period
  meas tran out_edge find v(xfll.out) at=$&edge
  meas tran held_edge find v(xfll.xsign.held) at=$&edge
  let difference = out_edge - held_edge
  echo "difference_cycle$&cycle = $&difference"
  let cycle = cycle + 1
end

* the divided ring against the reference over the integration, and the strobed sign
let half = level/2
let span_start = release + period/2
meas tran fb_span trig v(fb) val=$&half rise=1 td=$&span_start targ v(fb) val=$&half rise=9 td=$&span_start
let fb_error = 8*period/fb_span - 1
echo "fb_error = $&fb_error"
let sign = v(fll_sign)[length(v(fll_sign)) - 1] gt half
echo "strobed_sign = $&sign"
.endc
