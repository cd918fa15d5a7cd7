v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -330 0 0 {name=p7 lab=rst}
C {opin.sym} -400 -320 0 0 {name=p5 lab=up}
C {opin.sym} -400 -300 0 0 {name=p6 lab=dn}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
T {2 fins: arms within a clock low phase} 30 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=up_stack}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
T {2 fins: arms within a clock low phase} 330 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=up_arm}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=reset}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=up_stack}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=3}
T {3 fins: overrides the keeper fast} 630 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=up_arm}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
T {1 fin: keeper sense} 930 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=up_arm_b}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=up_arm}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
T {1 fin: keeper sense} 1230 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=up_arm_b}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=up_arm}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=60n nfin=1}
T {1 fin, 60 nm: weak keeper} 1530 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=up_arm}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=up_arm_b}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 0 240 0 0 {name=N7 model=nmos_lvt l=60n nfin=1}
T {1 fin, 60 nm: weak keeper} 30 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=up_arm}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=up_arm_b}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vss}
C {pfet.sym} 300 240 0 0 {name=N8 model=pmos_lvt l=20n nfin=4}
T {4 fins: clears the output on reset} 330 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 210 0 0 {name=l29 lab=up_b}
C {lab_pin.sym} 280 240 0 0 {name=l30 lab=up_arm}
C {lab_pin.sym} 320 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 240 0 0 {name=l32 lab=vdd}
C {nfet.sym} 600 240 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
T {3 fins: fast set on the clock edge} 630 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 210 0 0 {name=l33 lab=up_b}
C {lab_pin.sym} 580 240 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 620 270 0 0 {name=l35 lab=up_fire}
C {lab_pin.sym} 620 240 0 0 {name=l36 lab=vss}
C {nfet.sym} 900 240 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
T {3 fins: fast set on the clock edge} 930 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 210 0 0 {name=l37 lab=up_fire}
C {lab_pin.sym} 880 240 0 0 {name=l38 lab=up_arm}
C {lab_pin.sym} 920 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 240 0 0 {name=l40 lab=vss}
C {pfet.sym} 1200 240 0 0 {name=N11 model=pmos_lvt l=60n nfin=1}
T {1 fin, 60 nm: weak keeper} 1230 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 210 0 0 {name=l41 lab=up_b}
C {lab_pin.sym} 1180 240 0 0 {name=l42 lab=up}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 240 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1500 240 0 0 {name=N12 model=nmos_lvt l=60n nfin=1}
T {1 fin, 60 nm: weak keeper} 1530 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 210 0 0 {name=l45 lab=up_b}
C {lab_pin.sym} 1480 240 0 0 {name=l46 lab=up}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 240 0 0 {name=l48 lab=vss}
C {pfet.sym} 0 480 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
T {4 and 3 fins: drives the pump and the reset gate} 30 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=up}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=up_b}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
C {nfet.sym} 300 480 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
T {4 and 3 fins: drives the pump and the reset gate} 330 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 450 0 0 {name=l53 lab=up}
C {lab_pin.sym} 280 480 0 0 {name=l54 lab=up_b}
C {lab_pin.sym} 320 510 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 480 0 0 {name=l56 lab=vss}
C {pfet.sym} 600 480 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
T {2 fins: arms within a clock low phase} 630 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 450 0 0 {name=l57 lab=down_stack}
C {lab_pin.sym} 580 480 0 0 {name=l58 lab=fb}
C {lab_pin.sym} 620 510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 480 0 0 {name=l60 lab=vdd}
C {pfet.sym} 900 480 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
T {2 fins: arms within a clock low phase} 930 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 450 0 0 {name=l61 lab=down_arm}
C {lab_pin.sym} 880 480 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 920 510 0 0 {name=l63 lab=down_stack}
C {lab_pin.sym} 920 480 0 0 {name=l64 lab=vdd}
C {nfet.sym} 1200 480 0 0 {name=N17 model=nmos_lvt l=20n nfin=3}
T {3 fins: overrides the keeper fast} 1230 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 450 0 0 {name=l65 lab=down_arm}
C {lab_pin.sym} 1180 480 0 0 {name=l66 lab=reset}
C {lab_pin.sym} 1220 510 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l68 lab=vss}
C {pfet.sym} 1500 480 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
T {1 fin: keeper sense} 1530 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 450 0 0 {name=l69 lab=down_arm_b}
C {lab_pin.sym} 1480 480 0 0 {name=l70 lab=down_arm}
C {lab_pin.sym} 1520 510 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 480 0 0 {name=l72 lab=vdd}
C {nfet.sym} 0 720 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
T {1 fin: keeper sense} 30 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=down_arm_b}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=down_arm}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=vss}
C {pfet.sym} 300 720 0 0 {name=N20 model=pmos_lvt l=60n nfin=1}
T {1 fin, 60 nm: weak keeper} 330 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 690 0 0 {name=l77 lab=down_arm}
C {lab_pin.sym} 280 720 0 0 {name=l78 lab=down_arm_b}
C {lab_pin.sym} 320 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 320 720 0 0 {name=l80 lab=vdd}
C {nfet.sym} 600 720 0 0 {name=N21 model=nmos_lvt l=60n nfin=1}
T {1 fin, 60 nm: weak keeper} 630 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 690 0 0 {name=l81 lab=down_arm}
C {lab_pin.sym} 580 720 0 0 {name=l82 lab=down_arm_b}
C {lab_pin.sym} 620 750 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l84 lab=vss}
C {pfet.sym} 900 720 0 0 {name=N22 model=pmos_lvt l=20n nfin=4}
T {4 fins: clears the output on reset} 930 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 690 0 0 {name=l85 lab=down_b}
C {lab_pin.sym} 880 720 0 0 {name=l86 lab=down_arm}
C {lab_pin.sym} 920 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 920 720 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1200 720 0 0 {name=N23 model=nmos_lvt l=20n nfin=3}
T {3 fins: fast set on the clock edge} 1230 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 690 0 0 {name=l89 lab=down_b}
C {lab_pin.sym} 1180 720 0 0 {name=l90 lab=fb}
C {lab_pin.sym} 1220 750 0 0 {name=l91 lab=down_fire}
C {lab_pin.sym} 1220 720 0 0 {name=l92 lab=vss}
C {nfet.sym} 1500 720 0 0 {name=N24 model=nmos_lvt l=20n nfin=3}
T {3 fins: fast set on the clock edge} 1530 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 690 0 0 {name=l93 lab=down_fire}
C {lab_pin.sym} 1480 720 0 0 {name=l94 lab=down_arm}
C {lab_pin.sym} 1520 750 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 720 0 0 {name=l96 lab=vss}
C {pfet.sym} 0 960 0 0 {name=N25 model=pmos_lvt l=60n nfin=1}
T {1 fin, 60 nm: weak keeper} 30 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=down_b}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=dn}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vdd}
C {nfet.sym} 300 960 0 0 {name=N26 model=nmos_lvt l=60n nfin=1}
T {1 fin, 60 nm: weak keeper} 330 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 930 0 0 {name=l101 lab=down_b}
C {lab_pin.sym} 280 960 0 0 {name=l102 lab=dn}
C {lab_pin.sym} 320 990 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 960 0 0 {name=l104 lab=vss}
C {pfet.sym} 600 960 0 0 {name=N27 model=pmos_lvt l=20n nfin=4}
T {4 and 3 fins: drives the pump and the reset gate} 630 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 930 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 580 960 0 0 {name=l106 lab=down_b}
C {lab_pin.sym} 620 990 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 960 0 0 {name=l108 lab=vdd}
C {nfet.sym} 900 960 0 0 {name=N28 model=nmos_lvt l=20n nfin=3}
T {4 and 3 fins: drives the pump and the reset gate} 930 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 930 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 880 960 0 0 {name=l110 lab=down_b}
C {lab_pin.sym} 920 990 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 960 0 0 {name=l112 lab=vss}
C {pfet.sym} 1200 960 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1230 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 930 0 0 {name=l113 lab=both_b}
C {lab_pin.sym} 1180 960 0 0 {name=l114 lab=up}
C {lab_pin.sym} 1220 990 0 0 {name=l115 lab=both_supply}
C {lab_pin.sym} 1220 960 0 0 {name=l116 lab=vdd}
C {pfet.sym} 1500 960 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1530 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 930 0 0 {name=l117 lab=both_b}
C {lab_pin.sym} 1480 960 0 0 {name=l118 lab=dn}
C {lab_pin.sym} 1520 990 0 0 {name=l119 lab=both_supply}
C {lab_pin.sym} 1520 960 0 0 {name=l120 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 30 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=both_b}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=up}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=both_stack}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
C {nfet.sym} 300 1200 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 330 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1170 0 0 {name=l125 lab=both_stack}
C {lab_pin.sym} 280 1200 0 0 {name=l126 lab=dn}
C {lab_pin.sym} 320 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l128 lab=vss}
C {pfet.sym} 600 1200 0 0 {name=N33 model=pmos_lvt l=20n nfin=6}
T {6 fins: drives four reset gates, two fins make up for the clear's drain on both_b} 630 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 0 {name=l129 lab=reset}
C {lab_pin.sym} 580 1200 0 0 {name=l130 lab=both_b}
C {lab_pin.sym} 620 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l132 lab=vdd}
C {nfet.sym} 900 1200 0 0 {name=N34 model=nmos_lvt l=20n nfin=4}
T {4 fins: drives four reset gates} 930 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1170 0 0 {name=l133 lab=reset}
C {lab_pin.sym} 880 1200 0 0 {name=l134 lab=both_b}
C {lab_pin.sym} 920 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l136 lab=vss}
C {pfet.sym} 1200 1200 0 0 {name=N35 model=pmos_lvt l=20n nfin=4}
T {4 fins: rst header, keeps the 2-fin pull-up's strength} 1230 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l137 lab=both_supply}
C {lab_pin.sym} 1180 1200 0 0 {name=l138 lab=rst}
C {lab_pin.sym} 1220 1230 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l140 lab=vdd}
C {nfet.sym} 1500 1200 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
T {1 fin: static clear, least load on both_b} 1530 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1170 0 0 {name=l141 lab=both_b}
C {lab_pin.sym} 1480 1200 0 0 {name=l142 lab=rst}
C {lab_pin.sym} 1520 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l144 lab=vss}
