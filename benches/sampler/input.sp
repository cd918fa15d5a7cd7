sampler: charge that the lock sampler draws from up and dn on their edges, as a capacitance

.include $ROOT/blocks/pfd.sp
.options method=trap

* both inputs rise and fall once with the clocks low, so both master switches are open
.param edge=20p
.param rise=100p
.param fall=300p
.param tmax=1p
.param tstop=500p

vdd vdd 0 {vdd}
vref ref 0 0
vfb fb 0 0
vup up 0 pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)
vdn dn 0 pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)
xsampler vdd 0 ref fb up dn early late lock_sampler
Cearly early 0 {1f*wire_scale}
Clate late 0 {1f*wire_scale}

.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam rise={rise}
.csparam fall={fall}
.csparam level={vdd}

.control
tran $&tmax $&tstop 0 $&tmax
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
let middle = (rise + fall)/2
meas tran charge_up_rise integ i(vup) from=$&rise to=$&middle
meas tran charge_up_fall integ i(vup) from=$&fall to=$&tstop
meas tran charge_dn_rise integ i(vdn) from=$&rise to=$&middle
meas tran charge_dn_fall integ i(vdn) from=$&fall to=$&tstop
let up_ff = 1e15*(charge_up_fall - charge_up_rise)/(2*level)
let dn_ff = 1e15*(charge_dn_fall - charge_dn_rise)/(2*level)
echo "input_up_ff = $&up_ff"
echo "input_dn_ff = $&dn_ff"
.endc
.end
