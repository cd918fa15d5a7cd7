* logic driver of a bench input, with the edges of a kit-sized gate
.subckt driver vdd vss in out
R1 in gate 1k
C1 gate 0 1f
N1 inverted gate vdd vdd pmos_lvt l=20n nfin=2
N2 inverted gate vss vss nmos_lvt l=20n nfin=2
N3 out inverted vdd vdd pmos_lvt l=20n nfin=4
N4 out inverted vss vss nmos_lvt l=20n nfin=4
.ends
