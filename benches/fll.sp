FLL lock at ratio 19 from one band step below and above, ring, buffer and divider on transistors

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/blocks/divider.sp
.include $ROOT/blocks/fll.sp

.param band=10
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

.subckt inverter vdd vss in out
N1 out in vdd vdd pmos_lvt l=20n nfin=2
N2 out in vss vss nmos_lvt l=20n nfin=2
.ends

.subckt clock_driver vdd vss in out
N1 mid in vdd vdd pmos_lvt l=20n nfin=2
N2 mid in vss vss nmos_lvt l=20n nfin=2
N3 out mid vdd vdd pmos_lvt l=20n nfin=4
N4 out mid vss vss nmos_lvt l=20n nfin=4
.ends

* divider and converters ramp up because held dynamic nodes give no unique operating point
vdd vdd 0 pwl(0 0 0.2n {vdd})
vddfll vddfll 0 pwl(0 0 0.2n {vdd})
vddring vddring 0 {vdd}

* reference at 250 MHz
vrefsrc refsrc 0 pulse(0 {vdd} 1n 20p 20p {2n-20p} 4n)
rref refsrc refin 200
xdriveref vdd 0 refin ref clock_driver

* band code
vband0 band0src 0 {vdd*bit(band, 1)}
vband1 band1src 0 {vdd*bit(band, 2)}
vband2 band2src 0 {vdd*bit(band, 4)}
vband3 band3src 0 {vdd*bit(band, 8)}
rband0 band0src band0 1k
rband1 band1src band1 1k
rband2 band2src band2 1k
rband3 band3src band3 1k

* ratio 19
vn0 n0src 0 pwl(0 0 0.2n {vdd})
vn1 n1src 0 pwl(0 0 0.2n {vdd})
vn4 n4src 0 pwl(0 0 0.2n {vdd})
rn0 n0src n0 1k
rn1 n1src n1 1k
rn2 n2 0 1k
rn3 n3 0 1k
rn4 n4src n4 1k

* divider restart at start, then the loop closes on the reference edge at 201 ns
* the comparator reset lasts three reference cycles, because one cycle leaves the summing node 80 mV short of balance
vdivrst divrstsrc 0 pwl(0 0 0.2n {vdd} 2n {vdd} 2.05n 0 198.5n 0 198.55n {vdd} 202.5n {vdd} 202.55n 0)
rdivrst divrstsrc divrst 1k
vrstsrc rstsrc 0 pwl(0 0 190.5n 0 190.55n {vdd} 202.5n {vdd} 202.55n 0)
rrst rstsrc rst 1k
vensrc ensrc 0 pwl(0 0 198.5n 0 198.55n {vdd})
ren ensrc en 1k
vholdsrc holdsrc 0 pwl(0 0 0.2n {vdd} 202.5n {vdd} 202.55n 0)
rhold holdsrc hold 1k
xinvhold vdd 0 hold holdb inverter

* references
vbiassrc biassrc 0 0.2
rbias biassrc vbias 10k
vmidsrc midsrc 0 {vdd/2}
rmid midsrc vmid 1k

* hold switch of the filter, open once the loop closes
Nhold1 vctrl hold vmid 0 nmos_lvt l=20n nfin=8
Nhold2 vctrl holdb vmid vdd pmos_lvt l=20n nfin=8

* loop
xvco vddring 0 vctrl band0 band1 band2 band3 ringp ringn vco
xbuffer vddring 0 ringp ringn clk clkb cml2cmos
xdivider vdd 0 clk n0 n1 n2 n3 n4 divrst fb divider
xfll vddfll 0 ref fb en rst vbias vmid vctrl fll_sign fll
cfilter vctrl 0 {22.9p*cap_scale}
cclkb clkb 0 {1f*wire_scale}
cfb fb 0 {1f*wire_scale}
cringp ringp 0 {1f*wire_scale}
cringn ringn 0 {1f*wire_scale}
cclk clk 0 {1f*wire_scale}
cband0 band0 0 {1f*wire_scale}
cband1 band1 0 {1f*wire_scale}
cband2 band2 0 {1f*wire_scale}
cband3 band3 0 {1f*wire_scale}

* the ring starts from a kick released after the operating point
.ic v(vctrl)={vdd/2} v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}

.save v(fb) v(vdd) i(vddfll)

.control
set num_threads=1
option method=trap

let ratio = vector(16) * 0
let trial = 0
let weight = 8
let found = 0
let nearest = 0
let edges = vector(200) * 0
let count = 0
let k = 1
let j = 0
let settle = 0
let close = 202.5e-9
let results = vector(10) * 0
let run = 0
let band_below = 0
let band_above = 0
let band_now = 0

