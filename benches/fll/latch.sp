fll: sign latch offset by a binary search of its input, in one transient

.include $ROOT/benches/driver.sp
.options method=trap

* the reference input samples mid-supply half a cycle before the first edge, then the other
* input moves by a binary search, one reference edge a step
.param period=4n
.param edge0=2n
.param rise=20p
.param span=20m
.param steps=10
.param tmax=5p
.param tstop={edge0 + steps*period}

vdd vdd 0 {vdd}
vref_level ref_level 0 pulse(0 {vdd} {edge0 - rise/2} {rise} {rise} {period/2 - rise} {period})
xref vdd 0 ref_level ref driver
vsample_level sample_level 0 pwl(0 {vdd} {edge0 - period/2} {vdd} {edge0 - period/2 + rise} 0)
xsample vdd 0 sample_level sample driver
vinput input_level 0 {vdd/2}
rinput input_level inp 1k
* the comparator's output node, so the pair's kick settles as it does in the block
Cinput inp 0 {150f*cap_scale}
xlatch vdd 0 ref inp sample sign sign_latch
Cwire_ref ref 0 {1f*wire_scale}
Cwire_inp inp 0 {1f*wire_scale}
Cwire_sample sample 0 {1f*wire_scale}
Cwire_sign sign 0 {1f*wire_scale}

.csparam period={period}
.csparam edge0={edge0}
.csparam span={span}
.csparam steps={steps}
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam level={vdd}

.control
let half = level/2
let low = -span
let high = span
let middle = 0
let step = 0
let pause = edge0 + 1n
stop when time > $&pause
tran $&tmax $&tstop 0 $&tmax
while step lt steps
  if step gt 0
    let pause = edge0 + step*period + 1n
    delete all
    stop when time > $&pause
    resume
  end
  let sign = v(sign)[length(v(sign)) - 1] gt half
  echo "sign_step$&step = $&sign"
  if sign
    let high = middle
  else
    let low = middle
  end
  let middle = (low + high)/2
  let input = half + middle
  alter vinput dc = $&input
  let step = step + 1
end
delete all
resume
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
meas tran held find v(xlatch.held) at=$&tstop
let held_offset = held - half
echo "held_offset = $&held_offset"
echo "latch_offset = $&middle"
echo "search_span = $&span"
.endc
