FLL converters and comparator, sign read at 1% frequency error

.param err=0.01

.subckt clock_driver vdd vss in out
N1 mid in vdd vdd pmos_lvt l=20n nfin=2
N2 mid in vss vss nmos_lvt l=20n nfin=2
N3 out mid vdd vdd pmos_lvt l=20n nfin=4
N4 out mid vss vss nmos_lvt l=20n nfin=4
.ends

vdd vdd 0 {vdd}

* reference at 250 MHz, feedback off by err
vrefsrc refsrc 0 pulse(0 {vdd} 1n 20p 20p {2n-20p} 4n)
vfbsrc fbsrc 0 pulse(0 {vdd} 1.3n 20p 20p {2n/(1+err)-20p} {4n/(1+err)})
rref refsrc refin 200
rfb fbsrc fbin 200
xdriveref vdd 0 refin ref clock_driver
xdrivefb vdd 0 fbin fb clock_driver

* one-cycle reset around the reference edge at 201 ns
vrstsrc rstsrc 0 pwl(0 0 198.5n 0 198.55n {vdd} 202.5n {vdd} 202.55n 0)
rrst rstsrc rstin 200
xdriverst vdd 0 rstin rst clock_driver
ven en 0 0
vbiassrc biassrc 0 0.2
rbias biassrc vbias 10k
vmidsrc midsrc 0 {vdd/2}
rmid midsrc vmid 1k

* converters at the middle trim code and comparator, with current probes
xdivref vdd 0 ref rst qref qbref div2
xdivfb vdd 0 fb rst qfb qbfb div2
xphref vdd 0 qref ph1ref ph1bref ph2ref ph2bref nonoverlap
xphfb vdd 0 qselect ph1fb ph1bfb ph2fb ph2bfb nonoverlap
xconvref vdd 0 ph1ref ph1bref ph2ref ph2bref vbias irefprobe gref capref f2i
xconvfb vdd 0 ph1fb ph1bfb ph2fb ph2bfb vbias ifbprobe gfb capfb f2i
xtrim vdd 0 0 qref qfb qselect capref capfb 0 0 0 0 0 0 vdd fll_trim
viref irefprobe iref 0
vifb ifbprobe ifb 0
xcmp vdd 0 iref ifb en rst vmid vctrl out fll_comparator
xsign vdd 0 ref out vmid fll_sign sign_latch
cvctrl vctrl 0 {1f*wire_scale}

.control
set num_threads=1
option method=trap

* feedback 1% slow: frequency must rise
alterparam err=-0.01
reset
tran 4p 336n
let sign = 1e99
let supply = 1e99
let iref = 1e99
let ifb = 1e99
meas tran sign find v(fll_sign) at=334n
meas tran supply find v(vdd) at=334n
meas tran iref avg i(viref) from=250n to=330n
meas tran ifb avg i(vifb) from=250n to=330.808081n
if supply gt 1e98 | sign gt 1e98 | iref gt 1e98 | ifb gt 1e98
  echo "error: a measurement of the slow run failed"
  quit 1
end
let bit = sign gt supply/2
let gain = (iref - ifb) * 1e9
set sign_slow = "$&bit"
set gain_slow = "$&gain"

* feedback 1% fast: frequency must fall
alterparam err=0.01
reset
tran 4p 336n
let sign = 1e99
let supply = 1e99
let iref = 1e99
let ifb = 1e99
meas tran sign find v(fll_sign) at=334n
meas tran supply find v(vdd) at=334n
meas tran iref avg i(viref) from=250n to=330n
meas tran ifb avg i(vifb) from=250n to=329.207921n
if supply gt 1e98 | sign gt 1e98 | iref gt 1e98 | ifb gt 1e98
  echo "error: a measurement of the fast run failed"
  quit 1
end
let bit = sign gt supply/2
let gain = (ifb - iref) * 1e9
let converter = iref * 1e6
let gain_min = $gain_slow
if gain lt gain_min
  let gain_min = gain
end

echo "sign_slow = $sign_slow"
echo "sign_fast = $&bit"
echo "converter_ua = $&converter"
echo "current_per_pct_na = $&gain_min"
.endc
.end
