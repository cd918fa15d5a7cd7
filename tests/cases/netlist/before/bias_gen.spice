* bias_gen as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt bias_gen vdd vss en ibias vbias vmid vlo vhi
*.PININFO vdd:B vss:B en:I ibias:O vbias:O vmid:O vlo:O vhi:O
N1 en_b en vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N2 en_b en vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N3 core_n core_p vdd vdd pmos_lvt l=40n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N4 core_p core_p vdd vdd pmos_lvt l=40n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N5 core_n core_n vss vss nmos_lvt l=40n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N6 core_p core_n degenerate vss nmos_lvt l=40n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=1.9520e-06 pdej=1.9520e-06
R1 degenerate vss {35k * res_scale}
N7 core_p en vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N8 core_n en_b vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
R2 vdd start {500k * res_scale}
N9 start core_n vss vss nmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N10 core_p start start_stack vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N11 start_stack en vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N12 divider_top en_b vdd vdd pmos_lvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
R3 divider_top vhi {28k * res_scale}
R4 vhi divider_mid {7k * res_scale}
R5 divider_mid vlo {7k * res_scale}
R6 vlo vbias {8k * res_scale}
R7 vbias vss {20k * res_scale}
C1 vbias vss {1p * cap_scale}
C2 vlo vss {0.2p * cap_scale}
C3 vhi vss {0.2p * cap_scale}
C4 divider_mid vss {0.5p * cap_scale}
N13 shift_up core_p vdd vdd pmos_lvt l=40n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N14 vss divider_mid shift_up vdd pmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N15 shift_down core_n vss vss nmos_lvt l=40n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N16 vdd divider_mid shift_down vss nmos_slvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N17 vdd shift_up vmid vss nmos_slvt l=20n nfin=40 asej=3.6720e-14 adej=3.6720e-14 psej=4.8800e-06 pdej=4.8800e-06
N18 vss shift_down vmid vdd pmos_slvt l=20n nfin=40 asej=3.6720e-14 adej=3.6720e-14 psej=4.8800e-06 pdej=4.8800e-06
C5 shift_up vss {0.1p * cap_scale}
C6 shift_down vss {0.1p * cap_scale}
N19 shift_up en_b vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N20 shift_down en vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N21 ibias core_p vdd vdd pmos_lvt l=40n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
Cwire0 en_b 0 {0.15f * wire_scale}
Cwire1 core_n 0 {0.15f * wire_scale}
Cwire2 core_p 0 {0.15f * wire_scale}
Cwire3 degenerate 0 {0.15f * wire_scale}
Cwire4 start 0 {0.15f * wire_scale}
Cwire5 start_stack 0 {0.15f * wire_scale}
Cwire6 divider_top 0 {0.15f * wire_scale}
Cwire7 divider_mid 0 {0.15f * wire_scale}
Cwire8 shift_up 0 {0.15f * wire_scale}
Cwire9 shift_down 0 {0.15f * wire_scale}
.ends
