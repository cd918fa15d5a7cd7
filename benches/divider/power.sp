divider: supply power, output delay and pulse width at ratio 19 and 4.75 GHz

.include $ROOT/blocks/divider.sp
.include $ROOT/benches/driver.sp
.include $ROOT/benches/load.sp
.options method=trap

.param fclk=4.75g
.param t_release={8.75/fclk}
.param tstop={t_release + 64/fclk}
.param tstep={1/fclk/50}

* the divider's supply ramps up, since its held dynamic nodes have no operating point of their own
vdivider vdd_divider 0 pwl(0 0 200p {vdd})
vdrive vdd_drive 0 {vdd}
vload vdd_load 0 {vdd}

vclock clock_source 0 pulse(0 {vdd} 0 {0.3/fclk} {0.3/fclk} {0.2/fclk} {1/fclk})
xclock vdd_drive 0 clock_source clk driver
xclock_load vdd_load 0 clk load

vrst rst_source 0 pwl(0 0 200p {vdd} {t_release} {vdd} {t_release + 20p} 0)
Rrst rst_source rst 1k
Rratio_high vdd_divider ratio_high 1k
Rratio_low ratio_low 0 1k

xdivider vdd_divider 0 clk ratio_high ratio_high ratio_low ratio_low ratio_high rst fb divider
Cfb fb 0 {1f*wire_scale}
xfb_load vdd_load 0 fb load

.csparam half={vdd/2}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam t_release={t_release}
.save v(clk) v(fb) v(rst) i(vdivider)

.control
tran $&tstep $&tstop 0 $&tstep
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"

* mean supply over two output periods, clk to fb, and the pulse in clk cycles
let fb1 = -1
let fb2 = -1
let fb3 = -1
let fb_fall = -1
let clk_a = -1
let clk_b = -1
let clk_before = -1
meas tran fb1 when v(fb)=$&half rise=1 td=$&t_release
meas tran fb2 when v(fb)=$&half rise=2 td=$&t_release
meas tran fb3 when v(fb)=$&half rise=3 td=$&t_release
meas tran fb_fall when v(fb)=$&half fall=1 td=$&fb2
meas tran clk_a when v(clk)=$&half rise=4
meas tran clk_b when v(clk)=$&half rise=14
let failures = 0
if reached_time < 0.999*tstop | fb1 < 0 | fb2 < 0 | fb3 < 0 | fb_fall < 0 | clk_a < 0 | clk_b < 0
  echo "error: the run or a measurement failed"
  let failures = 1
else
  let cycle = (clk_b - clk_a)/10
  let back = fb2 - cycle
  meas tran clk_before when v(clk)=$&half rise=1 td=$&back
  let supply = 1
  meas tran supply avg i(vdivider) from=$&fb1 to=$&fb3
  let power = -supply*2*half*1000
  let delay = (fb2 - clk_before)*1e12
  let high = (fb_fall - fb2)/cycle
  echo "divider_power_mw = $&power"
  echo "fb_delay_ps = $&delay"
  echo "fb_high_cycles = $&high"
end
echo "power_errors = $&failures"
.endc
.end
