divider: highest clock at ratio 19 that is still counted right after a restart

.include $ROOT/blocks/divider.sp
.include $ROOT/benches/driver.sp
.include $ROOT/benches/load.sp
.options method=trap

.param fclk=6.5g
.param t_power={8.25/fclk}
.param t_assert={t_power + 14.77/fclk}
.param t_release={(floor(t_assert*fclk) + 4.75)/fclk}
.param tstop={t_release + 82/fclk}
.param tstep={1/fclk/50}

* the divider's supply ramps up, since its held dynamic nodes have no operating point of their own
vdivider vdd_divider 0 pwl(0 0 200p {vdd})
vdrive vdd_drive 0 {vdd}
vload vdd_load 0 {vdd}

vclock clock_source 0 pulse(0 {vdd} 0 {0.3/fclk} {0.3/fclk} {0.2/fclk} {1/fclk})
xclock vdd_drive 0 clock_source clk driver
xclock_load vdd_load 0 clk load

vrst rst_source 0 pwl(0 0 200p {vdd} {t_power} {vdd} {t_power + 20p} 0
+ {t_assert} 0 {t_assert + 20p} {vdd} {t_release} {vdd} {t_release + 20p} 0)
Rrst rst_source rst 1k
Rratio_high vdd_divider ratio_high 1k
Rratio_low ratio_low 0 1k

xdivider vdd_divider 0 clk ratio_high ratio_high ratio_low ratio_low ratio_high rst fb divider
Cfb fb 0 {1f*wire_scale}
xfb_load vdd_load 0 fb load

.csparam half={vdd/2}
.save v(clk) v(fb) v(rst)

.control
* steps up to the first failure; a search that skips steps is not used, since the divider has
* miscounted at one speed and counted right again above it
let fmax = 0
let failed = 0
let bench_errors = 0
foreach ghz 6.5 7.0 7.5 8.0 8.5 9.0 9.5 10.0 10.5 11.0 11.5 12.0 12.5 13.0 13.5 14.0
  if failed = 0
    let f = $ghz*1e9
    alterparam fclk = $&f
    reset
    destroy all
    let period = 1/f
    let t_power = 8.25*period
    let t_assert = t_power + 14.77*period
    let t_release = (floor(t_assert/period) + 4.75)*period
    let tstop = t_release + 82*period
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
    if reached_time < 0.999*tstop | clk_a < 0 | clk_b < 0 | rst_fall < 0
      echo "error: the run or the clock measurement failed at $ghz GHz"
      let bench_errors = bench_errors + 1
      let failed = 1
    else
      let cycle = (clk_b - clk_a)/10
      if fb1 < 0 | fb2 < 0 | fb3 < 0 | fb4 < 0
        echo "speed $ghz GHz: output lost"
        let failed = 1
      else
        let count1 = (fb2 - fb1)/cycle
        let count2 = (fb3 - fb2)/cycle
        let count3 = (fb4 - fb3)/cycle
        echo "speed $ghz GHz counts $&count1 $&count2 $&count3"
        if abs(count1 - 19) > 0.25 | abs(count2 - 19) > 0.25 | abs(count3 - 19) > 0.25
          let failed = 1
        else
          let fmax = $ghz
        end
      end
    end
  end
end
echo "speed_errors = $&bench_errors"
echo "div_fmax_ghz = $&fmax"
.endc
.end
