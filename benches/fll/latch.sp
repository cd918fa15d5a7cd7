fll: offset of the strobed sign latch by a binary search of its input, in one transient

.include $ROOT/benches/driver.sp
.options method=trap

* every step samples mid-supply afresh for two reference cycles, as the comparator's reset
* does, moves the other input by the search and strobes once, so no decision kicks the level
* that a later one compares with
.param period=12n
.param sample=8n
.param edge0=12n
.param rise=20p
.param span=20m
.param steps=10
.param tmax=5p
.param tstop={edge0 + steps*period}

vdd vdd 0 {vdd}
vstrobe_level strobe_level 0 pulse(0 {vdd} {edge0 - rise/2} {rise} {rise} {2n - rise} {period})
xstrobe vdd 0 strobe_level strobe driver
vsample_level sample_level 0 pulse(0 {vdd} {edge0 - period + 1n} {rise} {rise} {sample - rise} {period})
xsample vdd 0 sample_level sample driver
vinput input_level 0 {vdd/2}
rinput input_level inp 1k
* the comparator's output node, so the pair's kick settles as it does in the block
Cinput inp 0 {150f*cap_scale}
xlatch vdd 0 strobe inp sample sign sign_latch
Cwire_strobe strobe 0 {1f*wire_scale}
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
while step lt steps

  * input to the trial level once the sample has opened
  let pause = edge0 + step*period - 2.5n
  if step gt 0
    delete all
    stop when time > $&pause
    resume
  else
    stop when time > $&pause
    tran $&tmax $&tstop 0 $&tmax
  end
  let input = half + middle
  alter vinput dc = $&input

  * decision, then the input back to mid-supply for the next sample
  let pause = edge0 + step*period + 0.5n
  delete all
  stop when time > $&pause
  resume
  let sign = v(sign)[length(v(sign)) - 1] gt half
  echo "sign_step$&step = $&sign"
  if sign
    let high = middle
  else
    let low = middle
  end
  let middle = (low + high)/2
  alter vinput dc = $&half
  let step = step + 1
end
delete all
resume
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
echo "latch_offset = $&middle"
echo "search_span = $&span"
.endc
