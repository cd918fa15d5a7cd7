* load of a clock output, standing in for the first divider cell
* each output has its own capacitance, since without it the ff run at -40 C stops
.subckt load vdd vss in
N1 out1 in vdd vdd pmos_lvt l=20n nfin=4
N2 out1 in vss vss nmos_lvt l=20n nfin=4
N3 out2 in vdd vdd pmos_lvt l=20n nfin=4
N4 out2 in vss vss nmos_lvt l=20n nfin=4
C1 out1 0 0.5f
C2 out2 0 0.5f
.ends
