fll: offset at the middle trim code, with the servo closed

.include $ROOT/benches/driver.sp
* a kit-sized node holds about 1e-16 C, so the charge tolerance is set well below it; at
* ngspice's 1e-14 C the truncation error control lets a step cross a gate's edge, and the
* transient does not recover from the Newton failure that can follow
.options method=trap chgtol=1e-18

* reads: each starts on a reference edge with the /2 stages restarted and the comparator in
* reset for settle cycles, integrates for integrate cycles and is latched on the next edge
.param period=4n
.param edge0=1n
.param lag=50p
.param rise=20p
.param first_read=14
.param settle=8
.param integrate=24
.param read_cycles={settle + integrate + 1}
.param servo_cycles=10
.param servo_settle=4
.param rservo=16.7k
.param tmax=80p
.param tstop={edge0 + first_read*period}

vdd vdd 0 pwl(0 0 0.2n {vdd})
vdrive_supply vdd_drive 0 {vdd}

* reference, restart and reset through logic drivers
vref_level ref_level 0 pulse(0 {vdd} {edge0 - rise/2} {rise} {rise} {period/2 - rise} {period})
xref vdd_drive 0 ref_level ref driver
vrst_level rst_level 0 pwl(0 {vdd} {edge0 + lag} {vdd} {edge0 + lag + rise} 0
+ {edge0 + (first_read + 0*read_cycles)*period + lag} 0 {edge0 + (first_read + 0*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 0*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 0*read_cycles + settle)*period + lag + rise} 0
+ {edge0 + (first_read + 1*read_cycles)*period + lag} 0 {edge0 + (first_read + 1*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 1*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 1*read_cycles + settle)*period + lag + rise} 0
+ {edge0 + (first_read + 2*read_cycles)*period + lag} 0 {edge0 + (first_read + 2*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 2*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 2*read_cycles + settle)*period + lag + rise} 0
+ {edge0 + (first_read + 3*read_cycles)*period + lag} 0 {edge0 + (first_read + 3*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 3*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 3*read_cycles + settle)*period + lag + rise} 0
+ {edge0 + (first_read + 4*read_cycles)*period + lag} 0 {edge0 + (first_read + 4*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 4*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 4*read_cycles + settle)*period + lag + rise} 0
+ {edge0 + (first_read + 5*read_cycles)*period + lag} 0 {edge0 + (first_read + 5*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 5*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 5*read_cycles + settle)*period + lag + rise} 0
+ {edge0 + (first_read + 6*read_cycles)*period + lag} 0 {edge0 + (first_read + 6*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 6*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 6*read_cycles + settle)*period + lag + rise} 0
+ {edge0 + (first_read + 7*read_cycles)*period + lag} 0 {edge0 + (first_read + 7*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 7*read_cycles + settle)*period + lag} {vdd} {edge0 + (first_read + 7*read_cycles + settle)*period + lag + rise} 0)
vdiv_rst_level div_rst_level 0 pwl(0 {vdd} {edge0 + lag} {vdd} {edge0 + lag + rise} 0
+ {edge0 + (first_read + 0*read_cycles)*period + lag} 0 {edge0 + (first_read + 0*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 0*read_cycles + 1)*period + lag} {vdd} {edge0 + (first_read + 0*read_cycles + 1)*period + lag + rise} 0
+ {edge0 + (first_read + 1*read_cycles)*period + lag} 0 {edge0 + (first_read + 1*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 1*read_cycles + 1)*period + lag} {vdd} {edge0 + (first_read + 1*read_cycles + 1)*period + lag + rise} 0
+ {edge0 + (first_read + 2*read_cycles)*period + lag} 0 {edge0 + (first_read + 2*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 2*read_cycles + 1)*period + lag} {vdd} {edge0 + (first_read + 2*read_cycles + 1)*period + lag + rise} 0
+ {edge0 + (first_read + 3*read_cycles)*period + lag} 0 {edge0 + (first_read + 3*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 3*read_cycles + 1)*period + lag} {vdd} {edge0 + (first_read + 3*read_cycles + 1)*period + lag + rise} 0
+ {edge0 + (first_read + 4*read_cycles)*period + lag} 0 {edge0 + (first_read + 4*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 4*read_cycles + 1)*period + lag} {vdd} {edge0 + (first_read + 4*read_cycles + 1)*period + lag + rise} 0
+ {edge0 + (first_read + 5*read_cycles)*period + lag} 0 {edge0 + (first_read + 5*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 5*read_cycles + 1)*period + lag} {vdd} {edge0 + (first_read + 5*read_cycles + 1)*period + lag + rise} 0
+ {edge0 + (first_read + 6*read_cycles)*period + lag} 0 {edge0 + (first_read + 6*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 6*read_cycles + 1)*period + lag} {vdd} {edge0 + (first_read + 6*read_cycles + 1)*period + lag + rise} 0
+ {edge0 + (first_read + 7*read_cycles)*period + lag} 0 {edge0 + (first_read + 7*read_cycles)*period + lag + rise} {vdd} {edge0 + (first_read + 7*read_cycles + 1)*period + lag} {vdd} {edge0 + (first_read + 7*read_cycles + 1)*period + lag + rise} 0)
xrst vdd_drive 0 rst_level rst driver
xdiv_rst vdd_drive 0 div_rst_level div_rst driver

