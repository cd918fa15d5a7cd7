.subckt pump vdd vss up dn band0 band1 band2 band3 en vref vctrl
xpump vdd vss up dn band0 band1 band2 band3 en vref vctrl charge_pump
.ends
