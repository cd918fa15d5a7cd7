* loop_filter as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt loop_filter vdd vss vctrl c1 vmid hold fll_en
*.PININFO vdd:B vss:B vctrl:B c1:B vmid:B hold:I fll_en:I
R1 vctrl c1 {9k * res_scale}
C1 c1 vss {22p * cap_scale}
C2 vctrl vss {0.9p * cap_scale}
N1 hold_b hold vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N2 hold_b hold vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N3 fll_en_b fll_en vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N4 fll_en_b fll_en vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N5 vmid hold c1 vss nmos_slvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=7.8080e-06 pdej=7.8080e-06
N6 vmid hold_b c1 vdd pmos_slvt l=20n nfin=64 asej=5.8752e-14 adej=5.8752e-14 psej=7.8080e-06 pdej=7.8080e-06
N7 vmid hold vctrl vss nmos_slvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
N8 vmid hold_b vctrl vdd pmos_slvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
N9 vctrl fll_en c1 vss nmos_slvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
N10 vctrl fll_en_b c1 vdd pmos_slvt l=20n nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=9.7600e-07 pdej=9.7600e-07
Cwire0 hold_b 0 {0.15f * wire_scale}
Cwire1 fll_en_b 0 {0.15f * wire_scale}
.ends
