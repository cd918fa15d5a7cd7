vco bench: ring, band DAC and buffer on transistors over every band and the tuning window

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/blocks/divider.sp

.param bit0=0 bit1=0 bit2=0 bit3=0 fraction=0.5 margin_period=1n
.param divider_run=0 release_time=2n
.csparam supply={vdd}

.subckt driver vdd vss in out
R1 in gate 1k
N1 inverted gate vdd vdd pmos_lvt l=20n nfin=2
N2 inverted gate vss vss nmos_lvt l=20n nfin=2
N3 out inverted vdd vdd pmos_lvt l=20n nfin=4
N4 out inverted vss vss nmos_lvt l=20n nfin=4
.ends

* stands in for the first divider cell
* its outputs need a capacitance, else the transient at ff and -40 C stops on a time step too small
.subckt load vdd vss in
N1 out1 in vdd vdd pmos_lvt l=20n nfin=4
N2 out1 in vss vss nmos_lvt l=20n nfin=4
N3 out2 in vdd vdd pmos_lvt l=20n nfin=4
N4 out2 in vss vss nmos_lvt l=20n nfin=4
C1 out1 0 0.5f
C2 out2 0 0.5f
.ends

* supplies, one for each block
vring_supply vdd_ring 0 {vdd}
vbuffer_supply vdd_buffer 0 {vdd}
vload_supply vdd_load 0 {vdd}
vdrive_supply vdd_drive 0 {vdd}
vmargin_supply vdd_margin 0 {vdd}

* band code and control voltage
vband0_level band0_level 0 {bit0*vdd}
vband1_level band1_level 0 {bit1*vdd}
vband2_level band2_level 0 {bit2*vdd}
vband3_level band3_level 0 {bit3*vdd}
xband0 vdd_drive 0 band0_level band0 driver
xband1 vdd_drive 0 band1_level band1 driver
xband2 vdd_drive 0 band2_level band2 driver
xband3 vdd_drive 0 band3_level band3 driver
vcontrol control_level 0 {fraction*vdd}
Rcontrol control_level vctrl 10k

xvco vdd_ring 0 vctrl band0 band1 band2 band3 ring_p ring_n vco
xbuffer vdd_buffer 0 ring_p ring_n clk_p clk_n cml2cmos
xload_p vdd_load 0 clk_p load
xload_n vdd_load 0 clk_n load

Cvctrl vctrl 0 {1f*wire_scale}
Cband0 band0 0 {1f*wire_scale}
Cband1 band1 0 {1f*wire_scale}
Cband2 band2 0 {1f*wire_scale}
Cband3 band3 0 {1f*wire_scale}
Cring_p ring_p 0 {1f*wire_scale}
Cring_n ring_n 0 {1f*wire_scale}
Cclk_p clk_p 0 {1f*wire_scale}
Cclk_n clk_n 0 {1f*wire_scale}

* a second buffer, driven 10% above the ring's reachable maximum with ramps like the ring's
vmargin_p margin_source_p 0 pulse(0 {vdd} 0 {0.3*margin_period} {0.3*margin_period} {0.2*margin_period} {margin_period})
vmargin_n margin_source_n 0 pulse({vdd} 0 0 {0.3*margin_period} {0.3*margin_period} {0.2*margin_period} {margin_period})
Rmargin_p margin_source_p margin_in_p 1k
Rmargin_n margin_source_n margin_in_n 1k
xmargin vdd_margin 0 margin_in_p margin_in_n margin_p margin_n cml2cmos
xmargin_load_p vdd_load 0 margin_p load
xmargin_load_n vdd_load 0 margin_n load
Cmargin_p margin_p 0 {1f*wire_scale}
Cmargin_n margin_n 0 {1f*wire_scale}

