v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=strobe}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=sample}
C {opin.sym} -400 -300 0 0 {name=p6 lab=sign}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {16 fins: evaluates once on the strobe, with the pair's 64 fins resolving in under 0.2 ns} 90 -10 0 0 0.15 0.15 {}
C {nfet.sym} 420 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=left}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {32 fins a side: 4.9 mV sigma, under 0.1% of lock error over a trim read} 510 -10 0 0 0.15 0.15 {}
C {nfet.sym} 840 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=right}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=held}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 1260 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=set}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=reset}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=left}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {8 fins: a quarter of the pair, so its offset reaches the input divided by the pair's gain} 1350 -10 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=reset}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=set}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=right}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {pfet.sym} 420 200 0 0 {name=N6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=set}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=reset}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=vdd}
C {pfet.sym} 840 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 860 170 0 1 {name=l25 lab=reset}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=set}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=vdd}
C {pfet.sym} 1260 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 170 0 1 {name=l29 lab=set}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=strobe}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1280 200 0 1 {name=l32 lab=vdd}
T {precharge, 2 fins on the latch and 4 on the pair's drains} 1350 190 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=reset}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=strobe}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
C {pfet.sym} 420 400 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 370 0 1 {name=l37 lab=left}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=strobe}
C {lab_pin.sym} 440 430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=vdd}
C {pfet.sym} 840 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 370 0 1 {name=l41 lab=right}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1260 400 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 370 0 1 {name=l45 lab=sign}
C {lab_pin.sym} 1240 400 0 0 {name=l46 lab=set_late}
C {lab_pin.sym} 1280 430 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=vdd}
T {holds the sign while precharged} 1350 390 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=sign}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=signb}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
C {nfet.sym} 420 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 570 0 1 {name=l53 lab=sign}
C {lab_pin.sym} 400 600 0 0 {name=l54 lab=set_late}
C {lab_pin.sym} 440 630 0 1 {name=l55 lab=sign_stack}
C {lab_pin.sym} 440 600 0 1 {name=l56 lab=vss}
C {nfet.sym} 840 600 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 570 0 1 {name=l57 lab=sign_stack}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=signb}
C {lab_pin.sym} 860 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=vss}
C {pfet.sym} 1260 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 570 0 1 {name=l61 lab=signb}
C {lab_pin.sym} 1240 600 0 0 {name=l62 lab=reset_late}
C {lab_pin.sym} 1280 630 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 600 0 1 {name=l64 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=signb}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=sign}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
C {nfet.sym} 420 800 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 770 0 1 {name=l69 lab=signb}
C {lab_pin.sym} 400 800 0 0 {name=l70 lab=reset_late}
C {lab_pin.sym} 440 830 0 1 {name=l71 lab=signb_stack}
C {lab_pin.sym} 440 800 0 1 {name=l72 lab=vss}
C {nfet.sym} 840 800 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 770 0 1 {name=l73 lab=signb_stack}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=sign}
C {lab_pin.sym} 860 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l76 lab=vss}
C {nfet.sym} 1680 0 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1700 -30 0 1 {name=l77 lab=inp}
C {lab_pin.sym} 1660 0 0 0 {name=l78 lab=sample}
C {lab_pin.sym} 1700 0 0 1 {name=l79 lab=vss}
C {cap.sym} 1700 100 0 0 {name=C1 value=250f}
C {lab_pin.sym} 1700 130 0 1 {name=l80 lab=vss}
N 1700 30 1700 70 {}
C {lab_pin.sym} 1700 50 0 1 {name=l81 lab=held}
T {reference of the right input: the comparator output as the reset leaves it, held while the read integrates} 1760 -60 0 0 0.15 0.15 {}
T {8 fins: tracks 250 fF within two cycles of the reset at ss} 1760 -10 0 0 0.15 0.15 {}
T {250 fF: the switch leaves it about 0.4 mV low when it opens} 1760 90 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l100 lab=set_buf}
C {lab_pin.sym} -20 1000 0 0 {name=l101 lab=set}
C {lab_pin.sym} 20 1030 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l103 lab=vdd}
C {nfet.sym} 420 1000 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 970 0 1 {name=l104 lab=set_buf}
C {lab_pin.sym} 400 1000 0 0 {name=l105 lab=set}
C {lab_pin.sym} 440 1030 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 440 1000 0 1 {name=l107 lab=vss}
C {pfet.sym} 840 1000 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 970 0 1 {name=l108 lab=set_late}
C {lab_pin.sym} 820 1000 0 0 {name=l109 lab=set_buf}
C {lab_pin.sym} 860 1030 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 860 1000 0 1 {name=l111 lab=vdd}
C {nfet.sym} 1260 1000 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 970 0 1 {name=l112 lab=set_late}
C {lab_pin.sym} 1240 1000 0 0 {name=l113 lab=set_buf}
C {lab_pin.sym} 1280 1030 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1280 1000 0 1 {name=l115 lab=vss}
C {pfet.sym} 0 1200 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l116 lab=reset_buf}
C {lab_pin.sym} -20 1200 0 0 {name=l117 lab=reset}
C {lab_pin.sym} 20 1230 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l119 lab=vdd}
C {nfet.sym} 420 1200 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1170 0 1 {name=l120 lab=reset_buf}
C {lab_pin.sym} 400 1200 0 0 {name=l121 lab=reset}
C {lab_pin.sym} 440 1230 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l123 lab=vss}
C {pfet.sym} 840 1200 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1170 0 1 {name=l124 lab=reset_late}
C {lab_pin.sym} 820 1200 0 0 {name=l125 lab=reset_buf}
C {lab_pin.sym} 860 1230 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l127 lab=vdd}
C {nfet.sym} 1260 1200 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1170 0 1 {name=l128 lab=reset_late}
C {lab_pin.sym} 1240 1200 0 0 {name=l129 lab=reset_buf}
C {lab_pin.sym} 1280 1230 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1280 1200 0 1 {name=l131 lab=vss}
T {two inverters a side, 1 fin each: the NAND latch's swing kicks them rather than set and reset, where it favoured the last decision by more than 3 mV} 1350 990 0 0 0.15 0.15 {}
