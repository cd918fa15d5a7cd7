* sign_latch as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt sign_latch vdd vss strobe inp sample sign
*.PININFO vdd:B vss:B strobe:I inp:I sample:I sign:O
N1 tail strobe vss vss nmos_lvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=1.9520e-06 pdej=1.9520e-06
N2 left inp tail vss nmos_slvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=3.9040e-06 pdej=3.9040e-06
N3 right held tail vss nmos_slvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=3.9040e-06 pdej=3.9040e-06
N4 set reset left vss nmos_lvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
N5 reset set right vss nmos_lvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
N6 set reset vdd vdd pmos_lvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
N7 reset set vdd vdd pmos_lvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
N8 set strobe vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N9 reset strobe vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N10 left strobe vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N11 right strobe vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N12 sign set_late vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N13 sign signb vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N14 sign set_late sign_stack vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N15 sign_stack signb vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N16 signb reset_late vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N17 signb sign vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N18 signb reset_late signb_stack vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N19 signb_stack sign vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N20 inp sample held vss nmos_lvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
C1 held vss {250f * cap_scale}
N21 set_buf set vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N22 set_buf set vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N23 set_late set_buf vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N24 set_late set_buf vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N25 reset_buf reset vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N26 reset_buf reset vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N27 reset_late reset_buf vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N28 reset_late reset_buf vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
Cwire0 tail 0 {0.15f * wire_scale}
Cwire1 left 0 {0.15f * wire_scale}
Cwire2 right 0 {0.15f * wire_scale}
Cwire3 held 0 {0.15f * wire_scale}
Cwire4 set 0 {0.15f * wire_scale}
Cwire5 reset 0 {0.15f * wire_scale}
Cwire6 set_late 0 {0.15f * wire_scale}
Cwire7 signb 0 {0.15f * wire_scale}
Cwire8 sign_stack 0 {0.15f * wire_scale}
Cwire9 reset_late 0 {0.15f * wire_scale}
Cwire10 signb_stack 0 {0.15f * wire_scale}
Cwire11 set_buf 0 {0.15f * wire_scale}
Cwire12 reset_buf 0 {0.15f * wire_scale}
.ends
