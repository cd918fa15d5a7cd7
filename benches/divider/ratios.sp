divider: every ratio from 8 to 31 counted after a restart that lands on the running divider

.include $ROOT/blocks/divider.sp
.include $ROOT/benches/driver.sp
.include $ROOT/benches/load.sp
.options method=trap

.param fclk=4.75g
.param ratio=19
.param rst_phase=0.75
.param run_cycles={0.6*ratio + 3.37}
.param b0={ratio - 2*floor(ratio/2)} b1={floor(ratio/2) - 2*floor(ratio/4)}
.param b2={floor(ratio/4) - 2*floor(ratio/8)} b3={floor(ratio/8) - 2*floor(ratio/16)}
.param b4={floor(ratio/16) - 2*floor(ratio/32)}
.param t_power={8.25/fclk}
.param t_assert={t_power + run_cycles/fclk}
.param t_release={(floor(t_assert*fclk) + 4 + rst_phase)/fclk}
.param tstop={t_release + (4*ratio + 6)/fclk}
.param tstep={1/fclk/50}

* the divider's supply ramps up, since its held dynamic nodes have no operating point of their own
vdivider vdd_divider 0 pwl(0 0 200p {vdd})
vdrive vdd_drive 0 {vdd}
vload vdd_load 0 {vdd}

vclock clock_source 0 pulse(0 {vdd} 0 {0.3/fclk} {0.3/fclk} {0.2/fclk} {1/fclk})
xclock vdd_drive 0 clock_source clk driver
xclock_load vdd_load 0 clk load

* the divider runs from power-up, then a second restart lands in a running state
vrst rst_source 0 pwl(0 0 200p {vdd} {t_power} {vdd} {t_power + 20p} 0
+ {t_assert} 0 {t_assert + 20p} {vdd} {t_release} {vdd} {t_release + 20p} 0)
Rrst rst_source rst 1k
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

xdivider vdd_divider 0 clk n0 n1 n2 n3 n4 rst fb divider
Cfb fb 0 {1f*wire_scale}
xfb_load vdd_load 0 fb load

.csparam fclk={fclk}
.save v(clk) v(fb) v(rst)

.control
foreach ratio 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let n = $ratio
  let running = 0.6*n + 3.37
  alterparam ratio = $ratio
  alterparam run_cycles = $&running
  reset
  destroy all
  let period = 1/fclk
  let t_power = 8.25*period
  let t_assert = t_power + running*period
  let t_release = (floor(t_assert/period) + 4.75)*period
  let tstop = t_release + (4*n + 6)*period
  let tstep = period/50
  echo "ratio_run $ratio $&tstop"
  tran $&tstep $&tstop 0 $&tstep
  inventory
  rusage tranpoints
  let reached_time = time[length(time) - 1]
  echo "stop_reached = $&reached_time"
  wrdata ratios_{$ratio}.txt v(clk) v(fb) v(rst)
end
.endc
.end