* divider at ratio 19, behind the ring's buffer (run 1) or the margin buffer (run 2)
* it is left out of the other runs, because it would more than double their time
* its supply and inputs ramp from zero, since its held dynamic nodes have no operating point at ff
.if (divider_run > 0)
vdivider_supply vdd_divider 0 pwl(0 0 200p {vdd})
vrestart restart_source 0 pwl(0 0 200p {vdd} {release_time} {vdd} {release_time + 20p} 0)
Rrestart restart_source restart 1k
Rratio_high vdd_divider ratio_high 1k
Rratio_low ratio_low 0 1k
Cfb fb 0 2f
Crestart restart 0 {1f*wire_scale}
.save v(fb) v(restart)
.endif
.if (divider_run == 1)
xdivider vdd_divider 0 clk_p ratio_high ratio_high ratio_low ratio_low ratio_high restart fb divider
.elseif (divider_run == 2)
xdivider vdd_divider 0 margin_p ratio_high ratio_high ratio_low ratio_low ratio_high restart fb divider
.endif

* kick that starts the ring, released after the operating point
.ic v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}

.save v(ring_p) v(clk_p) v(margin_p) i(vring_supply) i(vbuffer_supply)

.control
set num_threads=1
let half = supply/2
let settle = 5n
let f_lo = vector(16)*0
let f_mid = vector(16)*0
let f_hi = vector(16)*0
let duty_mid = vector(16)*0
let ring_power_mid = vector(16)*0
let buffer_power_mid = vector(16)*0
let fractions = vector(4)*0
let fractions[0] = 0.3
let fractions[1] = 0.5
let fractions[2] = 0.7
let fractions[3] = 1.0
let f_max = vector(1)*0
let margin_swing = vector(1)*0
let divider_errors = vector(1)*0

* bands 0 to 15 at three points of the window, then band 15 at vdd with the divider
let run = 0
while run < 49
  let code = floor(run/3)
  let point = run - 3*code
  let stop = 11n
  if run = 48
    let code = 15
    let point = 3
    let stop = 2n + 70n/f_hi[15]
    alterparam divider_run = 1
    alterparam release_time = 2n
  end
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  let fraction_now = fractions[point]
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam fraction = $&fraction_now
  reset
  tran 2p $&stop 0 2p

  * frequency over five cycles after the start-up, checked against the next five
  let first = -1
  let fifth = -1
  let tenth = -1
  meas tran first when v(ring_p)=$&half rise=1 td=$&settle
  meas tran fifth when v(ring_p)=$&half rise=6 td=$&settle
  meas tran tenth when v(ring_p)=$&half rise=11 td=$&settle
  if first < 0 or fifth < 0 or tenth < 0
    echo "error: vco bench: the ring did not oscillate at band $&code, vctrl $&fraction_now of vdd"
    quit 1
  end
  let period = (fifth - first)/5
  let drift = abs((tenth - fifth)/5 - period)/period
  if drift > 0.005
    echo "error: vco bench: the ring had not settled at band $&code, vctrl $&fraction_now of vdd"
    quit 1
  end
  let frequency = 1e-9/period

  * buffer output and supply power over the same five cycles
  let rise_out = -1
  let fall_out = -1
  let next_out = -1
  meas tran rise_out when v(clk_p)=$&half rise=1 td=$&first
  meas tran fall_out when v(clk_p)=$&half fall=1 td=$&rise_out
  meas tran next_out when v(clk_p)=$&half rise=1 td=$&fall_out
  if rise_out < 0 or fall_out < 0 or next_out < 0
    echo "error: vco bench: the buffer did not switch at band $&code, vctrl $&fraction_now of vdd"
    quit 1
  end
  let duty = 100*(fall_out - rise_out)/(next_out - rise_out)
  let ring_current = 1
  let buffer_current = 1
  meas tran ring_current avg i(vring_supply) from=$&first to=$&fifth
  meas tran buffer_current avg i(vbuffer_supply) from=$&first to=$&fifth
  if ring_current > 0 or buffer_current > 0
    echo "error: vco bench: supply current not measured at band $&code"
    quit 1
  end

  if point = 0
    let f_lo[code] = frequency
  end
  if point = 1
    let f_mid[code] = frequency
    let duty_mid[code] = duty
    let ring_power_mid[code] = -1e3*ring_current*supply
    let buffer_power_mid[code] = -1e3*buffer_current*supply
  end
  if point = 2
    let f_hi[code] = frequency
  end
  if point = 3
    let f_max[0] = frequency

    * divider counts over three output periods, each against the clock period at its pin
    let end_time = time[length(time) - 1]
    let restart_fall = -1
    let fb1 = -1
    let fb2 = -1
    let fb3 = -1
    let fb4 = -1
    let clock_start1 = -1
    let clock_start2 = -1
    let clock_start3 = -1
    let clock_end1 = -1
    let clock_end2 = -1
    let clock_end3 = -1
    meas tran restart_fall when v(restart)=$&half fall=1
    meas tran fb1 when v(fb)=$&half rise=1 td=$&restart_fall
    meas tran fb2 when v(fb)=$&half rise=2 td=$&restart_fall
    meas tran fb3 when v(fb)=$&half rise=3 td=$&restart_fall
    meas tran fb4 when v(fb)=$&half rise=4 td=$&restart_fall
    meas tran clock_start1 when v(clk_p)=$&half rise=1 td=$&fb1
    meas tran clock_start2 when v(clk_p)=$&half rise=1 td=$&fb2
    meas tran clock_start3 when v(clk_p)=$&half rise=1 td=$&fb3
    meas tran clock_end1 when v(clk_p)=$&half rise=20 td=$&fb1
    meas tran clock_end2 when v(clk_p)=$&half rise=20 td=$&fb2
    meas tran clock_end3 when v(clk_p)=$&half rise=20 td=$&fb3
    if end_time < 0.999*stop or restart_fall < 0 or fb1 < 0 or fb2 < 0 or fb3 < 0 or fb4 < 0
      echo "error: vco bench: the divider lost its output behind the ring at $&frequency GHz"
      quit 1
    end
    if clock_start1 < 0 or clock_start2 < 0 or clock_start3 < 0 or clock_end1 < 0 or clock_end2 < 0 or clock_end3 < 0
      echo "error: vco bench: the divider clock was not measured behind the ring at $&frequency GHz"
      quit 1
    end
    let count1 = 19*(fb2 - fb1)/(clock_end1 - clock_start1)
    let count2 = 19*(fb3 - fb2)/(clock_end2 - clock_start2)
    let count3 = 19*(fb4 - fb3)/(clock_end3 - clock_start3)
    echo "divider behind the ring at $&frequency GHz counts $&count1 $&count2 $&count3"
    if abs(count1 - 19) > 0.25
      let divider_errors[0] = divider_errors[0] + 1
    end
    if abs(count2 - 19) > 0.25
      let divider_errors[0] = divider_errors[0] + 1
    end
    if abs(count3 - 19) > 0.25
      let divider_errors[0] = divider_errors[0] + 1
    end
    alterparam divider_run = 0
  end
  destroy all
  let run = run + 1
