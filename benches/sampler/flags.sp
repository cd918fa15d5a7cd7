sampler: detector and lock sampler, one phase error a cycle, both flags read before the next cycle

.include $ROOT/blocks/pfd.sp
.include $ROOT/benches/driver.sp
.options method=trap

* a cycle of 1 ns holds the edges, the detector's pulse and both decisions; the flags are held
* between decisions whatever the period, so the 4 ns reference period adds nothing
.param spacing=1n
.param lead=0.6n
.param edge=20p
.param tmax=1p
.param cycles=16
.param tstop={lead + cycles*spacing}

* feedback edge of each cycle against its reference edge, positive when the feedback is late
.param offset1=0p offset2=15p offset3=-15p offset4=20p
.param offset5=-20p offset6=50p offset7=-50p offset8=60p
.param offset9=-60p offset10=28p offset11=-28p offset12=36p
.param offset13=-36p offset14=44p offset15=-44p offset16=0p

* supplies; the detector and the sampler ramp up, since the detector's held nodes have no
* operating point of their own
vdetector vdd_pfd 0 pwl(0 0 200p {vdd})
vdrive vdd_drive 0 {vdd}

* reference and feedback through the bench driver
vreference reference_source 0 pulse(0 {vdd} {lead} {edge} {edge} {spacing/2 - edge} {spacing})
vfeedback feedback_source 0 pwl(0 0
+ {lead + offset1} 0 {lead + offset1 + edge} {vdd} {lead + offset1 + spacing/2} {vdd} {lead + offset1 + spacing/2 + edge} 0
+ {lead + 1*spacing + offset2} 0 {lead + 1*spacing + offset2 + edge} {vdd} {lead + 1*spacing + offset2 + spacing/2} {vdd} {lead + 1*spacing + offset2 + spacing/2 + edge} 0
+ {lead + 2*spacing + offset3} 0 {lead + 2*spacing + offset3 + edge} {vdd} {lead + 2*spacing + offset3 + spacing/2} {vdd} {lead + 2*spacing + offset3 + spacing/2 + edge} 0
+ {lead + 3*spacing + offset4} 0 {lead + 3*spacing + offset4 + edge} {vdd} {lead + 3*spacing + offset4 + spacing/2} {vdd} {lead + 3*spacing + offset4 + spacing/2 + edge} 0
+ {lead + 4*spacing + offset5} 0 {lead + 4*spacing + offset5 + edge} {vdd} {lead + 4*spacing + offset5 + spacing/2} {vdd} {lead + 4*spacing + offset5 + spacing/2 + edge} 0
+ {lead + 5*spacing + offset6} 0 {lead + 5*spacing + offset6 + edge} {vdd} {lead + 5*spacing + offset6 + spacing/2} {vdd} {lead + 5*spacing + offset6 + spacing/2 + edge} 0
+ {lead + 6*spacing + offset7} 0 {lead + 6*spacing + offset7 + edge} {vdd} {lead + 6*spacing + offset7 + spacing/2} {vdd} {lead + 6*spacing + offset7 + spacing/2 + edge} 0
+ {lead + 7*spacing + offset8} 0 {lead + 7*spacing + offset8 + edge} {vdd} {lead + 7*spacing + offset8 + spacing/2} {vdd} {lead + 7*spacing + offset8 + spacing/2 + edge} 0
+ {lead + 8*spacing + offset9} 0 {lead + 8*spacing + offset9 + edge} {vdd} {lead + 8*spacing + offset9 + spacing/2} {vdd} {lead + 8*spacing + offset9 + spacing/2 + edge} 0
+ {lead + 9*spacing + offset10} 0 {lead + 9*spacing + offset10 + edge} {vdd} {lead + 9*spacing + offset10 + spacing/2} {vdd} {lead + 9*spacing + offset10 + spacing/2 + edge} 0
+ {lead + 10*spacing + offset11} 0 {lead + 10*spacing + offset11 + edge} {vdd} {lead + 10*spacing + offset11 + spacing/2} {vdd} {lead + 10*spacing + offset11 + spacing/2 + edge} 0
+ {lead + 11*spacing + offset12} 0 {lead + 11*spacing + offset12 + edge} {vdd} {lead + 11*spacing + offset12 + spacing/2} {vdd} {lead + 11*spacing + offset12 + spacing/2 + edge} 0
+ {lead + 12*spacing + offset13} 0 {lead + 12*spacing + offset13 + edge} {vdd} {lead + 12*spacing + offset13 + spacing/2} {vdd} {lead + 12*spacing + offset13 + spacing/2 + edge} 0
+ {lead + 13*spacing + offset14} 0 {lead + 13*spacing + offset14 + edge} {vdd} {lead + 13*spacing + offset14 + spacing/2} {vdd} {lead + 13*spacing + offset14 + spacing/2 + edge} 0
+ {lead + 14*spacing + offset15} 0 {lead + 14*spacing + offset15 + edge} {vdd} {lead + 14*spacing + offset15 + spacing/2} {vdd} {lead + 14*spacing + offset15 + spacing/2 + edge} 0
+ {lead + 15*spacing + offset16} 0 {lead + 15*spacing + offset16 + edge} {vdd} {lead + 15*spacing + offset16 + spacing/2} {vdd} {lead + 15*spacing + offset16 + spacing/2 + edge} 0
+ )
xreference vdd_drive 0 reference_source ref driver
xfeedback vdd_drive 0 feedback_source fb driver

* detector and sampler, with the clear held low through a gate's output resistance
vlow low_source 0 0
rlow low_source low 1k
xpfd vdd_pfd 0 ref fb low up dn early late pfd

* the pump's input gates on up and dn: 2 fins over 1 fin on up, 2 over 2 on dn
Nup_p up_gate up vdd_pfd vdd_pfd pmos_lvt l=20n nfin=2
Nup_n up_gate up 0 0 nmos_lvt l=20n nfin=1
Ndn_p dn_gate dn vdd_pfd vdd_pfd pmos_lvt l=20n nfin=2
Ndn_n dn_gate dn 0 0 nmos_lvt l=20n nfin=2
Cup_gate up_gate 0 {0.5f*cap_scale}
Cdn_gate dn_gate 0 {0.5f*cap_scale}

* wire loads between blocks
Clow low 0 {1f*wire_scale}
Cref ref 0 {1f*wire_scale}
Cfb fb 0 {1f*wire_scale}
Cup up 0 {1f*wire_scale}
Cdn dn 0 {1f*wire_scale}
Cearly early 0 {1f*wire_scale}
Clate late 0 {1f*wire_scale}

* the detector's latches have a metastable operating point, so both outputs start low
.ic v(up)=0 v(dn)=0

.csparam tmax={tmax}
.csparam tstop={tstop}
.save v(ref) v(fb) v(up) v(dn) v(early) v(late)

.control
tran $&tmax $&tstop 0 $&tmax
inventory
rusage tranpoints
let reached_time = time[length(time) - 1]
echo "stop_reached = $&reached_time"
wrdata flags_wave.txt v(ref) v(fb) v(up) v(dn) v(early) v(late)
.endc
.end