* band reads at vmid as the search makes them
* the search keeps the highest band at or below the target, so it reads that band and the next one up
while weight ge 1
  let trial = found + weight
  alterparam band = $&trial
  reset
  tran 4p 40n
  let last_time = 0
  let last_time = time[length(time) - 1]
  let first = 1e99
  let fifth = 1e99
  meas tran first when v(fb)=0.35 rise=1 td=5n
  meas tran fifth when v(fb)=0.35 rise=5 td=5n
  if last_time lt 39.9e-9 | first gt 1e98 | fifth gt 1e98
    echo "error: the read of band $&trial failed"
    quit 1
  end
  let read = 4 / (fifth - first) / 250e6
  let ratio[trial] = read
  echo "read: band $&trial at vmid runs at $&read of the target"
  if read le 1
    let found = trial
  end
  let weight = weight / 2
end
if found eq 0 | found eq 15
  echo "error: the target lies outside the bands read at vmid"
  quit 1
end

* starts one band beyond the band nearest the target
let nearest = found
if ratio[found + 1] - 1 lt 1 - ratio[found]
  let nearest = found + 1
end
let band_below = nearest - 1
let band_above = nearest + 1
if band_below lt 0 | band_above gt 15
  echo "error: band $&nearest nearest the target has no neighbour on one side"
  quit 1
end

* lock from below, then from above
while run le 1
  let band_now = band_below
  if run eq 1
    let band_now = band_above
  end
  alterparam band = $&band_now
  reset
  tran 4p 512n
  let last_time = 0
  let last_time = time[length(time) - 1]
  let supply = 1e99
  let start0 = 1e99
  let start8 = 1e99
  let power = 1e99
  meas tran supply find v(vdd) at=100n
  meas tran start0 when v(fb)=0.35 rise=1 td=150n
  meas tran start8 when v(fb)=0.35 rise=9 td=150n
  meas tran power avg i(vddfll) from=302.5n to=502.5n
  if last_time lt 511.9e-9 | supply gt 1e98 | start0 gt 1e98 | start8 gt 1e98 | power gt 1e98
    echo "error: the run from band $&band_now failed before the loop closed"
    quit 1
  end
  let start_ratio = 8 / (start8 - start0) / 250e6
  let start_error = abs(start_ratio - 1) * 100
  let step = abs(ratio[nearest] - start_ratio) * 100
  if (run eq 0 & start_ratio ge 1) | (run eq 1 & start_ratio le 1)
    echo "error: the start from band $&band_now lies on the wrong side of the target"
    quit 1
  end

  let last_edge = 1e99
  meas tran last_edge when v(fb)=0.35 rise=last
  if last_edge gt 1e98
    echo "error: no divided edge in the run from band $&band_now"
    quit 1
  end
  let count = 0
  let k = 1
  let edge = 0
  while k le 200 & edge lt last_edge
    let edge = 1e99
    meas tran edge when v(fb)=0.35 rise=$&k td=$&close
    if edge gt 1e98
      echo "error: divided edge $&k after the loop closes not found (band $&band_now)"
      quit 1
    end
    let edges[k - 1] = edge
    let count = k
    let k = k + 1
  end
  if count lt 10 | edges[count - 1] lt close + 300e-9
    echo "error: the divided output stopped within 300 ns of the loop closing (band $&band_now)"
    quit 1
  end
  let error = abs(8 / (edges[count - 1] - edges[count - 9]) / 250e6 - 1) * 100

  let settle = 0
  let j = 0
  while j le count - 5
    if abs(4 / (edges[j + 4] - edges[j]) / 250e6 - 1) gt 0.005
      let settle = (edges[j + 4] - close) * 1e9
    end
    let j = j + 1
  end
  let power_uw = -power * supply * 1e6
  echo "start band $&band_now: start error $&start_error %, step to band $&nearest $&step %, final error $&error %, settled in $&settle ns, $&power_uw uW"
  let results[5 * run] = error
  let results[5 * run + 1] = start_error
  let results[5 * run + 2] = step
  let results[5 * run + 3] = settle
  let results[5 * run + 4] = power_uw
  let run = run + 1
end

* worst of the two runs
let error_pct = results[0]
let start_error_pct = results[1]
let settle_ns = results[3]
let power_uw = results[4]
if results[5] gt error_pct
  let error_pct = results[5]
end
if results[6] lt start_error_pct
  let start_error_pct = results[6]
end
if results[8] gt settle_ns
  let settle_ns = results[8]
end
if results[9] gt power_uw
  let power_uw = results[9]
end
let steps_below = results[1] / results[2]
let steps_above = results[6] / results[7]
echo "start_band_below = $&band_below"
echo "start_band_above = $&band_above"
echo "start_steps_below = $&steps_below"
echo "start_steps_above = $&steps_above"
echo "error_pct = $&error_pct"
echo "start_error_pct = $&start_error_pct"
echo "settle_ns = $&settle_ns"
echo "power_uw = $&power_uw"

* the target may sit anywhere in the nearest band, so a neighbour can be up to half a step closer than a full step
if steps_below lt 0.5 | steps_above lt 0.5
  echo "error: a start lies less than half a band step off the target"
  quit 1
end
.endc
.end