end

* the buffer and the divider 10% above the ring's reachable maximum
let margin_frequency = 1.1*f_max
let margin_now = 1e-9/margin_frequency
let stop = 1n + 70*margin_now
alterparam margin_period = $&margin_now
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam divider_run = 2
alterparam release_time = 1n
reset
tran 2p $&stop 0 2p
let margin_first = -1
let margin_fifth = -1
let margin_low = 1e3
let margin_high = -1e3
meas tran margin_first when v(margin_p)=$&half rise=2
meas tran margin_fifth when v(margin_p)=$&half rise=7
meas tran margin_low min v(margin_p) from=1n to=3n
meas tran margin_high max v(margin_p) from=1n to=3n
if margin_first < 0 or margin_fifth < 0 or margin_low > supply or margin_high < 0
  echo "error: vco bench: the buffer did not follow $&margin_frequency GHz"
  quit 1
end
let margin_error = abs(5*margin_now/(margin_fifth - margin_first) - 1)
if margin_error > 0.005
  echo "error: vco bench: the buffer dropped edges at $&margin_frequency GHz"
  quit 1
end
let margin_swing[0] = 100*(margin_high - margin_low)/supply

* divider counts
let end_time = time[length(time) - 1]
let restart_fall = -1
let fb1 = -1
let fb2 = -1
let fb3 = -1
let fb4 = -1
let clock_start1 = -1
let clock_start2 = -1
let clock_start3 = -1
let clock_end1 = -1
let clock_end2 = -1
let clock_end3 = -1
meas tran restart_fall when v(restart)=$&half fall=1
meas tran fb1 when v(fb)=$&half rise=1 td=$&restart_fall
meas tran fb2 when v(fb)=$&half rise=2 td=$&restart_fall
meas tran fb3 when v(fb)=$&half rise=3 td=$&restart_fall
meas tran fb4 when v(fb)=$&half rise=4 td=$&restart_fall
meas tran clock_start1 when v(margin_p)=$&half rise=1 td=$&fb1
meas tran clock_start2 when v(margin_p)=$&half rise=1 td=$&fb2
meas tran clock_start3 when v(margin_p)=$&half rise=1 td=$&fb3
meas tran clock_end1 when v(margin_p)=$&half rise=20 td=$&fb1
meas tran clock_end2 when v(margin_p)=$&half rise=20 td=$&fb2
meas tran clock_end3 when v(margin_p)=$&half rise=20 td=$&fb3
if end_time < 0.999*stop or restart_fall < 0 or fb1 < 0 or fb2 < 0 or fb3 < 0 or fb4 < 0
  echo "error: vco bench: the divider lost its output at $&margin_frequency GHz"
  quit 1
