divider: every ratio counted after a restart that lands on the running divider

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

.csparam half={vdd/2}
.csparam fclk={fclk}
.save v(clk) v(fb) v(rst)

.control
let div_errors = 0
let latency_min = 1000
let latency_max = -1000
let latency_19 = -1

foreach ratio 8 13 14 15 16 17 18 19 31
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
  tran $&tstep $&tstop 0 $&tstep
  inventory
  rusage tranpoints
  let reached_time = time[length(time) - 1]
  echo "stop_reached = $&reached_time"
  let clk_a = -1
  let clk_b = -1
  let rst_fall = -1
  let fb1 = -1
  let fb2 = -1
  let fb3 = -1
  let fb4 = -1
  meas tran clk_a when v(clk)=$&half rise=4
  meas tran clk_b when v(clk)=$&half rise=14
  meas tran rst_fall when v(rst)=$&half fall=2
  meas tran fb1 when v(fb)=$&half rise=1 td=$&rst_fall
  meas tran fb2 when v(fb)=$&half rise=2 td=$&rst_fall
  meas tran fb3 when v(fb)=$&half rise=3 td=$&rst_fall
  meas tran fb4 when v(fb)=$&half rise=4 td=$&rst_fall
  if reached_time < 0.999*tstop | clk_a < 0 | clk_b < 0 | rst_fall < 0 | fb1 < 0 | fb2 < 0 | fb3 < 0 | fb4 < 0
    echo "error: the run or a measurement failed at ratio $ratio"
    let div_errors = div_errors + 1
  else
    let cycle = (clk_b - clk_a)/10
    let count1 = (fb2 - fb1)/cycle
    let count2 = (fb3 - fb2)/cycle
    let count3 = (fb4 - fb3)/cycle
    let latency = floor((fb1 - clk_a)/cycle) - floor((rst_fall - clk_a)/cycle) - n
    echo "ratio $ratio counts $&count1 $&count2 $&count3 latency beyond the ratio $&latency"
    if abs(count1 - n) > 0.25 | abs(count2 - n) > 0.25 | abs(count3 - n) > 0.25
      let div_errors = div_errors + 1
    end
    if latency < latency_min
      let latency_min = latency
    end
    if latency > latency_max
      let latency_max = latency
    end
    if n = 19
      let latency_19 = latency
    end
  end
end
let latency_spread = latency_max - latency_min
echo "div_errors = $&div_errors"
echo "restart_extra_cycles = $&latency_19"
echo "restart_extra_spread = $&latency_spread"
.endc
.end
