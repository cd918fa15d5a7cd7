v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=band0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=band1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=band2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=band3}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vbp}
C {opin.sym} -400 -240 0 0 {name=p9 lab=vbn}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
T {1 fin: static level} 30 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=band0_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
T {1 fin: static level} 430 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=band0_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
T {1 fin: static level} 830 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=band1_b}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=band1}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
T {1 fin: static level} 1230 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=band1_b}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=band1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {pfet.sym} 1600 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
T {1 fin: static level} 1630 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=band2_b}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=band2}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
C {nfet.sym} 2000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
T {1 fin: static level} 2030 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=band2_b}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=band2}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
T {1 fin: static level} 30 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=band3_b}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=band3}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
T {1 fin: static level} 430 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=band3_b}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=band3}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
C {pfet.sym} 800 200 0 0 {name=N9 model=pmos_lvt l=46n nfin=2}
T {2 fins at 46n: tracks the slvt tuning device over corners} 830 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=fixed}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=N10 model=nmos_lvt l=40n nfin=8}
T {8 fins: diode of the fixed current} 1230 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=fixed}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=fixed}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
C {nfet.sym} 1600 200 0 0 {name=N11 model=nmos_lvt l=40n nfin=8}
T {8 fins: copies the fixed current 1:1} 1630 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=sum}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=fixed}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vss}
C {nfet.sym} 2000 200 0 0 {name=N12 model=nmos_slvt l=32n nfin=1}
T {1 fin slvt at 32n: a band's span near 18% of f} 2030 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=sum}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=vctrl}
C {lab_pin.sym} 2020 230 0 1 {name=l47 lab=limit}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vss}
C {nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=40n nfin=5}
T {5 fins: caps the tuning current above the window} 30 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=limit}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=fixed}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
C {pfet.sym} 400 400 0 0 {name=N14 model=pmos_lvt l=40n nfin=40}
T {40 fins: diode, 2:1 into the fine stage} 430 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=sum}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=sum}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vdd}
C {pfet.sym} 800 400 0 0 {name=N15 model=pmos_lvt l=40n nfin=20}
T {20 fins: fine stage unit weight} 830 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=fine}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=sum}
C {lab_pin.sym} 820 430 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=vdd}
C {pfet.sym} 1200 400 0 0 {name=N16 model=pmos_lvt l=40n nfin=2}
T {2 fins: +10% for band0} 1230 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=fine}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=fine_gate0}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vdd}
C {pfet.sym} 1600 400 0 0 {name=N17 model=pmos_lvt l=40n nfin=4}
T {4 fins: +20% for band1} 1630 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=fine}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=fine_gate1}
C {lab_pin.sym} 1620 430 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=vdd}
C {nfet.sym} 2000 400 0 0 {name=N18 model=nmos_lvt l=40n nfin=40}
T {40 fins: diode, 2:1 into the middle stage} 2030 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=fine}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=fine}
C {lab_pin.sym} 2020 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=vss}
C {nfet.sym} 0 600 0 0 {name=N19 model=nmos_lvt l=40n nfin=20}
T {20 fins: middle stage unit weight} 30 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=middle}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=fine}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
C {nfet.sym} 400 600 0 0 {name=N20 model=nmos_lvt l=40n nfin=9}
T {9 fins: x1.45 for band2} 430 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=middle}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=middle_gate}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vss}
C {pfet.sym} 800 600 0 0 {name=N21 model=pmos_lvt l=40n nfin=30}
T {30 fins: diode, sets the overall scale} 830 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=middle}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=middle}
C {lab_pin.sym} 820 630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1200 600 0 0 {name=N22 model=pmos_lvt l=40n nfin=20}
T {20 fins: coarse stage unit weight} 1230 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=middle}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vdd}
C {pfet.sym} 1600 600 0 0 {name=N23 model=pmos_lvt l=40n nfin=21}
T {21 fins: x2.05 for band3} 1630 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=vbn}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=coarse_gate}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=vdd}
C {nfet.sym} 2000 600 0 0 {name=N24 model=nmos_lvt l=40n nfin=8}
T {8 fins: 1/16 of the ring's footers} 2030 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=vbn}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 2020 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=vss}
C {nfet.sym} 0 800 0 0 {name=N25 model=nmos_lvt l=40n nfin=8}
T {8 fins: 1:1 copy for the headers} 30 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=vbp}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
C {pfet.sym} 400 800 0 0 {name=N26 model=pmos_lvt l=40n nfin=8}
T {8 fins: 1/16 of the ring's headers} 430 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=vbp}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 420 830 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=vdd}
C {nfet.sym} 800 800 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 830 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=sum}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=band0}
C {lab_pin.sym} 820 830 0 1 {name=l107 lab=fine_gate0}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=vss}
C {pfet.sym} 1200 800 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 1230 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=sum}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=band0_b}
C {lab_pin.sym} 1220 830 0 1 {name=l111 lab=fine_gate0}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=vdd}
C {nfet.sym} 1600 800 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 1630 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 770 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=band0_b}
C {lab_pin.sym} 1620 830 0 1 {name=l115 lab=fine_gate0}
C {lab_pin.sym} 1620 800 0 1 {name=l116 lab=vss}
C {pfet.sym} 2000 800 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 2030 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 770 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=band0}
C {lab_pin.sym} 2020 830 0 1 {name=l119 lab=fine_gate0}
C {lab_pin.sym} 2020 800 0 1 {name=l120 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 30 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=sum}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=band1}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=fine_gate1}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
C {pfet.sym} 400 1000 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 430 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=sum}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=band1_b}
C {lab_pin.sym} 420 1030 0 1 {name=l127 lab=fine_gate1}
C {lab_pin.sym} 420 1000 0 1 {name=l128 lab=vdd}
C {nfet.sym} 800 1000 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 830 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=band1_b}
C {lab_pin.sym} 820 1030 0 1 {name=l131 lab=fine_gate1}
C {lab_pin.sym} 820 1000 0 1 {name=l132 lab=vss}
C {pfet.sym} 1200 1000 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 1230 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=band1}
C {lab_pin.sym} 1220 1030 0 1 {name=l135 lab=fine_gate1}
C {lab_pin.sym} 1220 1000 0 1 {name=l136 lab=vdd}
C {nfet.sym} 1600 1000 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 1630 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 970 0 1 {name=l137 lab=fine}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=band2}
C {lab_pin.sym} 1620 1030 0 1 {name=l139 lab=middle_gate}
C {lab_pin.sym} 1620 1000 0 1 {name=l140 lab=vss}
C {pfet.sym} 2000 1000 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 2030 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 970 0 1 {name=l141 lab=fine}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=band2_b}
C {lab_pin.sym} 2020 1030 0 1 {name=l143 lab=middle_gate}
C {lab_pin.sym} 2020 1000 0 1 {name=l144 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 30 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=band2_b}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=middle_gate}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vss}
C {pfet.sym} 400 1200 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 430 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=band2}
C {lab_pin.sym} 420 1230 0 1 {name=l151 lab=middle_gate}
C {lab_pin.sym} 420 1200 0 1 {name=l152 lab=vdd}
C {nfet.sym} 800 1200 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 830 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 1 {name=l153 lab=middle}
C {lab_pin.sym} 780 1200 0 0 {name=l154 lab=band3}
C {lab_pin.sym} 820 1230 0 1 {name=l155 lab=coarse_gate}
C {lab_pin.sym} 820 1200 0 1 {name=l156 lab=vss}
C {pfet.sym} 1200 1200 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 1230 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l157 lab=middle}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 lab=band3_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l159 lab=coarse_gate}
C {lab_pin.sym} 1220 1200 0 1 {name=l160 lab=vdd}
C {nfet.sym} 1600 1200 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 1630 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l162 lab=band3_b}
C {lab_pin.sym} 1620 1230 0 1 {name=l163 lab=coarse_gate}
C {lab_pin.sym} 1620 1200 0 1 {name=l164 lab=vss}
C {pfet.sym} 2000 1200 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
T {1 fin: carries no current} 2030 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1170 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 lab=band3}
C {lab_pin.sym} 2020 1230 0 1 {name=l167 lab=coarse_gate}
C {lab_pin.sym} 2020 1200 0 1 {name=l168 lab=vdd}
C {cap.sym} 0 1400 0 0 {name=C1 value=2p}
T {2 pF: filters the fixed current's noise above 8 MHz} 30 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1370 0 1 {name=l169 lab=fixed}
C {lab_pin.sym} 0 1430 0 1 {name=l170 lab=vss}
