fll: offset trim by the sequencer's binary search on fll_sign, in one transient

.include $ROOT/benches/driver.sp
* ngspice's default charge tolerance of 1e-14 C is a hundred times a kit-sized node's charge,
* so a step can cross a gate's whole edge and the transient does not recover from the Newton
* failure that follows; at 1e-16 C the run steps at 80 ps between edges
.options method=trap chgtol=1e-16

* the servo holds the comparator at balance on the middle code before the search and on the
* final code after it; each read holds the comparator in reset for settle cycles, integrates,
* is strobed once on the edge that ends it and leaves two cycles for the logic's synchroniser
.param period=4n
.param edge0=1n
.param lag=50p
.param rise=20p
.param first_read=14
.param settle=8
.param integrate=24
.param read_cycles={settle + integrate + 3}
.param servo_cycles=10
.param rservo=16.7k
.param tmax=80p
.param tstop={edge0 + (first_read + 8*read_cycles + servo_cycles)*period}

vdd vdd 0 pwl(0 0 0.2n {vdd})
vdrive_supply vdd_drive 0 {vdd}

* reference, restart, reset and strobe through logic drivers
vref_level ref_level 0 pulse(0 {vdd} {edge0 - rise/2} {rise} {rise} {period/2 - rise} {period})
xref vdd_drive 0 ref_level ref driver
vrst_level rst_level 0 pwl(0 {vdd} {edge0 + lag} {vdd} {edge0 + lag + rise} 0
+ {edge0 + (first_read + 0*read_cycles)*period + lag} 0 {edge0 + (first_read + 0*read_cycles)*period + lag + rise} {vdd}
+ {edge0 + (first_read + 0*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 0*read_cycles + settle)*period + lag + rise} 0 {edge0 + (first_read + 0*read_cycles + settle + integrate + 1)*period + lag} 0 {edge0 + (first_read + 0*read_cycles + settle + integrate + 1)*period + lag + rise} {vdd}
+ {edge0 + (first_read + 1*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 1*read_cycles + settle)*period + lag + rise} 0 {edge0 + (first_read + 1*read_cycles + settle + integrate + 1)*period + lag} 0 {edge0 + (first_read + 1*read_cycles + settle + integrate + 1)*period + lag + rise} {vdd}
+ {edge0 + (first_read + 2*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 2*read_cycles + settle)*period + lag + rise} 0 {edge0 + (first_read + 2*read_cycles + settle + integrate + 1)*period + lag} 0 {edge0 + (first_read + 2*read_cycles + settle + integrate + 1)*period + lag + rise} {vdd}
+ {edge0 + (first_read + 3*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 3*read_cycles + settle)*period + lag + rise} 0 {edge0 + (first_read + 3*read_cycles + settle + integrate + 1)*period + lag} 0 {edge0 + (first_read + 3*read_cycles + settle + integrate + 1)*period + lag + rise} {vdd}
+ {edge0 + (first_read + 4*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 4*read_cycles + settle)*period + lag + rise} 0 {edge0 + (first_read + 4*read_cycles + settle + integrate + 1)*period + lag} 0 {edge0 + (first_read + 4*read_cycles + settle + integrate + 1)*period + lag + rise} {vdd}
+ {edge0 + (first_read + 5*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 5*read_cycles + settle)*period + lag + rise} 0 {edge0 + (first_read + 5*read_cycles + settle + integrate + 1)*period + lag} 0 {edge0 + (first_read + 5*read_cycles + settle + integrate + 1)*period + lag + rise} {vdd}
+ {edge0 + (first_read + 6*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 6*read_cycles + settle)*period + lag + rise} 0 {edge0 + (first_read + 6*read_cycles + settle + integrate + 1)*period + lag} 0 {edge0 + (first_read + 6*read_cycles + settle + integrate + 1)*period + lag + rise} {vdd}
+ {edge0 + (first_read + 7*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 7*read_cycles + settle)*period + lag + rise} 0 {edge0 + (first_read + 7*read_cycles + settle + integrate + 1)*period + lag} 0 {edge0 + (first_read + 7*read_cycles + settle + integrate + 1)*period + lag + rise} {vdd}
+ {edge0 + (first_read + 8*read_cycles)*period + lag} {vdd} {edge0 + (first_read + 8*read_cycles)*period + lag + rise} 0)
vstrobe_level strobe_level 0 pulse(0 {vdd} {edge0 + (first_read + settle + integrate)*period + lag}
+ {rise} {rise} {period - rise} {read_cycles*period})
vfll_div_rst_level fll_div_rst_level 0 pwl(0 {vdd} {edge0 + lag} {vdd} {edge0 + lag + rise} 0)
xrst vdd_drive 0 rst_level rst driver
xstrobe vdd_drive 0 strobe_level strobe driver
xfll_div_rst vdd_drive 0 fll_div_rst_level fll_div_rst driver

