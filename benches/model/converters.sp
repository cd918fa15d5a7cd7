model: the fll's two converters at a feedback frequency off the reference, into the comparator held in reset
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/driver.sp
.options method=trap

* feedback frequency as a share of the reference, and the trim code
.param fb_share=1.02
.param code=128
.param fref=250meg

* the converters settle from the start in about 90 ns at tt, and their currents are averaged
* over whole cycles of their own ref/2 and fb/2 clocks
.param restart=6n
.param t_measure=96n
.param cycles=4
.param t_ref_end={t_measure + 2*cycles/fref}
.param t_fb_end={t_measure + 2*cycles/(fref*fb_share)}
.param tstop={max(t_ref_end, t_fb_end) + 1n}
.param tmax=10p

.param trim0={code - 2*floor(code/2)}
.param trim1={floor(code/2) - 2*floor(code/4)}
.param trim2={floor(code/4) - 2*floor(code/8)}
.param trim3={floor(code/8) - 2*floor(code/16)}
.param trim4={floor(code/16) - 2*floor(code/32)}
.param trim5={floor(code/32) - 2*floor(code/64)}
.param trim6={floor(code/64) - 2*floor(code/128)}
.param trim7={floor(code/128) - 2*floor(code/256)}

* supplies
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* clocks and the /2 restart through logic drivers
vref_level ref_level 0 pulse(0 {vdd} 1n 20p 20p {0.5/fref - 20p} {1/fref})
xref vdd_drive 0 ref_level ref driver
vfb_level fb_level 0 pulse(0 {vdd} 1n 20p 20p {0.5/(fref*fb_share) - 20p} {1/(fref*fb_share)})
xfb vdd_drive 0 fb_level fb driver
vrestart_level restart_level 0 pwl(0 {vdd} {restart} {vdd} {restart + 20p} 0)
xrestart vdd_drive 0 restart_level fll_div_rst driver

* static bits through the output resistance of a logic gate
vtrim0 trim0_level 0 {trim0*vdd}
vtrim1 trim1_level 0 {trim1*vdd}
vtrim2 trim2_level 0 {trim2*vdd}
vtrim3 trim3_level 0 {trim3*vdd}
vtrim4 trim4_level 0 {trim4*vdd}
vtrim5 trim5_level 0 {trim5*vdd}
vtrim6 trim6_level 0 {trim6*vdd}
vtrim7 trim7_level 0 {trim7*vdd}
Rtrim0 trim0_level trim0 1k
Rtrim1 trim1_level trim1 1k
Rtrim2 trim2_level trim2 1k
Rtrim3 trim3_level trim3 1k
Rtrim4 trim4_level trim4 1k
Rtrim5 trim5_level trim5 1k
Rtrim6 trim6_level trim6 1k
Rtrim7 trim7_level trim7 1k
vlow low_level 0 0
vhigh high_level 0 {vdd}
Rtrim_en low_level trim_en 1k
Rcmp_en low_level cmp_en 1k
Rcmp_rst high_level cmp_rst 1k
Rbias_en high_level bias_en 1k

* converters and trim bank as the fll block holds them
xdivref vdd 0 ref fll_div_rst qref qbref div2
xdivfb vdd 0 fb fll_div_rst qfb qbfb div2
xphref vdd 0 qref ph1ref ph1bref ph2ref ph2bref nonoverlap
xphfb vdd 0 qselect ph1fb ph1bfb ph2fb ph2bfb nonoverlap
xconvref vdd 0 ph1ref ph1bref ph2ref ph2bref vbias iref gref capref f2i
xconvfb vdd 0 ph1fb ph1bfb ph2fb ph2bfb vbias ifb gfb capfb f2i
xtrim vdd 0 trim_en qref qfb qselect capref capfb trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 fll_trim

* the comparator in reset takes both currents, each through a probe
vsense_ref iref cmp_iref 0
vsense_fb ifb cmp_ifb 0
xcmp vdd 0 cmp_iref cmp_ifb cmp_en cmp_rst vmid vctrl out fll_comparator
vctrl vctrl 0 {vdd/2}

xbias vdd 0 bias_en ibias vbias vmid vlo vhi bias
Ribias ibias 0 {10k*res_scale}

* wire loads
Cwire_ref ref 0 {1f*wire_scale}
Cwire_fb fb 0 {1f*wire_scale}
Cwire_fll_div_rst fll_div_rst 0 {1f*wire_scale}
Cwire_qref qref 0 {1f*wire_scale}
Cwire_qfb qfb 0 {1f*wire_scale}
Cwire_qselect qselect 0 {1f*wire_scale}
Cwire_capref capref 0 {1f*wire_scale}
Cwire_capfb capfb 0 {1f*wire_scale}
Cwire_iref iref 0 {1f*wire_scale}
Cwire_ifb ifb 0 {1f*wire_scale}
Cwire_gref gref 0 {1f*wire_scale}
Cwire_gfb gfb 0 {1f*wire_scale}
Cwire_out out 0 {1f*wire_scale}
Cwire_vbias vbias 0 {1f*wire_scale}
Cwire_vmid vmid 0 {1f*wire_scale}

.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam t_measure={t_measure}
.csparam t_ref_end={t_ref_end}
.csparam t_fb_end={t_fb_end}
.save i(vsense_ref) i(vsense_fb)

.control
tran $&tmax $&tstop 0 $&tmax
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
meas tran reference_current avg i(vsense_ref) from=$&t_measure to=$&t_ref_end
meas tran feedback_current avg i(vsense_fb) from=$&t_measure to=$&t_fb_end
echo "reference_current = $&reference_current"
echo "feedback_current = $&feedback_current"
.endc
.end
