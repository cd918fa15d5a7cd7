* div_ctrl as netlisted by cells/netlist.py from its drawing at commit ecfcfc5, before it was redrawn
.subckt div_ctrl vdd vss clk rst n4 mo1 mob1 mo3 clk0 rs rsb mb2 fb
*.PININFO vdd:B vss:B clk:I rst:I n4:I mo1:I mob1:I mo3:I clk0:O rs:O rsb:O mb2:O fb:O
N1 gate clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N2 gate run vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N3 gate clk gn vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N4 gn run vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N5 clk0 gate vdd vdd pmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N6 clk0 gate vss vss nmos_lvt l=20n nfin=4 asej=3.6720e-15 adej=3.6720e-15 psej=4.8800e-07 pdej=4.8800e-07
N7 clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N8 clkb clk vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N9 delay1 clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N10 delay1 clk vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N11 delay2 delay1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N12 delay2 delay1 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N13 delay3 delay2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N14 delay3 delay2 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N15 delay4 delay3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N16 delay4 delay3 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N17 delay5 delay4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N18 delay5 delay4 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N19 delay6 delay5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N20 delay6 delay5 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N21 delay7 delay6 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N22 delay7 delay6 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N23 delay8 delay7 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N24 delay8 delay7 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N25 late delay10 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N26 late delay10 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N27 xa_p rst vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N28 xa late xa_p vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N29 xa rst vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N30 ya late vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N31 ya xa ya_e vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N32 ya_e late vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N33 go ya vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N34 go late a_o vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N35 a_o ya vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N36 xb_p go vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N37 xb clkb xb_p vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N38 xb go vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N39 yb clkb vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N40 yb xb yb_e vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N41 yb_e clkb vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N42 hold yb vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N43 hold clkb b_o vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N44 b_o yb vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N45 run hold vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N46 run hold vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N47 rs run vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N48 rs run vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N49 rsb rs vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N50 rsb rs vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N51 n4b n4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N52 n4b n4 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N53 ex mo3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N54 mb2 n4b ex vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N55 mb2 mo3 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N56 mb2 n4b vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N57 set_p mob1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N58 armed_b armed set_p vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N59 armed_b mob1 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N60 armed_b armed vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N61 clear_p rs vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N62 armed armed_b clear_p vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N63 armed rs vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N64 armed armed_b vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N65 xf_p clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N66 xf mo1 xf_p vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N67 xf armed xf_p vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N68 xf mo1 xf_n vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N69 xf_n armed vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N70 yf clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N71 yf xf yf_e vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N72 yf_e clk vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N73 fbq yf vdd vdd pmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N74 fbq clk fbq_o vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N75 fbq_o yf vss vss nmos_lvt l=20n nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=2.4400e-07 pdej=2.4400e-07
N76 fb fbq vdd vdd pmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N77 fb fbq vss vss nmos_lvt l=20n nfin=3 asej=2.7540e-15 adej=2.7540e-15 psej=3.6600e-07 pdej=3.6600e-07
N78 delay9 delay8 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N79 delay9 delay8 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N80 delay10 delay9 vdd vdd pmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
N81 delay10 delay9 vss vss nmos_lvt l=20n nfin=1 asej=9.1800e-16 adej=9.1800e-16 psej=1.2200e-07 pdej=1.2200e-07
Cwire0 gate 0 {0.15f * wire_scale}
Cwire1 run 0 {0.15f * wire_scale}
Cwire2 gn 0 {0.15f * wire_scale}
Cwire3 clkb 0 {0.15f * wire_scale}
Cwire4 delay1 0 {0.15f * wire_scale}
Cwire5 delay2 0 {0.15f * wire_scale}
Cwire6 delay3 0 {0.15f * wire_scale}
Cwire7 delay4 0 {0.15f * wire_scale}
Cwire8 delay5 0 {0.15f * wire_scale}
Cwire9 delay6 0 {0.15f * wire_scale}
Cwire10 delay7 0 {0.15f * wire_scale}
Cwire11 delay8 0 {0.15f * wire_scale}
Cwire12 late 0 {0.15f * wire_scale}
Cwire13 delay10 0 {0.15f * wire_scale}
Cwire14 xa_p 0 {0.15f * wire_scale}
Cwire15 xa 0 {0.15f * wire_scale}
Cwire16 ya 0 {0.15f * wire_scale}
Cwire17 ya_e 0 {0.15f * wire_scale}
Cwire18 go 0 {0.15f * wire_scale}
Cwire19 a_o 0 {0.15f * wire_scale}
Cwire20 xb_p 0 {0.15f * wire_scale}
Cwire21 xb 0 {0.15f * wire_scale}
Cwire22 yb 0 {0.15f * wire_scale}
Cwire23 yb_e 0 {0.15f * wire_scale}
Cwire24 hold 0 {0.15f * wire_scale}
Cwire25 b_o 0 {0.15f * wire_scale}
Cwire26 n4b 0 {0.15f * wire_scale}
Cwire27 ex 0 {0.15f * wire_scale}
Cwire28 set_p 0 {0.15f * wire_scale}
Cwire29 armed_b 0 {0.15f * wire_scale}
Cwire30 armed 0 {0.15f * wire_scale}
Cwire31 clear_p 0 {0.15f * wire_scale}
Cwire32 xf_p 0 {0.15f * wire_scale}
Cwire33 xf 0 {0.15f * wire_scale}
Cwire34 xf_n 0 {0.15f * wire_scale}
Cwire35 yf 0 {0.15f * wire_scale}
Cwire36 yf_e 0 {0.15f * wire_scale}
Cwire37 fbq 0 {0.15f * wire_scale}
Cwire38 fbq_o 0 {0.15f * wire_scale}
Cwire39 delay9 0 {0.15f * wire_scale}
.ends