end
if clock_start1 < 0 or clock_start2 < 0 or clock_start3 < 0 or clock_end1 < 0 or clock_end2 < 0 or clock_end3 < 0
  echo "error: vco bench: the divider clock was not measured at $&margin_frequency GHz"
  quit 1
end
let count1 = 19*(fb2 - fb1)/(clock_end1 - clock_start1)
let count2 = 19*(fb3 - fb2)/(clock_end2 - clock_start2)
let count3 = 19*(fb4 - fb3)/(clock_end3 - clock_start3)
echo "divider at $&margin_frequency GHz counts $&count1 $&count2 $&count3"
if abs(count1 - 19) > 0.25
  let divider_errors[0] = divider_errors[0] + 1
end
if abs(count2 - 19) > 0.25
  let divider_errors[0] = divider_errors[0] + 1
end
if abs(count3 - 19) > 0.25
  let divider_errors[0] = divider_errors[0] + 1
end
destroy all

* figures
let overlap = 1e3
let step_share = 0
let k = 0
while k < 15
  let span = f_hi[k] - f_lo[k]
  if span <= 0
    echo "error: vco bench: band $&k does not rise with vctrl"
    quit 1
  end
  let share = (f_hi[k] - f_lo[k+1])/span
  if share < overlap
    let overlap = share
  end
  let share = (f_lo[k+1] - f_lo[k])/span
  if share > step_share
    let step_share = share
  end
  let k = k + 1
end
let overlap = 100*overlap

let nearest = 0
let k = 1
while k < 16
  if abs(f_mid[k] - 4.75) < abs(f_mid[nearest] - 4.75)
    let nearest = k
  end
  let k = k + 1
end

let f_low = f_lo[0]
let f_high = f_hi[15]
let nearest_duty = duty_mid[nearest]
let nearest_ring = ring_power_mid[nearest]
let nearest_buffer = buffer_power_mid[nearest]
let nearest_frequency = f_mid[nearest]
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_pct = $&overlap"
echo "f_max_ghz = $&f_max"
echo "step_share_max = $&step_share"
echo "buffer_margin_ghz = $&margin_frequency"
echo "buffer_margin_swing_pct = $&margin_swing"
echo "divider_errors_at_max = $&divider_errors"
echo "div_test_ghz = $&margin_frequency"
echo "nearest_band = $&nearest"
echo "nearest_band_ghz = $&nearest_frequency"
echo "buffer_duty_pct = $&nearest_duty"
echo "vco_power_mw = $&nearest_ring"
echo "buffer_power_mw = $&nearest_buffer"
let k = 0
while k < 16
  let kvco = (f_hi[k] - f_lo[k])/(0.4*supply)
  let lo = f_lo[k]
  let mid = f_mid[k]
  let hi = f_hi[k]
  echo "kvco_b{$&k}_ghz_per_v = $&kvco"
  echo "f_b{$&k}_lo_ghz = $&lo"
  echo "f_b{$&k}_mid_ghz = $&mid"
  echo "f_b{$&k}_hi_ghz = $&hi"
  let k = k + 1
end
.endc

.end