* trim code, middle code at the start; between reads the control section schedules each
* bit's change for the next read's first edge, so that every change is a source breakpoint; the
* bits change only while the comparator is held in reset, so they come through 1k, like the
* static lines, and not through logic drivers, which would add 32 devices to every time point
vlevel0 trim0_level 0 pulse(0 0 1 {rise} {rise} 1 2)
vlevel1 trim1_level 0 pulse(0 0 1 {rise} {rise} 1 2)
vlevel2 trim2_level 0 pulse(0 0 1 {rise} {rise} 1 2)
vlevel3 trim3_level 0 pulse(0 0 1 {rise} {rise} 1 2)
vlevel4 trim4_level 0 pulse(0 0 1 {rise} {rise} 1 2)
vlevel5 trim5_level 0 pulse(0 0 1 {rise} {rise} 1 2)
vlevel6 trim6_level 0 pulse(0 0 1 {rise} {rise} 1 2)
vlevel7 trim7_level 0 pulse({vdd} {vdd} 1 {rise} {rise} 1 2)
rtrim0 trim0_level trim0 1k
rtrim1 trim1_level trim1 1k
rtrim2 trim2_level trim2 1k
rtrim3 trim3_level trim3 1k
rtrim4 trim4_level trim4 1k
rtrim5 trim5_level trim5 1k
rtrim6 trim6_level trim6 1k
rtrim7 trim7_level trim7 1k

* static lines: loop open, both converters on ref/2, vctrl held at mid-supply
ven en_level 0 0
ren en_level en 1k
vtrim_en trim_en_level 0 {vdd}
rtrim_en trim_en_level trim_en 1k
vfb fb_level 0 0
rfb fb_level fb 1k
vbias_level bias_level 0 {0.2*vdd/0.7}
rbias bias_level vbias 10k
vmid_level mid_level 0 {vdd/2}
rmid mid_level vmid 1k
vctrl_level ctrl_level 0 {vdd/2}
rctrl ctrl_level vctrl 1k

* servo from the comparator's output to its summing node, closed on the middle code before the
* first read and on the final code after the last, each time through a 100 ps ramp
.global servo_on
vservo_on servo_on 0 pwl(0 1 {edge0 + first_read*period - 0.5n} 1 {edge0 + first_read*period - 0.4n} 0
+ {edge0 + (first_read + 8*read_cycles)*period + lag} 0 {edge0 + (first_read + 8*read_cycles)*period + lag + 100p} 1)

* the fll block with both converter currents measured and the servo on its summing node
.subckt fll_servo vdd vss ref fb en rst fll_div_rst strobe trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vbias vmid vctrl fll_sign
xdivref vdd vss ref fll_div_rst qref qbref div2
xdivfb vdd vss fb fll_div_rst qfb qbfb div2
xphref vdd vss qref ph1ref ph1bref ph2ref ph2bref nonoverlap
xphfb vdd vss qselect ph1fb ph1bfb ph2fb ph2bfb nonoverlap
xconvref vdd vss ph1ref ph1bref ph2ref ph2bref vbias iref_conv gref capref f2i
xconvfb vdd vss ph1fb ph1bfb ph2fb ph2bfb vbias ifb_conv gfb capfb f2i
xtrim vdd vss trim_en qref qfb qselect capref capfb trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 fll_trim
xcmp vdd vss iref ifb en rst vmid vctrl out fll_comparator
xsign vdd vss strobe out rst fll_sign sign_latch
viref iref_conv iref 0
vifb ifb_conv ifb 0
bservo out servo_probe i = v(servo_on)*(v(out) - v(servo_probe))/{rservo}
vservo servo_probe ifb 0
Cqref qref 0 {1f*wire_scale}
Cqbref qbref 0 {1f*wire_scale}
Cqfb qfb 0 {1f*wire_scale}
Cqbfb qbfb 0 {1f*wire_scale}
Cqselect qselect 0 {1f*wire_scale}
Cph1ref ph1ref 0 {1f*wire_scale}
Cph1bref ph1bref 0 {1f*wire_scale}
Cph2ref ph2ref 0 {1f*wire_scale}
Cph2bref ph2bref 0 {1f*wire_scale}
Cph1fb ph1fb 0 {1f*wire_scale}
Cph1bfb ph1bfb 0 {1f*wire_scale}
Cph2fb ph2fb 0 {1f*wire_scale}
Cph2bfb ph2bfb 0 {1f*wire_scale}
Ccapref capref 0 {1f*wire_scale}
Ccapfb capfb 0 {1f*wire_scale}
Ciref iref 0 {1f*wire_scale}
Cifb ifb 0 {1f*wire_scale}
Cgref gref 0 {1f*wire_scale}
Cgfb gfb 0 {1f*wire_scale}
Cout out 0 {1f*wire_scale}
.ends

