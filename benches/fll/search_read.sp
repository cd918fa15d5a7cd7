fll: a band search read, with the feedback converter on fb one band step off the reference

.include $ROOT/benches/driver.sp
.include $ROOT/blocks/fll.sp
.options method=trap

* fb runs at step away from the reference (negative when slow); the read restarts both /2
* stages on the first edge, holds the comparator in reset for settle cycles and then integrates
.param step=-0.05
.param settle=4
.param integrate=16
.param period=4n
.param edge0=1n
.param lag=50p
.param rise=20p
.param fb_delay=0.3n
.param tmax=10p
.param tstop={edge0 + (settle + integrate)*period + 1n}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=1
.param hold_reference={0.217*vdd/0.7}
.param hold_feedback={0.217*vdd/0.7}
.param gate_reference={0.28*vdd/0.7}
.param gate_feedback={0.28*vdd/0.7}

vdd vdd 0 pwl(0 0 0.2n {vdd})
vdrive_supply vdd_drive 0 {vdd}

vref_level ref_level 0 pulse(0 {vdd} {edge0 - rise/2} {rise} {rise} {period/2 - rise} {period})
xref vdd_drive 0 ref_level ref driver
vfb_level fb_level 0 pulse(0 {vdd} {edge0 + fb_delay - rise/2} {rise} {rise}
+ {period/(2*(1 + step)) - rise} {period/(1 + step)})
xfb vdd_drive 0 fb_level fb driver
vrst_level rst_level 0 pwl(0 {vdd} {edge0 + settle*period + lag} {vdd} {edge0 + settle*period + lag + rise} 0)
xrst vdd_drive 0 rst_level rst driver
vdiv_rst_level div_rst_level 0 pwl(0 {vdd} {edge0 + lag} {vdd} {edge0 + lag + rise} 0)
xdiv_rst vdd_drive 0 div_rst_level div_rst driver

* trimmed code and static lines: loop open, feedback converter on fb, vctrl held at mid-supply
vtrim0 trim0_level 0 {b0*vdd}
rtrim0 trim0_level trim0 1k
vtrim1 trim1_level 0 {b1*vdd}
rtrim1 trim1_level trim1 1k
vtrim2 trim2_level 0 {b2*vdd}
rtrim2 trim2_level trim2 1k
vtrim3 trim3_level 0 {b3*vdd}
rtrim3 trim3_level trim3 1k
vtrim4 trim4_level 0 {b4*vdd}
rtrim4 trim4_level trim4 1k
vtrim5 trim5_level 0 {b5*vdd}
rtrim5 trim5_level trim5 1k
vtrim6 trim6_level 0 {b6*vdd}
rtrim6 trim6_level trim6 1k
vtrim7 trim7_level 0 {b7*vdd}
rtrim7 trim7_level trim7 1k
ven en_level 0 0
ren en_level en 1k
vtrim_en trim_en_level 0 0
rtrim_en trim_en_level trim_en 1k
vbias_level bias_level 0 {0.2*vdd/0.7}
rbias bias_level vbias 10k
vmid_level mid_level 0 {vdd/2}
rmid mid_level vmid 1k
vctrl_level ctrl_level 0 {vdd/2}
rctrl ctrl_level vctrl 1k

xfll vdd 0 ref fb en rst div_rst trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vbias vmid vctrl fll_sign fll
Cwire_ref ref 0 {1f*wire_scale}
Cwire_fb fb 0 {1f*wire_scale}
Cwire_vctrl vctrl 0 {1f*wire_scale}
Cwire_fll_sign fll_sign 0 {1f*wire_scale}
Cwire_rst rst 0 {1f*wire_scale}
Cwire_div_rst div_rst 0 {1f*wire_scale}

* the run starts from zero with the supply ramping, since the comparator's loop has no operating
* point at ff, and the converters start where the trim left them
.ic v(xfll.xconvref.hold)={hold_reference} v(xfll.xconvfb.hold)={hold_feedback}
+ v(xfll.gref)={gate_reference} v(xfll.gfb)={gate_feedback}

.csparam period={period}
.csparam edge0={edge0}
.csparam settle={settle}
.csparam integrate={integrate}
.csparam tmax={tmax}
.csparam tstop={tstop}

.control
tran $&tmax $&tstop 0 $&tmax uic
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"

* the comparator output against the level it was released from, at each edge of the read
let cycle = 1
while cycle le integrate
  let edge = edge0 + (settle + cycle)*period
  meas tran out_edge find v(xfll.out) at=$&edge
  meas tran held_edge find v(xfll.xsign.held) at=$&edge
  let difference = out_edge - held_edge
  echo "difference_cycle$&cycle = $&difference"
  let cycle = cycle + 1
end
.endc
