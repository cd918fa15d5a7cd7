feedback divider, ratio sweep, restart, speed and power

.include $ROOT/blocks/divider.sp

.param fclk=4.75g
.param rst_phase=0.75
.param run_cycles=14.77
.param b0=1 b1=1 b2=0 b3=0 b4=1
.param t_power={8.25/fclk}
.param t_assert={t_power + run_cycles/fclk}
.param t_release={(floor(t_assert*fclk) + 4 + rst_phase)/fclk}

* ramp the supplies from zero, since the held dynamic nodes have no operating point of their own
Vdd vdd 0 pwl(0 0 200p {vdd})
Vbuf vbuf 0 pwl(0 0 200p {vdd})

* clock through a two-inverter buffer
Vsrc src 0 pulse(0 {vdd} 0 25p 25p {0.5/fclk - 25p} {1/fclk})
Nsrc1p c1 src vbuf vbuf pmos_lvt l=20n nfin=4
Nsrc1n c1 src 0 0 nmos_lvt l=20n nfin=4
Nsrc2p clk c1 vbuf vbuf pmos_lvt l=20n nfin=8
Nsrc2n clk c1 0 0 nmos_lvt l=20n nfin=8

* restart and ratio bits through a source resistance
* the divider runs from power-up, then a second restart lands in a running state
Vrst rst_src 0 pwl(0 0 200p {vdd} {t_power} {vdd} {t_power + 20p} 0
+ {t_assert} 0 {t_assert + 20p} {vdd} {t_release} {vdd} {t_release + 20p} 0)
Rrst rst_src rst 1k
Vn0 n0_src 0 pwl(0 0 200p {b0*vdd})
Vn1 n1_src 0 pwl(0 0 200p {b1*vdd})
Vn2 n2_src 0 pwl(0 0 200p {b2*vdd})
Vn3 n3_src 0 pwl(0 0 200p {b3*vdd})
Vn4 n4_src 0 pwl(0 0 200p {b4*vdd})
Rn0 n0_src n0 1k
Rn1 n1_src n1 1k
Rn2 n2_src n2 1k
Rn3 n3_src n3 1k
Rn4 n4_src n4 1k

xdivider vdd 0 clk n0 n1 n2 n3 n4 rst fb divider
Cfb fb 0 2f

.control
set num_threads=1

* results kept across runs
let div_errors = 0
let bench_errors = 0
let latency_19 = -1
let latency_early = -1
let latency_min = 1000
let latency_max = -1000
let latency_spread = -1
let power_19 = -1
let fmax = 0
let failed = 0
let n = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let f = 0
let period = 0
let tstop = 0
let tstep = 0
let tend = 0
let half = 0
let cycle = 0
let count1 = 0
let count2 = 0
let count3 = 0
let latency = 0
let running = 0
let fb_high_19 = -1
let fb_delay_19 = -1

* ratio sweep at 4.75 GHz, restart in the low clock phase
foreach ratio 8 13 14 15 16 17 18 19 31
  let n = $ratio
  let bit0 = n - 2*floor(n/2)
  let bit1 = floor(n/2) - 2*floor(n/4)
  let bit2 = floor(n/4) - 2*floor(n/8)
  let bit3 = floor(n/8) - 2*floor(n/16)
  let bit4 = floor(n/16) - 2*floor(n/32)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  let running = 0.6*n + 3.37
  alterparam run_cycles = $&running
  alterparam fclk = 4.75g
  alterparam rst_phase = 0.75
  reset
  let period = 1/4.75e9
  let tstop = (3.6*n + 26)*period
  let tstep = period/50
  destroy all
  tran $&tstep $&tstop
  inventory
  rusage tranpoints
  let tend = -1
  let tend = time[length(time) - 1]
  let clk_a = -1
  let clk_b = -1
  let rst_fall = -1
  let fb1 = -1
  let fb2 = -1
  let fb3 = -1
  let fb4 = -1
  let half = vecmax(v(vdd))/2
  meas tran clk_a when v(clk)=$&half rise=4
  meas tran clk_b when v(clk)=$&half rise=14
  meas tran rst_fall when v(rst)=$&half fall=2
  meas tran fb1 when v(fb)=$&half rise=1 td=$&rst_fall
  meas tran fb2 when v(fb)=$&half rise=2 td=$&rst_fall
  meas tran fb3 when v(fb)=$&half rise=3 td=$&rst_fall
  meas tran fb4 when v(fb)=$&half rise=4 td=$&rst_fall
  if tend < 0.999*tstop | clk_a < 0 | clk_b < 0 | rst_fall < 0 | fb1 < 0 | fb2 < 0 | fb3 < 0 | fb4 < 0
    echo "error: the run or a measurement failed at ratio $ratio"
    let bench_errors = bench_errors + 1
    let div_errors = div_errors + 1
  else
    let cycle = (clk_b - clk_a)/10
    let count1 = (fb2 - fb1)/cycle
    let count2 = (fb3 - fb2)/cycle
    let count3 = (fb4 - fb3)/cycle
    let latency = floor((fb1 - clk_a)/cycle) - floor((rst_fall - clk_a)/cycle)
    echo "ratio $ratio counts $&count1 $&count2 $&count3 latency $&latency"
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
      let fb_delay_19 = (fb1 - clk_a - floor((fb1 - clk_a)/cycle)*cycle)*1e12
      let fb_fall = -1
      meas tran fb_fall when v(fb)=$&half fall=1 td=$&fb1
      if fb_fall < 0
        echo "error: the output pulse measurement failed"
        let bench_errors = bench_errors + 1
      else
        let fb_high_19 = (fb_fall - fb1)/cycle
      end
      let supply = 1
      meas tran supply avg i(vdd) from=$&fb2 to=$&fb4
      if supply > 0
        echo "error: the supply measurement failed"
        let bench_errors = bench_errors + 1
      else
        let power_19 = -supply*2*half*1000
      end
    end
  end
