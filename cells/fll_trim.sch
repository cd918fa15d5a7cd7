v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -940 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -940 -390 0 0 {name=p2 lab=vss}
C {ipin.sym} -960 -215 0 0 {name=p3 lab=trim_en}
C {ipin.sym} -660 60 0 0 {name=p4 lab=ref_half}
C {ipin.sym} -660 -260 0 0 {name=p5 lab=fb_half}
C {opin.sym} -400 -120 0 0 {name=p6 lab=fb_select}
C {iopin.sym} -240 -300 0 0 {name=p7 lab=ref_cap}
C {iopin.sym} -240 200 0 0 {name=p8 lab=fb_cap}
C {lab_pin.sym} -940 -420 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -940 -390 0 1 {name=l2 lab=vss}
T {clock select: the feedback converter takes ref/2 while trim_en is high} -960 -500 0 0 0.15 0.15 {}
C {pfet.sym} -880 -260 2 1 {name=N1 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -880 -170 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -860 -290 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -860 -260 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -860 -140 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -860 -170 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -800 -215 0 1 {name=l7 lab=trim_en_b}
T {1 fin: drives four switch gates} -850 -300 0 0 0.15 0.15 {}
C {nfet.sym} -620 -200 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} -500 -200 2 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} -620 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} -500 0 2 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -640 -200 0 0 {name=l8 lab=trim_en_b}
C {lab_pin.sym} -480 -200 0 1 {name=l9 lab=trim_en}
C {lab_pin.sym} -640 0 0 0 {name=l10 lab=trim_en}
C {lab_pin.sym} -480 0 0 1 {name=l11 lab=trim_en_b}
C {lab_pin.sym} -600 -200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -520 -200 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -600 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -520 0 0 0 {name=l15 lab=vdd}
T {2 fins: a 4 ns half period passes in well under 50 ps} -640 -320 0 0 0.15 0.15 {}
N -860 -230 -860 -200 {}
N -900 -260 -900 -215 {}
N -900 -215 -900 -170 {}
N -960 -215 -900 -215 {}
N -860 -215 -800 -215 {}
N -600 -230 -520 -230 {}
N -600 -170 -520 -170 {}
N -600 -30 -520 -30 {}
N -600 30 -520 30 {}
N -560 -170 -560 -30 {}
N -660 -260 -600 -260 {}
N -600 -260 -600 -230 {}
N -660 60 -600 60 {}
N -600 60 -600 30 {}
N -560 -120 -400 -120 {}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=trim0}
C {pfet.sym} -140 -90 2 1 {name=N7 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -140 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -120 -120 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -120 -90 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -120 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -120 0 0 1 {name=l103 lab=vss}
C {nfet.sym} 0 -200 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 0 100 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 100 -20 0 0 {name=C1 value=0.41f}
C {nfet.sym} 240 -200 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 240 100 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -200 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 100 10 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 60 -50 0 1 {name=l107 lab=bit0}
C {lab_pin.sym} -60 20 0 1 {name=l108 lab=trim0_b}
C {lab_pin.sym} 260 -200 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 260 100 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l111 lab=trim0_b}
C {lab_pin.sym} 220 100 0 0 {name=l112 lab=trim0}
C {lab_pin.sym} 300 -50 0 1 {name=l113 lab=dummy0}
N -200 -200 -160 -200 {}
N -160 -200 -20 -200 {}
N -160 -200 -160 -90 {}
N -160 -90 -160 0 {}
N -120 -60 -120 -30 {}
N -120 -45 -60 -45 {}
N -60 -45 -60 100 {}
N -60 100 -20 100 {}
N 20 -230 20 -300 {}
N 20 -170 20 70 {}
N 20 -50 100 -50 {}
N 20 130 20 200 {}
N 260 -230 260 -300 {}
N 260 -170 260 70 {}
N 260 -50 300 -50 {}
N 260 130 260 200 {}
C {ipin.sym} 280 -200 0 0 {name=p10 lab=trim1}
C {pfet.sym} 340 -90 2 1 {name=N13 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 340 0 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 360 -120 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 360 -90 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 360 30 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l117 lab=vss}
C {nfet.sym} 480 -200 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 480 100 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 580 -20 0 0 {name=C2 value=0.82f}
C {nfet.sym} 720 -200 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 720 100 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 -200 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 500 100 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 580 10 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 540 -50 0 1 {name=l121 lab=bit1}
C {lab_pin.sym} 420 20 0 1 {name=l122 lab=trim1_b}
C {lab_pin.sym} 740 -200 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 700 -200 0 0 {name=l125 lab=trim1_b}
C {lab_pin.sym} 700 100 0 0 {name=l126 lab=trim1}
C {lab_pin.sym} 780 -50 0 1 {name=l127 lab=dummy1}
N 280 -200 320 -200 {}
N 320 -200 460 -200 {}
N 320 -200 320 -90 {}
N 320 -90 320 0 {}
N 360 -60 360 -30 {}
N 360 -45 420 -45 {}
N 420 -45 420 100 {}
N 420 100 460 100 {}
N 500 -230 500 -300 {}
N 500 -170 500 70 {}
N 500 -50 580 -50 {}
N 500 130 500 200 {}
N 740 -230 740 -300 {}
N 740 -170 740 70 {}
N 740 -50 780 -50 {}
N 740 130 740 200 {}
C {ipin.sym} 760 -200 0 0 {name=p11 lab=trim2}
C {pfet.sym} 820 -90 2 1 {name=N19 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 820 0 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 840 -120 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 840 -90 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 840 30 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l131 lab=vss}
C {nfet.sym} 960 -200 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 960 100 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 1060 -20 0 0 {name=C3 value=1.64f}
C {nfet.sym} 1200 -200 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1200 100 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 -200 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 980 100 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1060 10 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1020 -50 0 1 {name=l135 lab=bit2}
C {lab_pin.sym} 900 20 0 1 {name=l136 lab=trim2_b}
C {lab_pin.sym} 1220 -200 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1180 -200 0 0 {name=l139 lab=trim2_b}
C {lab_pin.sym} 1180 100 0 0 {name=l140 lab=trim2}
C {lab_pin.sym} 1260 -50 0 1 {name=l141 lab=dummy2}
N 760 -200 800 -200 {}
N 800 -200 940 -200 {}
N 800 -200 800 -90 {}
N 800 -90 800 0 {}
N 840 -60 840 -30 {}
N 840 -45 900 -45 {}
N 900 -45 900 100 {}
N 900 100 940 100 {}
N 980 -230 980 -300 {}
N 980 -170 980 70 {}
N 980 -50 1060 -50 {}
N 980 130 980 200 {}
N 1220 -230 1220 -300 {}
N 1220 -170 1220 70 {}
N 1220 -50 1260 -50 {}
N 1220 130 1220 200 {}
C {ipin.sym} 1240 -200 0 0 {name=p12 lab=trim3}
C {pfet.sym} 1300 -90 2 1 {name=N25 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1300 0 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 -120 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1320 -90 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l145 lab=vss}
C {nfet.sym} 1440 -200 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1440 100 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 1540 -20 0 0 {name=C4 value=3.28f}
C {nfet.sym} 1680 -200 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1680 100 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 -200 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1460 100 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1540 10 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1500 -50 0 1 {name=l149 lab=bit3}
C {lab_pin.sym} 1380 20 0 1 {name=l150 lab=trim3_b}
C {lab_pin.sym} 1700 -200 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1700 100 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1660 -200 0 0 {name=l153 lab=trim3_b}
C {lab_pin.sym} 1660 100 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 1740 -50 0 1 {name=l155 lab=dummy3}
N 1240 -200 1280 -200 {}
N 1280 -200 1420 -200 {}
N 1280 -200 1280 -90 {}
N 1280 -90 1280 0 {}
N 1320 -60 1320 -30 {}
N 1320 -45 1380 -45 {}
N 1380 -45 1380 100 {}
N 1380 100 1420 100 {}
N 1460 -230 1460 -300 {}
N 1460 -170 1460 70 {}
N 1460 -50 1540 -50 {}
N 1460 130 1460 200 {}
N 1700 -230 1700 -300 {}
N 1700 -170 1700 70 {}
N 1700 -50 1740 -50 {}
N 1700 130 1700 200 {}
C {ipin.sym} 1720 -200 0 0 {name=p13 lab=trim4}
C {pfet.sym} 1780 -90 2 1 {name=N31 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1780 0 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1800 -120 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 1800 -90 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1800 30 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1800 0 0 1 {name=l159 lab=vss}
C {nfet.sym} 1920 -200 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1920 100 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 2020 -20 0 0 {name=C5 value=6.56f}
C {nfet.sym} 2160 -200 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 2160 100 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 -200 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1940 100 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2020 10 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1980 -50 0 1 {name=l163 lab=bit4}
C {lab_pin.sym} 1860 20 0 1 {name=l164 lab=trim4_b}
C {lab_pin.sym} 2180 -200 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 2180 100 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 2140 -200 0 0 {name=l167 lab=trim4_b}
C {lab_pin.sym} 2140 100 0 0 {name=l168 lab=trim4}
C {lab_pin.sym} 2220 -50 0 1 {name=l169 lab=dummy4}
N 1720 -200 1760 -200 {}
N 1760 -200 1900 -200 {}
N 1760 -200 1760 -90 {}
N 1760 -90 1760 0 {}
N 1800 -60 1800 -30 {}
N 1800 -45 1860 -45 {}
N 1860 -45 1860 100 {}
N 1860 100 1900 100 {}
N 1940 -230 1940 -300 {}
N 1940 -170 1940 70 {}
N 1940 -50 2020 -50 {}
N 1940 130 1940 200 {}
N 2180 -230 2180 -300 {}
N 2180 -170 2180 70 {}
N 2180 -50 2220 -50 {}
N 2180 130 2180 200 {}
C {ipin.sym} 2200 -200 0 0 {name=p14 lab=trim5}
C {pfet.sym} 2260 -90 2 1 {name=N37 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 2260 0 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2280 -120 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 2280 -90 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2280 30 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 2280 0 0 1 {name=l173 lab=vss}
C {nfet.sym} 2400 -200 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 2400 100 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 2500 -20 0 0 {name=C6 value=13.12f}
C {nfet.sym} 2640 -200 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 2640 100 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 -200 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2500 10 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 2460 -50 0 1 {name=l177 lab=bit5}
C {lab_pin.sym} 2340 20 0 1 {name=l178 lab=trim5_b}
C {lab_pin.sym} 2660 -200 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2660 100 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 2620 -200 0 0 {name=l181 lab=trim5_b}
C {lab_pin.sym} 2620 100 0 0 {name=l182 lab=trim5}
C {lab_pin.sym} 2700 -50 0 1 {name=l183 lab=dummy5}
N 2200 -200 2240 -200 {}
N 2240 -200 2380 -200 {}
N 2240 -200 2240 -90 {}
N 2240 -90 2240 0 {}
N 2280 -60 2280 -30 {}
N 2280 -45 2340 -45 {}
N 2340 -45 2340 100 {}
N 2340 100 2380 100 {}
N 2420 -230 2420 -300 {}
N 2420 -170 2420 70 {}
N 2420 -50 2500 -50 {}
N 2420 130 2420 200 {}
N 2660 -230 2660 -300 {}
N 2660 -170 2660 70 {}
N 2660 -50 2700 -50 {}
N 2660 130 2660 200 {}
C {ipin.sym} 2680 -200 0 0 {name=p15 lab=trim6}
C {pfet.sym} 2740 -90 2 1 {name=N43 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 2740 0 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2760 -120 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 2760 -90 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2760 30 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 2760 0 0 1 {name=l187 lab=vss}
C {nfet.sym} 2880 -200 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 2880 100 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 2980 -20 0 0 {name=C7 value=26.24f}
C {nfet.sym} 3120 -200 0 0 {name=N47 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 3120 100 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2900 -200 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 2900 100 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2980 10 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 2940 -50 0 1 {name=l191 lab=bit6}
C {lab_pin.sym} 2820 20 0 1 {name=l192 lab=trim6_b}
C {lab_pin.sym} 3140 -200 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 3140 100 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 3100 -200 0 0 {name=l195 lab=trim6_b}
C {lab_pin.sym} 3100 100 0 0 {name=l196 lab=trim6}
C {lab_pin.sym} 3180 -50 0 1 {name=l197 lab=dummy6}
N 2680 -200 2720 -200 {}
N 2720 -200 2860 -200 {}
N 2720 -200 2720 -90 {}
N 2720 -90 2720 0 {}
N 2760 -60 2760 -30 {}
N 2760 -45 2820 -45 {}
N 2820 -45 2820 100 {}
N 2820 100 2860 100 {}
N 2900 -230 2900 -300 {}
N 2900 -170 2900 70 {}
N 2900 -50 2980 -50 {}
N 2900 130 2900 200 {}
N 3140 -230 3140 -300 {}
N 3140 -170 3140 70 {}
N 3140 -50 3180 -50 {}
N 3140 130 3140 200 {}
C {ipin.sym} 3160 -200 0 0 {name=p16 lab=trim7}
C {pfet.sym} 3220 -90 2 1 {name=N49 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 3220 0 0 0 {name=N50 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 -120 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 3240 -90 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 3240 30 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 3240 0 0 1 {name=l201 lab=vss}
C {nfet.sym} 3360 -200 0 0 {name=N51 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 3360 100 0 0 {name=N52 model=nmos_lvt l=20n nfin=2}
C {cap.sym} 3460 -20 0 0 {name=C8 value=52.48f}
C {nfet.sym} 3600 -200 0 0 {name=N53 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 3600 100 0 0 {name=N54 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3380 -200 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 3380 100 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3460 10 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 3420 -50 0 1 {name=l205 lab=bit7}
C {lab_pin.sym} 3300 20 0 1 {name=l206 lab=trim7_b}
C {lab_pin.sym} 3620 -200 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 3620 100 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 3580 -200 0 0 {name=l209 lab=trim7_b}
C {lab_pin.sym} 3580 100 0 0 {name=l210 lab=trim7}
C {lab_pin.sym} 3660 -50 0 1 {name=l211 lab=dummy7}
N 3160 -200 3200 -200 {}
N 3200 -200 3340 -200 {}
N 3200 -200 3200 -90 {}
N 3200 -90 3200 0 {}
N 3240 -60 3240 -30 {}
N 3240 -45 3300 -45 {}
N 3300 -45 3300 100 {}
N 3300 100 3340 100 {}
N 3380 -230 3380 -300 {}
N 3380 -170 3380 70 {}
N 3380 -50 3460 -50 {}
N 3380 130 3380 200 {}
N 3620 -230 3620 -300 {}
N 3620 -170 3620 70 {}
N 3620 -50 3660 -50 {}
N 3620 130 3620 200 {}
C {cap.sym} 3820 -270 0 0 {name=C9 value=70f}
C {cap.sym} 3820 230 0 0 {name=C10 value=70f}
C {lab_pin.sym} 3820 -240 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 3820 260 0 1 {name=l213 lab=vss}
N -240 -300 3820 -300 {}
N -240 200 3820 200 {}
T {0.41 fF: one step, about 0.1% of lock error at tt and under 0.16% at ff} 110 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants at ss} 30 -240 0 0 0.15 0.15 {}
T {dummy: the same switches driven the other way, so their junctions and wire cancel and a step is its capacitor alone} 270 -240 0 0 0.15 0.15 {}
T {0.82 fF: 2 steps} 590 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants at ss} 510 -240 0 0 0.15 0.15 {}
T {dummy with the same 1-fin switches} 750 -240 0 0 0.15 0.15 {}
T {1.64 fF: 4 steps} 1070 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants at ss} 990 -240 0 0 0.15 0.15 {}
T {dummy with the same 1-fin switches} 1230 -240 0 0 0.15 0.15 {}
T {3.28 fF: 8 steps} 1550 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants at ss} 1470 -240 0 0 0.15 0.15 {}
T {dummy with the same 1-fin switches} 1710 -240 0 0 0.15 0.15 {}
T {6.56 fF: 16 steps} 2030 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants at ss} 1950 -240 0 0 0.15 0.15 {}
T {dummy with the same 1-fin switches} 2190 -240 0 0 0.15 0.15 {}
T {13.12 fF: 32 steps} 2510 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants at ss} 2430 -240 0 0 0.15 0.15 {}
T {dummy with the same 1-fin switches} 2670 -240 0 0 0.15 0.15 {}
T {26.24 fF: 64 steps} 2990 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants at ss} 2910 -240 0 0 0.15 0.15 {}
T {dummy with the same 1-fin switches} 3150 -240 0 0 0.15 0.15 {}
T {52.48 fF: 128 steps} 3470 20 0 0 0.15 0.15 {}
T {2 fins: settles in 10 time constants at ss} 3390 -240 0 0 0.15 0.15 {}
T {dummy with the same 2-fin switches} 3630 -240 0 0 0.15 0.15 {}
T {70 fF a side: with 277 fF in the converter and half the bank, about 400 fF} 3840 -330 0 0 0.15 0.15 {}
