.subckt bias vdd vss en ibias vbias vmid vlo vhi
xbias vdd vss en ibias vbias vmid vlo vhi bias_gen
.ends