* trim code, middle code at the start; the control section moves the bits between reads
vlevel0 trim0_level 0 0
vlevel1 trim1_level 0 0
vlevel2 trim2_level 0 0
vlevel3 trim3_level 0 0
vlevel4 trim4_level 0 0
vlevel5 trim5_level 0 0
vlevel6 trim6_level 0 0
vlevel7 trim7_level 0 {vdd}
xtrim0 vdd_drive 0 trim0_level trim0 driver
xtrim1 vdd_drive 0 trim1_level trim1 driver
xtrim2 vdd_drive 0 trim2_level trim2 driver
xtrim3 vdd_drive 0 trim3_level trim3 driver
xtrim4 vdd_drive 0 trim4_level trim4 driver
xtrim5 vdd_drive 0 trim5_level trim5 driver
xtrim6 vdd_drive 0 trim6_level trim6 driver
xtrim7 vdd_drive 0 trim7_level trim7 driver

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

* the fll block with both converter currents measured and a servo from the comparator's
* output to its summing node, open during the reads
.subckt fll_servo vdd vss ref fb en rst div_rst trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vbias vmid vctrl fll_sign
xdivref vdd vss ref div_rst qref qbref div2
xdivfb vdd vss fb div_rst qfb qbfb div2
xphref vdd vss qref ph1ref ph1bref ph2ref ph2bref nonoverlap
xphfb vdd vss qselect ph1fb ph1bfb ph2fb ph2bfb nonoverlap
xconvref vdd vss ph1ref ph1bref ph2ref ph2bref vbias iref_conv gref capref f2i
xconvfb vdd vss ph1fb ph1bfb ph2fb ph2bfb vbias ifb_conv gfb capfb f2i
xtrim vdd vss trim_en qref qfb qselect capref capfb trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 fll_trim
xcmp vdd vss iref ifb en rst vmid vctrl out fll_comparator
xsign vdd vss ref out rst fll_sign sign_latch
viref iref_conv iref 0
vifb ifb_conv ifb 0
rservo out servo_probe {rservo}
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

xfll vdd 0 ref fb en rst div_rst trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vbias vmid vctrl fll_sign fll_servo
Cwire_ref ref 0 {1f*wire_scale}
Cwire_vctrl vctrl 0 {1f*wire_scale}
Cwire_fll_sign fll_sign 0 {1f*wire_scale}
Cwire_rst rst 0 {1f*wire_scale}
Cwire_div_rst div_rst 0 {1f*wire_scale}

* the run starts from zero with the supply ramping and the held nodes at vbias, since the
* comparator's loop has no operating point at ff
.ic v(xfll.xconvref.hold)={0.2*vdd/0.7} v(xfll.xconvfb.hold)={0.2*vdd/0.7}

.csparam period={period}
.csparam edge0={edge0}
.csparam first_read={first_read}
.csparam settle={settle}
.csparam integrate={integrate}
.csparam read_cycles={read_cycles}
.csparam servo_settle={servo_settle}
.csparam rservo={rservo}
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam level={vdd}

.control
tran $&tmax $&tstop 0 $&tmax uic
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
let from = edge0 + (first_read - 7)*period
let to = edge0 + (first_read - 1)*period
meas tran servo_before avg i(v.xfll.vservo) from=$&from to=$&to
meas tran current_before avg i(v.xfll.viref) from=$&from to=$&to
echo "servo_before = $&servo_before"
echo "current_before = $&current_before"
.endc
