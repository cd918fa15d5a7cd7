* nonoverlap as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt nonoverlap vdd vss in phi1 phi1b phi2 phi2b
*.PININFO vdd:B vss:B in:I phi1:O phi1b:O phi2:O phi2b:O
N1 inb in vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N2 inb in vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N3 first1_stack inb vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N4 first1 phi2 first1_stack vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N5 first1 inb vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N6 first1 phi2 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N7 first2 first1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N8 first2 first1 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N9 first3 first2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N10 first3 first2 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N11 phi1b first3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N12 phi1b first3 vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N13 phi1 phi1b vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N14 phi1 phi1b vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N15 second1_stack in vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N16 second1 phi1 second1_stack vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N17 second1 in vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N18 second1 phi1 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N19 second2 second1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N20 second2 second1 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N21 second3 second2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N22 second3 second2 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N23 phi2b second3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N24 phi2b second3 vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N25 phi2 phi2b vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N26 phi2 phi2b vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
Cwire0 inb 0 {0.15f * wire_scale}
Cwire1 first1_stack 0 {0.15f * wire_scale}
Cwire2 first1 0 {0.15f * wire_scale}
Cwire3 first2 0 {0.15f * wire_scale}
Cwire4 first3 0 {0.15f * wire_scale}
Cwire5 second1_stack 0 {0.15f * wire_scale}
Cwire6 second1 0 {0.15f * wire_scale}
Cwire7 second2 0 {0.15f * wire_scale}
Cwire8 second3 0 {0.15f * wire_scale}
.ends
