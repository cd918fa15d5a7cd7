* div23 as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt div23 vdd vss clk p m rst fo mo mob
*.PININFO vdd:B vss:B clk:I p:I m:I rst:I fo:O mo:O mob:O
N1 pu1 q vdd vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N2 pu2 mo pu1 vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N3 pu2 p pu1 vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N4 xq clk pu2 vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N5 xq q vss vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N6 xq p pd1 vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N7 pd1 mo vss vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N8 yq clk vdd vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N9 yq xq cq_e vss nmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N11 cq_e clk vss vss nmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N12 q yq vdd vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N13 q clk cq_o vss nmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N14 cq_o yq vss vss nmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N15 q rst vss vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N16 pm1 q vdd vdd pmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N17 pm1 m vdd vdd pmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N18 xm clk pm1 vdd pmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N19 xm q pm2 vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N20 pm2 m vss vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N21 ymo clk vdd vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N22 ymo xm cm_e vss nmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N24 cm_e clk vss vss nmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N25 mob ymo vdd vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N26 mob clk cm_o vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N27 cm_o ymo vss vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N28 mob rst vss vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N29 mo mob vdd vdd pmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N30 mo mob vss vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N31 qb q vdd vdd pmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N32 qb q vss vss nmos_slvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N33 fo qb vdd vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N34 fo qb vss vss nmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
Cwire0 pu1 0 {0.15f * wire_scale}
Cwire1 q 0 {0.15f * wire_scale}
Cwire2 pu2 0 {0.15f * wire_scale}
Cwire3 xq 0 {0.15f * wire_scale}
Cwire4 pd1 0 {0.15f * wire_scale}
Cwire5 yq 0 {0.15f * wire_scale}
Cwire6 cq_e 0 {0.15f * wire_scale}
Cwire7 cq_o 0 {0.15f * wire_scale}
Cwire8 pm1 0 {0.15f * wire_scale}
Cwire9 xm 0 {0.15f * wire_scale}
Cwire10 pm2 0 {0.15f * wire_scale}
Cwire11 ymo 0 {0.15f * wire_scale}
Cwire12 cm_e 0 {0.15f * wire_scale}
Cwire13 cm_o 0 {0.15f * wire_scale}
Cwire14 qb 0 {0.15f * wire_scale}
.ends
