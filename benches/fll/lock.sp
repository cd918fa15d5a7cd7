fll: lock from a band step off the target, fll, filter and bias on transistors

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/blocks/divider.sp
.include $ROOT/blocks/fll.sp
.include $ROOT/blocks/filter.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/ring_divider_model.sp
.include $ROOT/benches/driver.sp
.options method=trap

* start band, ratio and trim code, and the band_range setting that the pick gives at typical
.param band=10
.param band_range=4
.param ratio=19
.param code=128

* held=1 holds vctrl and C1 at vmid until the loop closes. held=0 starts C1 at level with the
* hold open, as past band 0 or 15, where the run starts at the window's edge
.param held=1
.param level=0.5

* ring_model=1 replaces the ring, buffer and divider by the fitted behavioural model
.param ring_model=0
.param f0=4.75g k1=3.5g k2=0 k3=0 vc=0.35

* the converters' held nodes and gates from the trim run
.param held_ref={0.2*vdd/0.7} held_fb={0.2*vdd/0.7} gate_ref=0.363 gate_fb=0.363

.param fref=250meg
.param close=13.05n
.param tstop=163.05n
.param tmax=5p

.param band0={band - 2*floor(band/2)}
.param band1={floor(band/2) - 2*floor(band/4)}
.param band2={floor(band/4) - 2*floor(band/8)}
.param band3={floor(band/8) - 2*floor(band/16)}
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
.param restart={close - 1/fref}

* supplies
vdd vdd 0 {vdd}
vdd_fll vdd_fll 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* reference, restarts and loop switches through logic drivers
* the logic acts just after a reference edge, and the divider and the fll's /2 stages restart
* one reference period before the loop closes; the comparator stays in reset while the loop is open, which also
* gives the sign latch's sampled node a path at the operating point
vref_level ref_level 0 pulse(0 {vdd} 1n 20p 20p {0.5/fref - 20p} {1/fref})
xref vdd_drive 0 ref_level ref driver
vrst_level rst_level 0 pwl(0 {vdd} {close} {vdd} {close + 20p} 0)
xrst vdd_drive 0 rst_level rst driver
vdiv_rst_level div_rst_level 0 pwl(0 {vdd} {restart} {vdd} {restart + 20p} 0)
xdiv_rst vdd_drive 0 div_rst_level div_rst driver
xfll_div_rst vdd_drive 0 div_rst_level fll_div_rst driver
ven_level en_level 0 pwl(0 0 {close} 0 {close + 20p} {vdd})
xen vdd_drive 0 en_level en driver
vhold_level hold_level 0 pwl(0 {held*vdd} {close} {held*vdd} {close + 20p} 0)
xhold vdd_drive 0 hold_level hold driver

* static codes through the output resistance of a logic gate
vband0 band0_level 0 {band0*vdd}
vband1 band1_level 0 {band1*vdd}
vband2 band2_level 0 {band2*vdd}
vband3 band3_level 0 {band3*vdd}
Rband0 band0_level band0 {1k*res_scale}
Rband1 band1_level band1 {1k*res_scale}
Rband2 band2_level band2 {1k*res_scale}
Rband3 band3_level band3 {1k*res_scale}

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
Rband_fast low_level band_fast {1k*res_scale}
Rtrim_en low_level trim_en {1k*res_scale}
Rstrobe low_level strobe {1k*res_scale}
Rfll_en high_level fll_en {1k*res_scale}
Rbias_en high_level bias_en {1k*res_scale}

.if (ring_model == 1)
* the ring's edges come from the fitted model through a logic driver
xring vdd 0 vctrl fb_level ring_divider_model f0={f0} k1={k1} k2={k2} k3={k3} vc={vc}
+ ratio={ratio} fref={fref} tdelay=0
xfb vdd_drive 0 fb_level fb driver
.ic v(xring.lag)=0
.else
* the divider's held dynamic nodes have no operating point of their own, so its supply ramps
vdd_divider vdd_divider 0 pwl(0 0 200p {vdd})
xvco vdd 0 vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast outp outn vco
xbuffer vdd 0 outp outn clk clkb cml2cmos
xdivider vdd_divider 0 clk n0 n1 n2 n3 n4 div_rst fb divider
Cwire_outp outp 0 {1f*wire_scale}
Cwire_outn outn 0 {1f*wire_scale}
Cwire_clk clk 0 {1f*wire_scale}
Cwire_clkb clkb 0 {1f*wire_scale}
.ic v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}
.endif

* loop
xbias vdd 0 bias_en ibias vbias vmid vlo vhi bias
Ribias ibias 0 {10k*res_scale}
xfilter vdd 0 vctrl c1 vmid hold fll_en filter
xfll vdd_fll 0 ref fb en rst fll_div_rst strobe trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vbias vmid vctrl fll_sign fll
Cwire_ref ref 0 {1f*wire_scale}
Cwire_rst rst 0 {1f*wire_scale}
Cwire_div_rst div_rst 0 {1f*wire_scale}
Cwire_fll_div_rst fll_div_rst 0 {1f*wire_scale}
Cwire_strobe strobe 0 {1f*wire_scale}
Cwire_en en 0 {1f*wire_scale}
Cwire_hold hold 0 {1f*wire_scale}
Cwire_fb fb 0 {1f*wire_scale}
Cwire_vctrl vctrl 0 {1f*wire_scale}
Cwire_vbias vbias 0 {1f*wire_scale}
Cwire_vmid vmid 0 {1f*wire_scale}
Cwire_ibias ibias 0 {1f*wire_scale}
Cwire_vlo vlo 0 {1f*wire_scale}
Cwire_vhi vhi 0 {1f*wire_scale}
Cwire_fll_sign fll_sign 0 {1f*wire_scale}

.ic v(xfll.xconvref.hold)={held_ref} v(xfll.xconvfb.hold)={held_fb}
+ v(xfll.gref)={gate_ref} v(xfll.gfb)={gate_fb}
.if (held == 0)
.ic v(c1)={level*vdd}
.endif

.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam close={close}
.csparam supply_voltage={vdd}
.save v(fb) v(vctrl) v(c1) i(vdd_fll)

.control
tran $&tmax $&tstop 0 $&tmax
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
wrdata lock_wave.txt v(fb) v(vctrl) v(c1)
meas tran supply avg i(vdd_fll) from=$&close to=$&tstop
let fll_power = -supply*supply_voltage
echo "fll_power = $&fll_power"
.endc
.end
