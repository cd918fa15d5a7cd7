v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=band0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=band2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=band3}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=en}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=vref}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vctrl}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=2}
T {2 fins: 1 uA a fin like the tails} 30 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail_bias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tail_bias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {res.sym} 300 0 0 0 {name=R1 value=200k}
T {2 uA into the tail diode} 330 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=tail_bias}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
C {pfet.sym} 600 0 0 0 {name=N2 model=pmos_lvt l=40n nfin=2}
T {2 fins: 2 uA tail} 630 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=set_tail}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=tail_bias}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vdd}
C {pfet.sym} 900 0 0 0 {name=N3 model=pmos_slvt l=40n nfin=4}
T {4 fins: low threshold for a 0.2 V input} 930 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=set_mirror}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=set}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=set_tail}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_slvt l=40n nfin=4}
T {4 fins: low threshold for a 0.2 V input} 1230 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=set_gate}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vref}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=set_tail}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vdd}
C {nfet.sym} 1500 0 0 0 {name=N5 model=nmos_lvt l=40n nfin=1}
T {1 fin: same density as the set device} 1530 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=set_mirror}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=set_mirror}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {nfet.sym} 0 240 0 0 {name=N6 model=nmos_lvt l=40n nfin=1}
T {1 fin: same density as the set device} 30 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=set_gate}
C {lab_pin.sym} -20 240 0 0 {name=l24 lab=set_mirror}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l26 lab=vss}
C {cap.sym} 300 240 0 0 {name=C1 value=1p}
T {dominant pole of the set loop} 330 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 210 0 0 {name=l27 lab=set_gate}
C {lab_pin.sym} 300 270 0 0 {name=l28 lab=vss}
C {nfet.sym} 600 240 0 0 {name=N7 model=nmos_lvt l=40n nfin=5}
T {5 fins: 1 uA a fin} 630 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 210 0 0 {name=l29 lab=set}
C {lab_pin.sym} 580 240 0 0 {name=l30 lab=set_gate}
C {lab_pin.sym} 620 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l32 lab=vss}
C {res.sym} 900 240 0 0 {name=R2 value=106k}
T {4.7 uA with 0.5 V across it} 930 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 900 270 0 0 {name=l34 lab=set}
C {nfet.sym} 1200 240 0 0 {name=N8 model=nmos_lvt l=40n nfin=5}
T {5 fins: copies the set current} 1230 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 210 0 0 {name=l35 lab=source_bias}
C {lab_pin.sym} 1180 240 0 0 {name=l36 lab=set_gate}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l38 lab=vss}
C {pfet.sym} 1500 240 0 0 {name=N9 model=pmos_lvt l=40n nfin=14}
T {14 fins: 0.36 uA a fin like the sources} 1530 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 210 0 0 {name=l39 lab=source_bias}
C {lab_pin.sym} 1480 240 0 0 {name=l40 lab=source_bias}
C {lab_pin.sym} 1520 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1520 240 0 0 {name=l42 lab=vdd}
C {cap.sym} 0 480 0 0 {name=C2 value=1p}
T {holds the source gates against switching} 30 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 450 0 0 {name=l43 lab=source_bias}
C {lab_pin.sym} 0 510 0 0 {name=l44 lab=vdd}
C {pfet.sym} 300 480 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 330 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 450 0 0 {name=l45 lab=band0_b}
C {lab_pin.sym} 280 480 0 0 {name=l46 lab=band0}
C {lab_pin.sym} 320 510 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 480 0 0 {name=l48 lab=vdd}
C {nfet.sym} 600 480 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 630 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 450 0 0 {name=l49 lab=band0_b}
C {lab_pin.sym} 580 480 0 0 {name=l50 lab=band0}
C {lab_pin.sym} 620 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l52 lab=vss}
C {nfet.sym} 900 480 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
T {1 fin: static band switch} 930 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 450 0 0 {name=l53 lab=source_bias}
C {lab_pin.sym} 880 480 0 0 {name=l54 lab=band0}
C {lab_pin.sym} 920 510 0 0 {name=l55 lab=source_gate0}
C {lab_pin.sym} 920 480 0 0 {name=l56 lab=vss}
C {pfet.sym} 1200 480 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
T {1 fin: static band switch} 1230 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 450 0 0 {name=l57 lab=source_bias}
C {lab_pin.sym} 1180 480 0 0 {name=l58 lab=band0_b}
C {lab_pin.sym} 1220 510 0 0 {name=l59 lab=source_gate0}
C {lab_pin.sym} 1220 480 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1500 480 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
T {1 fin: parks an unused segment} 1530 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 450 0 0 {name=l61 lab=source_gate0}
C {lab_pin.sym} 1480 480 0 0 {name=l62 lab=band0}
C {lab_pin.sym} 1520 510 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 480 0 0 {name=l64 lab=vdd}
C {pfet.sym} 0 720 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 30 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 690 0 0 {name=l65 lab=band1_b}
C {lab_pin.sym} -20 720 0 0 {name=l66 lab=band1}
C {lab_pin.sym} 20 750 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l68 lab=vdd}
C {nfet.sym} 300 720 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 330 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 690 0 0 {name=l69 lab=band1_b}
C {lab_pin.sym} 280 720 0 0 {name=l70 lab=band1}
C {lab_pin.sym} 320 750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 720 0 0 {name=l72 lab=vss}
C {nfet.sym} 600 720 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
T {1 fin: static band switch} 630 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 690 0 0 {name=l73 lab=source_bias}
C {lab_pin.sym} 580 720 0 0 {name=l74 lab=band1}
C {lab_pin.sym} 620 750 0 0 {name=l75 lab=source_gate1}
C {lab_pin.sym} 620 720 0 0 {name=l76 lab=vss}
C {pfet.sym} 900 720 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
T {1 fin: static band switch} 930 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 690 0 0 {name=l77 lab=source_bias}
C {lab_pin.sym} 880 720 0 0 {name=l78 lab=band1_b}
C {lab_pin.sym} 920 750 0 0 {name=l79 lab=source_gate1}
C {lab_pin.sym} 920 720 0 0 {name=l80 lab=vdd}
C {pfet.sym} 1200 720 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
T {1 fin: parks an unused segment} 1230 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 690 0 0 {name=l81 lab=source_gate1}
C {lab_pin.sym} 1180 720 0 0 {name=l82 lab=band1}
C {lab_pin.sym} 1220 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=l84 lab=vdd}
C {pfet.sym} 1500 720 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1530 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 690 0 0 {name=l85 lab=band2_b}
C {lab_pin.sym} 1480 720 0 0 {name=l86 lab=band2}
C {lab_pin.sym} 1520 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 720 0 0 {name=l88 lab=vdd}
C {nfet.sym} 0 960 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 30 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 930 0 0 {name=l89 lab=band2_b}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=band2}
C {lab_pin.sym} 20 990 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l92 lab=vss}
C {nfet.sym} 300 960 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
T {1 fin: static band switch} 330 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 930 0 0 {name=l93 lab=source_bias}
C {lab_pin.sym} 280 960 0 0 {name=l94 lab=band2}
C {lab_pin.sym} 320 990 0 0 {name=l95 lab=source_gate2}
C {lab_pin.sym} 320 960 0 0 {name=l96 lab=vss}
C {pfet.sym} 600 960 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
T {1 fin: static band switch} 630 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 930 0 0 {name=l97 lab=source_bias}
C {lab_pin.sym} 580 960 0 0 {name=l98 lab=band2_b}
C {lab_pin.sym} 620 990 0 0 {name=l99 lab=source_gate2}
C {lab_pin.sym} 620 960 0 0 {name=l100 lab=vdd}
C {pfet.sym} 900 960 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
T {1 fin: parks an unused segment} 930 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 930 0 0 {name=l101 lab=source_gate2}
C {lab_pin.sym} 880 960 0 0 {name=l102 lab=band2}
C {lab_pin.sym} 920 990 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 920 960 0 0 {name=l104 lab=vdd}
C {pfet.sym} 1200 960 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1230 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 930 0 0 {name=l105 lab=band3_b}
C {lab_pin.sym} 1180 960 0 0 {name=l106 lab=band3}
C {lab_pin.sym} 1220 990 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 960 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1500 960 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1530 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 930 0 0 {name=l109 lab=band3_b}
C {lab_pin.sym} 1480 960 0 0 {name=l110 lab=band3}
C {lab_pin.sym} 1520 990 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 960 0 0 {name=l112 lab=vss}
C {nfet.sym} 0 1200 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
T {1 fin: static band switch} 30 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=source_bias}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=band3}
C {lab_pin.sym} 20 1230 0 0 {name=l115 lab=source_gate3}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=vss}
C {pfet.sym} 300 1200 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
T {1 fin: static band switch} 330 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1170 0 0 {name=l117 lab=source_bias}
C {lab_pin.sym} 280 1200 0 0 {name=l118 lab=band3_b}
C {lab_pin.sym} 320 1230 0 0 {name=l119 lab=source_gate3}
C {lab_pin.sym} 320 1200 0 0 {name=l120 lab=vdd}
C {pfet.sym} 600 1200 0 0 {name=N29 model=pmos_lvt l=20n nfin=1}
T {1 fin: parks an unused segment} 630 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 0 {name=l121 lab=source_gate3}
C {lab_pin.sym} 580 1200 0 0 {name=l122 lab=band3}
C {lab_pin.sym} 620 1230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l124 lab=vdd}
C {pfet.sym} 900 1200 0 0 {name=N30 model=pmos_lvt l=40n nfin=39}
T {39 fins: 14.5 uA at band 0} 930 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1170 0 0 {name=l125 lab=source}
C {lab_pin.sym} 880 1200 0 0 {name=l126 lab=source_bias}
C {lab_pin.sym} 920 1230 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l128 lab=vdd}
C {pfet.sym} 1200 1200 0 0 {name=N31 model=pmos_lvt l=40n nfin=1}
T {1 fin: 0.36 uA a band step} 1230 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l129 lab=source}
C {lab_pin.sym} 1180 1200 0 0 {name=l130 lab=source_gate0}
C {lab_pin.sym} 1220 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l132 lab=vdd}
C {pfet.sym} 1500 1200 0 0 {name=N32 model=pmos_lvt l=40n nfin=2}
T {2 fins: 0.73 uA} 1530 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 lab=source}
C {lab_pin.sym} 1480 1200 0 0 {name=l134 lab=source_gate1}
C {lab_pin.sym} 1520 1230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l136 lab=vdd}
C {pfet.sym} 0 1440 0 0 {name=N33 model=pmos_lvt l=40n nfin=4}
T {4 fins: 1.45 uA} 30 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1410 0 0 {name=l137 lab=source}
C {lab_pin.sym} -20 1440 0 0 {name=l138 lab=source_gate2}
C {lab_pin.sym} 20 1470 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l140 lab=vdd}
C {pfet.sym} 300 1440 0 0 {name=N34 model=pmos_lvt l=40n nfin=8}
T {8 fins: 2.9 uA} 330 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1410 0 0 {name=l141 lab=source}
C {lab_pin.sym} 280 1440 0 0 {name=l142 lab=source_gate3}
C {lab_pin.sym} 320 1470 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 320 1440 0 0 {name=l144 lab=vdd}
C {pfet.sym} 600 1440 0 0 {name=N35 model=pmos_lvt l=40n nfin=39}
T {39 fins: copy of the base source} 630 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1410 0 0 {name=l145 lab=replica_source}
C {lab_pin.sym} 580 1440 0 0 {name=l146 lab=source_bias}
C {lab_pin.sym} 620 1470 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 620 1440 0 0 {name=l148 lab=vdd}
C {pfet.sym} 900 1440 0 0 {name=N36 model=pmos_lvt l=40n nfin=1}
T {1 fin: copy of the band0 segment} 930 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1410 0 0 {name=l149 lab=replica_source}
C {lab_pin.sym} 880 1440 0 0 {name=l150 lab=source_gate0}
C {lab_pin.sym} 920 1470 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 920 1440 0 0 {name=l152 lab=vdd}
C {pfet.sym} 1200 1440 0 0 {name=N37 model=pmos_lvt l=40n nfin=2}
T {2 fins: copy of the band1 segment} 1230 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1410 0 0 {name=l153 lab=replica_source}
C {lab_pin.sym} 1180 1440 0 0 {name=l154 lab=source_gate1}
C {lab_pin.sym} 1220 1470 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 1440 0 0 {name=l156 lab=vdd}
C {pfet.sym} 1500 1440 0 0 {name=N38 model=pmos_lvt l=40n nfin=4}
T {4 fins: copy of the band2 segment} 1530 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1410 0 0 {name=l157 lab=replica_source}
C {lab_pin.sym} 1480 1440 0 0 {name=l158 lab=source_gate2}
C {lab_pin.sym} 1520 1470 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1520 1440 0 0 {name=l160 lab=vdd}
C {pfet.sym} 0 1680 0 0 {name=N39 model=pmos_lvt l=40n nfin=8}
T {8 fins: copy of the band3 segment} 30 1670 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1650 0 0 {name=l161 lab=replica_source}
C {lab_pin.sym} -20 1680 0 0 {name=l162 lab=source_gate3}
C {lab_pin.sym} 20 1710 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1680 0 0 {name=l164 lab=vdd}
C {pfet.sym} 300 1680 0 0 {name=N40 model=pmos_lvt l=20n nfin=4}
T {4 fins: small for charge sharing} 330 1670 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1650 0 0 {name=l165 lab=vctrl}
C {lab_pin.sym} 280 1680 0 0 {name=l166 lab=up_switch}
C {lab_pin.sym} 320 1710 0 0 {name=l167 lab=source}
C {lab_pin.sym} 320 1680 0 0 {name=l168 lab=vdd}
C {nfet.sym} 600 1680 0 0 {name=N41 model=nmos_lvt l=20n nfin=4}
T {4 fins: small for charge sharing} 630 1670 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1650 0 0 {name=l169 lab=vctrl}
C {lab_pin.sym} 580 1680 0 0 {name=l170 lab=down_switch}
C {lab_pin.sym} 620 1710 0 0 {name=l171 lab=sink}
C {lab_pin.sym} 620 1680 0 0 {name=l172 lab=vss}
C {pfet.sym} 900 1680 0 0 {name=N42 model=pmos_lvt l=20n nfin=4}
T {4 fins: copy of the up switch} 930 1670 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1650 0 0 {name=l173 lab=replica}
C {lab_pin.sym} 880 1680 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 920 1710 0 0 {name=l175 lab=replica_source}
C {lab_pin.sym} 920 1680 0 0 {name=l176 lab=vdd}
C {nfet.sym} 1200 1680 0 0 {name=N43 model=nmos_lvt l=20n nfin=4}
T {4 fins: copy of the down switch} 1230 1670 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1650 0 0 {name=l177 lab=replica}
C {lab_pin.sym} 1180 1680 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1220 1710 0 0 {name=l179 lab=replica_sink}
C {lab_pin.sym} 1220 1680 0 0 {name=l180 lab=vss}
C {nfet.sym} 1500 1680 0 0 {name=N44 model=nmos_slvt l=40n nfin=45}
T {45 fins: low vdsat at 0.3 VDD} 1530 1670 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1650 0 0 {name=l181 lab=sink}
C {lab_pin.sym} 1480 1680 0 0 {name=l182 lab=sink_bias}
C {lab_pin.sym} 1520 1710 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1520 1680 0 0 {name=l184 lab=vss}
C {nfet.sym} 0 1920 0 0 {name=N45 model=nmos_slvt l=40n nfin=45}
T {45 fins: copy of the sink} 30 1910 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1890 0 0 {name=l185 lab=replica_sink}
C {lab_pin.sym} -20 1920 0 0 {name=l186 lab=sink_bias}
C {lab_pin.sym} 20 1950 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 1920 0 0 {name=l188 lab=vss}
C {pfet.sym} 300 1920 0 0 {name=N46 model=pmos_lvt l=40n nfin=2}
T {2 fins: 2 uA tail} 330 1910 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1890 0 0 {name=l189 lab=replica_tail}
C {lab_pin.sym} 280 1920 0 0 {name=l190 lab=tail_bias}
C {lab_pin.sym} 320 1950 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 320 1920 0 0 {name=l192 lab=vdd}
C {pfet.sym} 600 1920 0 0 {name=N47 model=pmos_slvt l=40n nfin=8}
T {8 fins: headroom at 0.7 VDD input} 630 1910 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1890 0 0 {name=l193 lab=replica_mirror}
C {lab_pin.sym} 580 1920 0 0 {name=l194 lab=replica}
C {lab_pin.sym} 620 1950 0 0 {name=l195 lab=replica_tail}
C {lab_pin.sym} 620 1920 0 0 {name=l196 lab=vdd}
C {pfet.sym} 900 1920 0 0 {name=N48 model=pmos_slvt l=40n nfin=8}
T {8 fins: headroom at 0.7 VDD input} 930 1910 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1890 0 0 {name=l197 lab=sink_bias}
C {lab_pin.sym} 880 1920 0 0 {name=l198 lab=vctrl}
C {lab_pin.sym} 920 1950 0 0 {name=l199 lab=replica_tail}
C {lab_pin.sym} 920 1920 0 0 {name=l200 lab=vdd}
C {nfet.sym} 1200 1920 0 0 {name=N49 model=nmos_slvt l=40n nfin=1}
T {1 fin: 1 uA a fin like the sinks} 1230 1910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1890 0 0 {name=l201 lab=replica_mirror}
C {lab_pin.sym} 1180 1920 0 0 {name=l202 lab=replica_mirror}
C {lab_pin.sym} 1220 1950 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1220 1920 0 0 {name=l204 lab=vss}
C {nfet.sym} 1500 1920 0 0 {name=N50 model=nmos_slvt l=40n nfin=1}
T {1 fin: 1 uA a fin like the sinks} 1530 1910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1890 0 0 {name=l205 lab=sink_bias}
C {lab_pin.sym} 1480 1920 0 0 {name=l206 lab=replica_mirror}
C {lab_pin.sym} 1520 1950 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1520 1920 0 0 {name=l208 lab=vss}
C {cap.sym} 0 2160 0 0 {name=C3 value=2p}
T {dominant pole of the replica loop} 30 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2130 0 0 {name=l209 lab=sink_bias}
C {lab_pin.sym} 0 2190 0 0 {name=l210 lab=vss}
C {pfet.sym} 300 2160 0 0 {name=N51 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 330 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2130 0 0 {name=l211 lab=up_gated_b}
C {lab_pin.sym} 280 2160 0 0 {name=l212 lab=up}
C {lab_pin.sym} 320 2190 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 320 2160 0 0 {name=l214 lab=vdd}
C {pfet.sym} 600 2160 0 0 {name=N52 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 630 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2130 0 0 {name=l215 lab=up_gated_b}
C {lab_pin.sym} 580 2160 0 0 {name=l216 lab=en}
C {lab_pin.sym} 620 2190 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 620 2160 0 0 {name=l218 lab=vdd}
C {nfet.sym} 900 2160 0 0 {name=N53 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 930 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2130 0 0 {name=l219 lab=up_gated_b}
C {lab_pin.sym} 880 2160 0 0 {name=l220 lab=up}
C {lab_pin.sym} 920 2190 0 0 {name=l221 lab=up_stack}
C {lab_pin.sym} 920 2160 0 0 {name=l222 lab=vss}
C {nfet.sym} 1200 2160 0 0 {name=N54 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1230 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2130 0 0 {name=l223 lab=up_stack}
C {lab_pin.sym} 1180 2160 0 0 {name=l224 lab=en}
C {lab_pin.sym} 1220 2190 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1220 2160 0 0 {name=l226 lab=vss}
C {pfet.sym} 1500 2160 0 0 {name=N55 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1530 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2130 0 0 {name=l227 lab=up_gated}
C {lab_pin.sym} 1480 2160 0 0 {name=l228 lab=up_gated_b}
C {lab_pin.sym} 1520 2190 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1520 2160 0 0 {name=l230 lab=vdd}
C {nfet.sym} 0 2400 0 0 {name=N56 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 30 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 0 {name=l231 lab=up_gated}
C {lab_pin.sym} -20 2400 0 0 {name=l232 lab=up_gated_b}
C {lab_pin.sym} 20 2430 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l234 lab=vss}
C {pfet.sym} 300 2400 0 0 {name=N57 model=pmos_lvt l=20n nfin=3}
T {3 fins: drives the up switch} 330 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2370 0 0 {name=l235 lab=up_switch}
C {lab_pin.sym} 280 2400 0 0 {name=l236 lab=up_gated}
C {lab_pin.sym} 320 2430 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 320 2400 0 0 {name=l238 lab=vdd}
C {nfet.sym} 600 2400 0 0 {name=N58 model=nmos_lvt l=20n nfin=3}
T {3 fins: drives the up switch} 630 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2370 0 0 {name=l239 lab=up_switch}
C {lab_pin.sym} 580 2400 0 0 {name=l240 lab=up_gated}
C {lab_pin.sym} 620 2430 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l242 lab=vss}
C {pfet.sym} 900 2400 0 0 {name=N59 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 930 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2370 0 0 {name=l243 lab=down_gated_b}
C {lab_pin.sym} 880 2400 0 0 {name=l244 lab=dn}
C {lab_pin.sym} 920 2430 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 920 2400 0 0 {name=l246 lab=vdd}
C {pfet.sym} 1200 2400 0 0 {name=N60 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1230 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2370 0 0 {name=l247 lab=down_gated_b}
C {lab_pin.sym} 1180 2400 0 0 {name=l248 lab=en}
C {lab_pin.sym} 1220 2430 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l250 lab=vdd}
C {nfet.sym} 1500 2400 0 0 {name=N61 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1530 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2370 0 0 {name=l251 lab=down_gated_b}
C {lab_pin.sym} 1480 2400 0 0 {name=l252 lab=dn}
C {lab_pin.sym} 1520 2430 0 0 {name=l253 lab=down_stack}
C {lab_pin.sym} 1520 2400 0 0 {name=l254 lab=vss}
C {nfet.sym} 0 2640 0 0 {name=N62 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 30 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2610 0 0 {name=l255 lab=down_stack}
C {lab_pin.sym} -20 2640 0 0 {name=l256 lab=en}
C {lab_pin.sym} 20 2670 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 20 2640 0 0 {name=l258 lab=vss}
C {pfet.sym} 300 2640 0 0 {name=N63 model=pmos_lvt l=20n nfin=3}
T {3 fins: drives the down switch} 330 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2610 0 0 {name=l259 lab=down_gated}
C {lab_pin.sym} 280 2640 0 0 {name=l260 lab=down_gated_b}
C {lab_pin.sym} 320 2670 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 320 2640 0 0 {name=l262 lab=vdd}
C {nfet.sym} 600 2640 0 0 {name=N64 model=nmos_lvt l=20n nfin=3}
T {3 fins: drives the down switch} 630 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2610 0 0 {name=l263 lab=down_gated}
C {lab_pin.sym} 580 2640 0 0 {name=l264 lab=down_gated_b}
C {lab_pin.sym} 620 2670 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 620 2640 0 0 {name=l266 lab=vss}
C {nfet.sym} 900 2640 0 0 {name=N65 model=nmos_lvt l=20n nfin=2}
T {2 fins: matches an inverter delay} 930 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2610 0 0 {name=l267 lab=down_gated}
C {lab_pin.sym} 880 2640 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 920 2670 0 0 {name=l269 lab=down_switch}
C {lab_pin.sym} 920 2640 0 0 {name=l270 lab=vss}
C {pfet.sym} 1200 2640 0 0 {name=N66 model=pmos_lvt l=20n nfin=2}
T {2 fins: matches an inverter delay} 1230 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2610 0 0 {name=l271 lab=down_gated}
C {lab_pin.sym} 1180 2640 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 1220 2670 0 0 {name=l273 lab=down_switch}
C {lab_pin.sym} 1220 2640 0 0 {name=l274 lab=vdd}