end
let latency_spread = latency_max - latency_min

* restart in the high clock phase at ratio 19
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 1
alterparam run_cycles = 14.77
alterparam fclk = 4.75g
alterparam rst_phase = 0.25
reset
let period = 1/4.75e9
let tstop = 96*period
let tstep = period/50
destroy all
tran $&tstep $&tstop
inventory
rusage tranpoints
let tend = -1
let tend = time[length(time) - 1]
let clk_a = -1
let clk_b = -1
let rst_fall = -1
let fb1 = -1
let fb2 = -1
let half = vecmax(v(vdd))/2
meas tran clk_a when v(clk)=$&half rise=4
meas tran clk_b when v(clk)=$&half rise=14
meas tran rst_fall when v(rst)=$&half fall=2
meas tran fb1 when v(fb)=$&half rise=1 td=$&rst_fall
meas tran fb2 when v(fb)=$&half rise=2 td=$&rst_fall
if tend < 0.999*tstop | clk_a < 0 | clk_b < 0 | rst_fall < 0 | fb1 < 0 | fb2 < 0
  echo "error: the run or a measurement failed in the early restart"
  let bench_errors = bench_errors + 1
  let div_errors = div_errors + 1
else
  let cycle = (clk_b - clk_a)/10
  let latency_early = floor((fb1 - clk_a)/cycle) - floor((rst_fall - clk_a)/cycle)
  let count1 = (fb2 - fb1)/cycle
  echo "early restart count $&count1 latency $&latency_early"
  if abs(count1 - 19) > 0.25
    let div_errors = div_errors + 1
  end
end

* speed sweep at ratio 19, up to the first failure
* a search that skips steps is not used, since at ss the divider miscounted at 7.5 GHz and
* counted right again from 10 GHz
foreach ghz 6.5 7.0 7.5 8.0 8.5 9.0 9.5 10.0 10.5 11.0 11.5 12.0 12.5 13.0 13.5 14.0
  if failed = 0
    let f = $ghz*1e9
    alterparam fclk = $&f
    alterparam rst_phase = 0.75
    reset
    let period = 1/f
    let tstop = 96*period
    let tstep = period/50
    destroy all
    tran $&tstep $&tstop
    inventory
    rusage tranpoints
    let tend = -1
    let tend = time[length(time) - 1]
    let clk_a = -1
    let clk_b = -1
    let rst_fall = -1
    let sweep_fb1 = -1
    let sweep_fb2 = -1
    let sweep_fb3 = -1
    let sweep_fb4 = -1
    let half = vecmax(v(vdd))/2
    meas tran clk_a when v(clk)=$&half rise=4
    meas tran clk_b when v(clk)=$&half rise=14
    meas tran rst_fall when v(rst)=$&half fall=2
    meas tran sweep_fb1 when v(fb)=$&half rise=1 td=$&rst_fall
    meas tran sweep_fb2 when v(fb)=$&half rise=2 td=$&rst_fall
    meas tran sweep_fb3 when v(fb)=$&half rise=3 td=$&rst_fall
    meas tran sweep_fb4 when v(fb)=$&half rise=4 td=$&rst_fall
    if tend < 0.999*tstop | clk_a < 0 | clk_b < 0 | rst_fall < 0
      echo "error: the run or the clock measurement failed at $ghz GHz"
      let bench_errors = bench_errors + 1
      let failed = 1
    else
      let cycle = (clk_b - clk_a)/10
      if sweep_fb1 < 0 | sweep_fb2 < 0 | sweep_fb3 < 0 | sweep_fb4 < 0
        echo "speed $ghz GHz: output lost"
        let failed = 1
      else
        let count1 = (sweep_fb2 - sweep_fb1)/cycle
        let count2 = (sweep_fb3 - sweep_fb2)/cycle
        let count3 = (sweep_fb4 - sweep_fb3)/cycle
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

if bench_errors > 0
  echo "error: $&bench_errors runs or measurements failed"
end
echo "div_errors = $&div_errors"
echo "restart_latency_cycles = $&latency_19"
echo "restart_latency_early_cycles = $&latency_early"
echo "restart_latency_spread = $&latency_spread"
echo "fb_delay_ps = $&fb_delay_19"
echo "fb_high_cycles = $&fb_high_19"
echo "div_fmax_ghz = $&fmax"
echo "divider_power_mw = $&power_19"
.endc
.end
