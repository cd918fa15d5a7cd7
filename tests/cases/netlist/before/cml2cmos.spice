* cml2cmos as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt cml2cmos vdd vss inp inn outp outn
*.PININFO vdd:B vss:B inp:I inn:I outp:O outn:O
N1 first_n inp vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N2 first_n inp vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N3 first_p inn vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N4 first_p inn vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N5 first_n first_p vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N6 first_n first_p vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N7 first_p first_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N8 first_p first_n vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N9 outp first_n vdd vdd pmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=1.4640e-06 pdej=1.4640e-06
N10 outp first_n vss vss nmos_lvt l=20n nfin=10 asej=9.1800e-15 adej=9.1800e-15 psej=1.2200e-06 pdej=1.2200e-06
N11 outn first_p vdd vdd pmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=1.4640e-06 pdej=1.4640e-06
N12 outn first_p vss vss nmos_lvt l=20n nfin=10 asej=9.1800e-15 adej=9.1800e-15 psej=1.2200e-06 pdej=1.2200e-06
N13 outp outn vdd vdd pmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N14 outp outn vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N15 outn outp vdd vdd pmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N16 outn outp vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
Cwire0 first_n 0 {0.15f * wire_scale}
Cwire1 first_p 0 {0.15f * wire_scale}
.ends
