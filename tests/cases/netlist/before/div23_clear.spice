* div23_clear as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt div23_clear vdd vss clk p mb rst rstb fo mo mob
*.PININFO vdd:B vss:B clk:I p:I mb:I rst:I rstb:I fo:O mo:O mob:O
N1 pu1 qb vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N2 pu2 mob vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N3 pu1 pb pu2 vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N4 xq clk pu1 vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N5 xq qb pd1 vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N6 pd1 mob vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N7 pd1 pb vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N8 yq clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N9 yq xq cq_e vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N10 yq rst cq_e vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N11 cq_e clk vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N12 qb yq vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N13 qb clk cq_o vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N14 cq_o yq vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N15 qb rstb vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N16 pm1 qb vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N17 pm2 mb pm1 vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N18 xm clk pm2 vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N19 xm qb vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N20 xm mb vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N21 ymo clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N22 ymo xm cm_e vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N23 ymo rst cm_e vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N24 cm_e clk vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N25 modulus ymo vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N26 modulus clk cm_o vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N27 cm_o ymo vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N28 modulus rstb vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N29 mob modulus vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N30 mob modulus vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N31 mo mob vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N32 mo mob vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N33 pb p vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N34 pb p vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N35 fo qb vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N36 fo qb vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
Cwire0 pu1 0 {0.15f * wire_scale}
Cwire1 qb 0 {0.15f * wire_scale}
Cwire2 pu2 0 {0.15f * wire_scale}
Cwire3 pb 0 {0.15f * wire_scale}
Cwire4 xq 0 {0.15f * wire_scale}
Cwire5 pd1 0 {0.15f * wire_scale}
Cwire6 yq 0 {0.15f * wire_scale}
Cwire7 cq_e 0 {0.15f * wire_scale}
Cwire8 cq_o 0 {0.15f * wire_scale}
Cwire9 pm1 0 {0.15f * wire_scale}
Cwire10 pm2 0 {0.15f * wire_scale}
Cwire11 xm 0 {0.15f * wire_scale}
Cwire12 ymo 0 {0.15f * wire_scale}
Cwire13 cm_e 0 {0.15f * wire_scale}
Cwire14 modulus 0 {0.15f * wire_scale}
Cwire15 cm_o 0 {0.15f * wire_scale}
.ends
