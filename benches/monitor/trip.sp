monitor: trip point of each comparator by a binary search of c1, one decision a read, in one transient

.include $ROOT/blocks/monitor.sp
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/driver.sp
.options method=trap

* c1 is held by a source, which stands in for C1's 22 pF; the search moves it while ref is low
* and the comparators sit in reset, and reads the latched outputs when it moves it again
.param fref=250meg
.param lead=2n
.param edge=20p
.param span=32m
.param reads=6
.param tmax=2p
.param tstop={lead + (3*reads - 0.4)/fref}

vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 1k
xbias vdd 0 enable ibias vbias vmid vlo vhi bias
Nibias_load ibias ibias 0 0 nmos_lvt l=40n nfin=2

vreference reference_source 0 pulse(0 {vdd} {lead} {edge} {edge} {0.5/fref - edge} {1/fref})
xreference vdd_drive 0 reference_source ref driver
vc1 c1 0 {0.4*vdd}
xmonitor vdd 0 ref c1 vlo vmid vhi win0 win1 win2 monitor

* wire loads between blocks; the monitor's block carries those of the levels and outputs
Cenable enable 0 {1f*wire_scale}
Cref ref 0 {1f*wire_scale}
Cc1 c1 0 {1f*wire_scale}
Cvbias vbias 0 {1f*wire_scale}

* the output latches have a metastable operating point, so every output starts low
.ic v(xmonitor.xmonitor.low_hold)=0 v(xmonitor.xmonitor.mid_hold)=0 v(xmonitor.xmonitor.high_hold)=0

.csparam fref={fref}
.csparam lead={lead}
.csparam span={span}
.csparam reads={reads}
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam level={vdd}

.control
* comparator 0 reads c1 below 0.40 VDD on win0, 1 and 2 above 0.50 and 0.60 VDD on win1 and win2
let read = 0
let total = 3*reads
while read lt total
  let pause = lead + (read - 0.4)/fref
  if read eq 0
    stop when time > $&pause
    tran $&tmax $&tstop 0 $&tmax
  else
    delete all
    stop when time > $&pause
    resume
  end

  * the decision of the read before, latched since the last falling edge of ref
  if read gt 0
    let last = read - 1
    let which = floor(last/reads)
    let win = v(win0)
    if which eq 1
      let win = v(win1)
    end
    if which eq 2
      let win = v(win2)
    end
    let bit = win[length(win) - 1] gt level/2
    let above = bit
    if which eq 0
      let above = 1 - bit
    end
    echo "read$&last = $&bit"
    if above
      let high = middle
    else
      let low = middle
    end
    if (last - which*reads) eq (reads - 1)
      let trip = (low + high)/2
      let vlo_now = v(vlo)[length(time) - 1]
      let vmid_now = v(vmid)[length(time) - 1]
      let vhi_now = v(vhi)[length(time) - 1]
      echo "trip$&which = $&trip"
      echo "vlo$&which = $&vlo_now"
      echo "vmid$&which = $&vmid_now"
      echo "vhi$&which = $&vhi_now"
    end
  end

  * the next trial level of the comparator under search
  let which = floor(read/reads)
  if (read - which*reads) eq 0
    let centre = (0.4 + 0.1*which)*level
    let low = centre - span
    let high = centre + span
  end
  let middle = (low + high)/2
  alter vc1 dc = $&middle
  let read = read + 1
end
delete all
resume
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"

* the last decision, read at the end of the run
let last = total - 1
let bit = v(win2)[length(time) - 1] gt level/2
echo "read$&last = $&bit"
if bit
  let high = middle
else
  let low = middle
end
let trip = (low + high)/2
let vlo_now = v(vlo)[length(time) - 1]
let vmid_now = v(vmid)[length(time) - 1]
let vhi_now = v(vhi)[length(time) - 1]
echo "trip2 = $&trip"
echo "vlo2 = $&vlo_now"
echo "vmid2 = $&vmid_now"
echo "vhi2 = $&vhi_now"
echo "supply = $&level"
wrdata trip_wave.txt v(ref) i(vc1) v(c1) v(win0) v(win1) v(win2)
.endc
.end
