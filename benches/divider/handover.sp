divider: first up pulse of the detector after the hand-over's release, bin 0

.include $ROOT/blocks/divider.sp
.include $ROOT/blocks/pfd.sp
.include $ROOT/blocks/pump.sp
.include $ROOT/blocks/filter.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/driver.sp
.include $ROOT/benches/load.sp
* KLU takes about a quarter of the default solver's CPU on the register's extracted network
.options method=trap klu

* bin 0, the bin whose first feedback edge can land latest after the reference edge
.param ratio=13
.param fref=250meg
.param period={1/(ratio*fref)}
* the step of the restart bench, since a 50th of the bin 0 period stopped at ff on the
* reference's falling edge at the register
.param tstep={1/(19*fref)/50}
.param b0={ratio - 2*floor(ratio/2)} b1={floor(ratio/2) - 2*floor(ratio/4)}
.param b2={floor(ratio/4) - 2*floor(ratio/8)} b3={floor(ratio/8) - 2*floor(ratio/16)}
.param b4={floor(ratio/16) - 2*floor(ratio/32)}

* the release edge is placed so that the restart falls at the divider after_clock past a ring
* clock falling edge, just past the restart sampler's aperture, which puts the first feedback
* edge near the latest of the ring's phases; launch and clock_delay are the reference edge to
* the restart and the clock driver's delay at typical
.param after_clock=60p
.param launch=70p
.param clock_delay=21p
.param t_release={1/fref + 2.65*period + clock_delay + after_clock - launch}
.param t_assert={t_release - 1/fref}
.param tstop={t_release + 1/fref + 0.7n}

* supplies; the divider, the register and the detector's blocks ramp up, since held dynamic
* nodes have no operating point of their own, and at ff none was found with the blocks powered
vlogic vdd_logic 0 pwl(0 0 200p {vdd})
vanalog vdd_analog 0 pwl(0 0 200p {vdd})
vdrive vdd_drive 0 {vdd}
vload vdd_load 0 {vdd}

* ring clock of bin 0
vclock clock_source 0 pulse(0 {vdd} 0 {0.3*period} {0.3*period} {0.2*period} {period})
xclock vdd_drive 0 clock_source clk driver
xclock_load vdd_load 0 clk load

* reference clock, and the logic's lines: the register's input falls for the edge that asserts
* the restart and rises for the edge that releases it, and cp_en rises while the divider is held
vreference reference_source 0 pulse(0 {vdd} {t_assert} 20p 20p {0.5/fref - 20p} {1/fref})
xreference vdd_drive 0 reference_source ref driver
vdata data_source 0 pwl(0 0 {t_assert + 1.5n} 0 {t_assert + 1.5n + 20p} {vdd})
xdata vdd_drive 0 data_source data driver
vcp_en cp_en_source 0 pwl(0 0 {t_assert + 2.5n} 0 {t_assert + 2.5n + 20p} {vdd})
xcp_en vdd_drive 0 cp_en_source cp_en driver

* the logic's output register, the kit's DFFHQNx1 in the port order of the kit's SPICE netlist;
* its inverted output is div_rst, to the divider and the detector
xregister 0 vdd_logic ref data rst DFFHQNx1_ASAP7_75t_R

* static lines through a gate's output resistance; the pump runs at code 0
vhigh high_source 0 {vdd}
vlow low_source 0 0
Rhigh high_source high 1k
Rlow low_source low 1k

* ratio bits through a source resistance
vbit0 bit0_source 0 {b0*vdd}
vbit1 bit1_source 0 {b1*vdd}
vbit2 bit2_source 0 {b2*vdd}
vbit3 bit3_source 0 {b3*vdd}
vbit4 bit4_source 0 {b4*vdd}
Rbit0 bit0_source n0 1k
Rbit1 bit1_source n1 1k
Rbit2 bit2_source n2 1k
Rbit3 bit3_source n3 1k
Rbit4 bit4_source n4 1k

* divider, detector, pump, filter and bias
xdivider vdd_logic 0 clk n0 n1 n2 n3 n4 rst fb divider
xfb_load vdd_load 0 fb load
xpfd vdd_analog 0 ref fb rst up dn early late pfd
xpump vdd_analog 0 up dn low low low low low low cp_en vbias vctrl pump
xfilter vdd_analog 0 vctrl c1 vmid low low filter
xbias vdd_analog 0 high ibias vbias vmid vlo vhi bias
Nibias_load ibias ibias 0 0 nmos_lvt l=40n nfin=2

* the same detector with its clear held low, for the pulse that the clear removes; it stands in
* for the load of the fll's divide-by-two on fb
xpfd_uncleared vdd_analog 0 ref fb low up_uncleared dn_uncleared early_uncleared late_uncleared pfd

* wire loads between blocks
Crst rst 0 {1f*wire_scale}
Cdata data 0 {1f*wire_scale}
Cref ref 0 {1f*wire_scale}
Cfb fb 0 {1f*wire_scale}
Cup up 0 {1f*wire_scale}
Cdn dn 0 {1f*wire_scale}
Cup_uncleared up_uncleared 0 {1f*wire_scale}
Cdn_uncleared dn_uncleared 0 {1f*wire_scale}
Ccp_en cp_en 0 {1f*wire_scale}
Cvctrl vctrl 0 {1f*wire_scale}
Cvbias vbias 0 {1f*wire_scale}
Cvmid vmid 0 {1f*wire_scale}

* the detector's latches have a metastable operating point, so both outputs start low
.ic v(up)=0 v(dn)=0 v(up_uncleared)=0 v(dn_uncleared)=0 v(vctrl)={0.5*vdd}

.csparam tstep={tstep}
.csparam tstop={tstop}
.save v(ref) v(rst) v(fb) v(clk) v(up) v(up_uncleared)

.control
tran $&tstep $&tstop 0 $&tstep
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
wrdata handover_wave.txt v(ref) v(rst) v(fb) v(clk) v(up) v(up_uncleared)
.endc
.end
