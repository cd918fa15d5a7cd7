* phase_detector as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt phase_detector vdd vss ref fb rst up dn
*.PININFO vdd:B vss:B ref:I fb:I rst:I up:O dn:O
N1 up_stack ref vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N2 up_arm reset up_stack vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N3 up_arm reset vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N4 up_arm_b up_arm vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N5 up_arm_b up_arm vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N6 up_arm up_arm_b vdd vdd pmos_lvt l=60n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N7 up_arm up_arm_b vss vss nmos_lvt l=60n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N8 up_b up_arm vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N9 up_b ref up_fire vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N10 up_fire up_arm vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N11 up_b up vdd vdd pmos_lvt l=60n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N12 up_b up vss vss nmos_lvt l=60n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N13 up up_b vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N14 up up_b vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N15 down_stack fb vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N16 down_arm reset down_stack vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N17 down_arm reset vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N18 down_arm_b down_arm vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N19 down_arm_b down_arm vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N20 down_arm down_arm_b vdd vdd pmos_lvt l=60n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N21 down_arm down_arm_b vss vss nmos_lvt l=60n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N22 down_b down_arm vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N23 down_b fb down_fire vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N24 down_fire down_arm vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N25 down_b dn vdd vdd pmos_lvt l=60n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N26 down_b dn vss vss nmos_lvt l=60n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N27 dn down_b vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N28 dn down_b vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N29 both_b up both_supply vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N30 both_b dn both_supply vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N31 both_b up both_stack vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N32 both_stack dn vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N33 reset both_b vdd vdd pmos_lvt l=20n nfin=6 asej=5.5080e-15 adej=5.5080e-15 psej=7.3200e-07 pdej=7.3200e-07
N34 reset both_b vss vss nmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N35 both_supply rst vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N36 both_b rst vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
Cwire0 up_stack 0 {0.15f * wire_scale}
Cwire1 up_arm 0 {0.15f * wire_scale}
Cwire2 reset 0 {0.15f * wire_scale}
Cwire3 up_arm_b 0 {0.15f * wire_scale}
Cwire4 up_b 0 {0.15f * wire_scale}
Cwire5 up_fire 0 {0.15f * wire_scale}
Cwire6 down_stack 0 {0.15f * wire_scale}
Cwire7 down_arm 0 {0.15f * wire_scale}
Cwire8 down_arm_b 0 {0.15f * wire_scale}
Cwire9 down_b 0 {0.15f * wire_scale}
Cwire10 down_fire 0 {0.15f * wire_scale}
Cwire11 both_b 0 {0.15f * wire_scale}
Cwire12 both_supply 0 {0.15f * wire_scale}
Cwire13 both_stack 0 {0.15f * wire_scale}
.ends
