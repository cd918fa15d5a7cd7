FLL lock from the end of a band search, ring, buffer and divider on transistors

.include $ROOT/blocks/vco.sp
.include $ROOT/blocks/cml2cmos.sp
.include $ROOT/blocks/divider.sp
.include $ROOT/blocks/fll.sp

.param band_start=6 band_next=7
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

* neighbour band until 100 ns, then the starting band
vband0 band0src 0 pwl(0 0 0.2n {vdd*bit(band_next, 1)} 100n {vdd*bit(band_next, 1)} 100.05n {vdd*bit(band_start, 1)})
vband1 band1src 0 pwl(0 0 0.2n {vdd*bit(band_next, 2)} 100n {vdd*bit(band_next, 2)} 100.05n {vdd*bit(band_start, 2)})
vband2 band2src 0 pwl(0 0 0.2n {vdd*bit(band_next, 4)} 100n {vdd*bit(band_next, 4)} 100.05n {vdd*bit(band_start, 4)})
vband3 band3src 0 pwl(0 0 0.2n {vdd*bit(band_next, 8)} 100n {vdd*bit(band_next, 8)} 100.05n {vdd*bit(band_start, 8)})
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
vdivrst divrstsrc 0 pwl(0 0 0.2n {vdd} 2n {vdd} 2.05n 0 198.5n 0 198.55n {vdd} 202.5n {vdd} 202.55n 0)
rdivrst divrstsrc divrst 1k
vrstsrc rstsrc 0 pwl(0 0 198.5n 0 198.55n {vdd} 202.5n {vdd} 202.55n 0)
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

* the ring starts from a kick released after the operating point
.ic v(vctrl)={vdd/2} v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}

.control
set num_threads=1
option method=trap

* below
alterparam band_start=6
alterparam band_next=7
reset
tran 2p 525n
let supply = 1e99
let next0 = 1e99
let next8 = 1e99
let start0 = 1e99
let start8 = 1e99
let power = 1e99
meas tran supply find v(vdd) at=100n
meas tran next0 when v(fb)=0.35 rise=1 td=60n
meas tran next8 when v(fb)=0.35 rise=9 td=60n
meas tran start0 when v(fb)=0.35 rise=1 td=150n
meas tran start8 when v(fb)=0.35 rise=9 td=150n
meas tran power avg i(vddfll) from=300n to=500n
if supply gt 1e98 | next0 gt 1e98 | next8 gt 1e98 | start0 gt 1e98 | start8 gt 1e98 | power gt 1e98
  echo "error: a measurement before the loop closes failed (below)"
  quit 1
end
let start_error = abs(8 / (start8 - start0) / 250e6 - 1) * 100
let step = abs(8 / (next8 - next0) - 8 / (start8 - start0)) / 250e6 * 100

let edges = vector(73) * 0
let k = 1
while k le 73
  let edge = 1e99
  meas tran edge when v(fb)=0.35 rise=$&k td=202.5n
  if edge gt 1e98
    echo "error: fewer than 73 divided edges after the loop closes (below)"
    quit 1
  end
  let edges[k - 1] = edge
  let k = k + 1
end
let error = abs(8 / (edges[72] - edges[64]) / 250e6 - 1) * 100
let settle = 0
let j = 0
while j le 68
  if abs(4 / (edges[j + 4] - edges[j]) / 250e6 - 1) gt 0.005
    let settle = (edges[j + 4] - 202.5e-9) * 1e9
  end
  let j = j + 1
end
let power_uw = -power * supply * 1e6
echo "below: start band 6, start error $&start_error %, band step $&step %, error $&error %, settled in $&settle ns"
set error_below = "$&error"
set start_below = "$&start_error"
set step_below = "$&step"
set settle_below = "$&settle"
set power_below = "$&power_uw"

* above
alterparam band_start=9
alterparam band_next=8
reset
tran 2p 525n
let supply = 1e99
let next0 = 1e99
let next8 = 1e99
let start0 = 1e99
let start8 = 1e99
let power = 1e99
meas tran supply find v(vdd) at=100n
meas tran next0 when v(fb)=0.35 rise=1 td=60n
meas tran next8 when v(fb)=0.35 rise=9 td=60n
meas tran start0 when v(fb)=0.35 rise=1 td=150n
meas tran start8 when v(fb)=0.35 rise=9 td=150n
meas tran power avg i(vddfll) from=300n to=500n
if supply gt 1e98 | next0 gt 1e98 | next8 gt 1e98 | start0 gt 1e98 | start8 gt 1e98 | power gt 1e98
  echo "error: a measurement before the loop closes failed (above)"
  quit 1
end
let start_error = abs(8 / (start8 - start0) / 250e6 - 1) * 100
let step = abs(8 / (next8 - next0) - 8 / (start8 - start0)) / 250e6 * 100

let edges = vector(73) * 0
let k = 1
while k le 73
  let edge = 1e99
  meas tran edge when v(fb)=0.35 rise=$&k td=202.5n
  if edge gt 1e98
    echo "error: fewer than 73 divided edges after the loop closes (above)"
    quit 1
  end
  let edges[k - 1] = edge
  let k = k + 1
end
let error = abs(8 / (edges[72] - edges[64]) / 250e6 - 1) * 100
let settle = 0
let j = 0
while j le 68
  if abs(4 / (edges[j + 4] - edges[j]) / 250e6 - 1) gt 0.005
    let settle = (edges[j + 4] - 202.5e-9) * 1e9
  end
  let j = j + 1
end
let power_uw = -power * supply * 1e6
echo "above: start band 9, start error $&start_error %, band step $&step %, error $&error %, settled in $&settle ns"
set error_above = "$&error"
set start_above = "$&start_error"
set step_above = "$&step"
set settle_above = "$&settle"
set power_above = "$&power_uw"

* worst of the two runs
let error_pct = $error_below
if $error_above gt error_pct
  let error_pct = $error_above
end
let start_error_pct = $start_below
if $start_above lt start_error_pct
  let start_error_pct = $start_above
end
let settle_ns = $settle_below
if $settle_above gt settle_ns
  let settle_ns = $settle_above
end
let power_uw = $power_below
if $power_above gt power_uw
  let power_uw = $power_above
end
if $start_below lt $step_below | $start_above lt $step_above
  echo "error: a starting error is below the step of one band"
  quit 1
end

echo "error_pct = $&error_pct"
echo "start_error_pct = $&start_error_pct"
echo "settle_ns = $&settle_ns"
echo "power_uw = $&power_uw"
.endc
.end