xfll vdd 0 ref fb en rst fll_div_rst strobe trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vbias vmid vctrl fll_sign fll_servo
Cwire_ref ref 0 {1f*wire_scale}
Cwire_vctrl vctrl 0 {1f*wire_scale}
Cwire_fll_sign fll_sign 0 {1f*wire_scale}
Cwire_rst rst 0 {1f*wire_scale}
Cwire_strobe strobe 0 {1f*wire_scale}
Cwire_fll_div_rst fll_div_rst 0 {1f*wire_scale}

* the run starts from zero with the supply ramping and the held nodes at vbias, since the
* comparator's loop has no operating point at ff
.ic v(xfll.xconvref.hold)={0.2*vdd/0.7} v(xfll.xconvfb.hold)={0.2*vdd/0.7}

.csparam period={period}
.csparam edge0={edge0}
.csparam lag={lag}
.csparam rise={rise}
.csparam first_read={first_read}
.csparam settle={settle}
.csparam integrate={integrate}
.csparam read_cycles={read_cycles}
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam level={vdd}

.control
let half = level/2
let read = 0
let weight = 128
let code = 128

* search, most significant bit first: a set bit is cleared when the latch asks for less
* reference current, and the next bit is set, both on the next read's first edge
let pause = edge0 + (first_read + settle + integrate)*period + lag + 1n
stop when time > $&pause
tran $&tmax $&tstop 0 $&tmax uic
foreach bit 7 6 5 4 3 2 1 0
  if read gt 0
    let pause = edge0 + (first_read + read*read_cycles + settle + integrate)*period + lag + 1n
    delete all
    stop when time > $&pause
    resume
  end
  let latch = edge0 + (first_read + read*read_cycles + settle + integrate)*period + lag
  meas tran out_latched find v(xfll.out) at=$&latch
  meas tran mid_latched find v(xfll.xsign.held) at=$&latch
  let difference = out_latched - mid_latched
  let sign = v(fll_sign)[length(v(fll_sign)) - 1] gt half
  echo "code_read$&read = $&code"
  echo "sign_read$&read = $&sign"
  echo "out_read$&read = $&difference"
  let when = edge0 + (first_read + (read + 1)*read_cycles)*period + lag
  if sign
    alter @vlevel{$bit}[pulse] = [ $&level 0 $&when $&rise $&rise 1 2 ]
    let code = code - weight
  end
  let weight = weight/2
  if weight ge 1
    let lower = $bit - 1
    alter @vlevel{$&lower}[pulse] = [ 0 $&level $&when $&rise $&rise 1 2 ]
    let code = code + weight
  end
  let read = read + 1
end
delete all
resume
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"

* servo current and settled nodes on the middle code and on the final code
let from = edge0 + (first_read - 7)*period
let to = edge0 + (first_read - 1)*period
meas tran servo_before avg i(v.xfll.vservo) from=$&from to=$&to
meas tran current_before avg i(v.xfll.viref) from=$&from to=$&to
let from = tstop - 6*period
meas tran servo_after avg i(v.xfll.vservo) from=$&from to=$&tstop
meas tran current_after avg i(v.xfll.viref) from=$&from to=$&tstop
meas tran hold_reference avg v(xfll.xconvref.hold) from=$&from to=$&tstop
meas tran hold_feedback avg v(xfll.xconvfb.hold) from=$&from to=$&tstop
meas tran gate_reference avg v(xfll.gref) from=$&from to=$&tstop
meas tran gate_feedback avg v(xfll.gfb) from=$&from to=$&tstop
echo "servo_before = $&servo_before"
echo "current_before = $&current_before"
echo "final_code = $&code"
echo "servo_after = $&servo_after"
echo "current_after = $&current_after"
echo "hold_reference = $&hold_reference"
echo "hold_feedback = $&hold_feedback"
echo "gate_reference = $&gate_reference"
echo "gate_feedback = $&gate_feedback"
.endc
