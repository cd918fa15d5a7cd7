* div2 as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt div2 vdd vss clk rst q qb
*.PININFO vdd:B vss:B clk:I rst:I q:O qb:O
N1 clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N2 clkb clk vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N3 clki clkb vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N4 clki clkb vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N5 qb clkb master vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N6 qb clki master vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N7 master_out_stack master vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N8 master_out rst master_out_stack vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N9 master_out master vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N10 master_out rst vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N11 master_hold master_out vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N12 master_hold master_out vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N13 master_hold clki master vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N14 master_hold clkb master vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N15 master_out clki slave vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N16 master_out clkb slave vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N17 q_stack slave vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N18 q rst q_stack vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N19 q slave vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N20 q rst vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N21 slave_hold q vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N22 slave_hold q vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N23 slave_hold clkb slave vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N24 slave_hold clki slave vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N25 qb q vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N26 qb q vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
Cwire0 clkb 0 {0.15f * wire_scale}
Cwire1 clki 0 {0.15f * wire_scale}
Cwire2 master 0 {0.15f * wire_scale}
Cwire3 master_out_stack 0 {0.15f * wire_scale}
Cwire4 master_out 0 {0.15f * wire_scale}
Cwire5 master_hold 0 {0.15f * wire_scale}
Cwire6 slave 0 {0.15f * wire_scale}
Cwire7 q_stack 0 {0.15f * wire_scale}
Cwire8 slave_hold 0 {0.15f * wire_scale}
.ends
