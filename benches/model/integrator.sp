model: the fll comparator's integrator from a step of input current, on vctrl with C1 through the R bypass or open as in a read
.include $ROOT/blocks/bias.sp
.include $ROOT/blocks/filter.sp
.include $ROOT/benches/driver.sp
.options method=trap

* the reference converter's current, and the feedback converter's current above it
.param current=10u
.param difference=0.2u
* closed=1 drives vctrl with the filter's R bypassed, closed=0 leaves the output open as in a read
.param closed=1
.param release=20n
.param tstop=100n
.param tmax=10p

vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* both converters as current sources from the supply
Ireference vdd iref {current}
Ifeedback vdd ifb {current + difference}

* the comparator's reset released through a logic driver, the loop closed throughout
vrst_level rst_level 0 pwl(0 {vdd} {release} {vdd} {release + 20p} 0)
xrst vdd_drive 0 rst_level rst driver
vlow low_level 0 0
vhigh high_level 0 {vdd}
ven_level en_level 0 {closed*vdd}
Ren en_level en 1k
Rfll_en high_level fll_en 1k
Rhold low_level hold 1k
Rbias_en high_level bias_en 1k

xcmp vdd 0 iref ifb en rst vmid vctrl out fll_comparator
xfilter vdd 0 vctrl c1 vmid hold fll_en filter
xbias vdd 0 bias_en ibias vbias vmid vlo vhi bias
Ribias ibias 0 {10k*res_scale}

Cwire_iref iref 0 {1f*wire_scale}
Cwire_ifb ifb 0 {1f*wire_scale}
Cwire_rst rst 0 {1f*wire_scale}
Cwire_en en 0 {1f*wire_scale}
Cwire_out out 0 {1f*wire_scale}
Cwire_vctrl vctrl 0 {1f*wire_scale}
Cwire_vmid vmid 0 {1f*wire_scale}
Cwire_vbias vbias 0 {1f*wire_scale}

.csparam tmax={tmax}
.csparam tstop={tstop}
.save v(vctrl) v(out)

.control
tran $&tmax $&tstop 0 $&tmax
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
wrdata integrator_wave.txt v(vctrl) v(out)
.endc
.end
