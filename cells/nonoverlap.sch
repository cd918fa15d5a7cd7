v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {opin.sym} -400 -340 0 0 {name=p4 lab=phi1}
C {opin.sym} -400 -320 0 0 {name=p5 lab=phi1b}
C {opin.sym} -400 -300 0 0 {name=p6 lab=phi2}
C {opin.sym} -400 -280 0 0 {name=p7 lab=phi2b}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 420 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 840 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=first1_stack}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {phase 1 waits for phase 2 low} 930 -10 0 0 0.15 0.15 {}
C {pfet.sym} 1260 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=first1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=phi2}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=first1_stack}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=first1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=inb}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {nfet.sym} 420 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=first1}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=phi2}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=vss}
C {pfet.sym} 840 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 170 0 1 {name=l25 lab=first2}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=first1}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=vdd}
C {nfet.sym} 1260 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 170 0 1 {name=l29 lab=first2}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=first1}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l32 lab=vss}
C {pfet.sym} 0 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=first3}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=first2}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
C {nfet.sym} 420 400 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 370 0 1 {name=l37 lab=first3}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=first2}
C {lab_pin.sym} 440 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=vss}
C {pfet.sym} 840 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 370 0 1 {name=l41 lab=phi1b}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=first3}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=vdd}
C {nfet.sym} 1260 400 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 370 0 1 {name=l45 lab=phi1b}
C {lab_pin.sym} 1240 400 0 0 {name=l46 lab=first3}
C {lab_pin.sym} 1280 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=vss}
C {pfet.sym} 0 600 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=phi1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=phi1b}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {2 fins: drives two switch gates} 90 590 0 0 0.15 0.15 {}
C {nfet.sym} 420 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 570 0 1 {name=l53 lab=phi1}
C {lab_pin.sym} 400 600 0 0 {name=l54 lab=phi1b}
C {lab_pin.sym} 440 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l56 lab=vss}
C {pfet.sym} 840 600 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 570 0 1 {name=l57 lab=second1_stack}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=in}
C {lab_pin.sym} 860 630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=vdd}
T {phase 2 waits for phase 1 low} 930 590 0 0 0.15 0.15 {}
C {pfet.sym} 1260 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 570 0 1 {name=l61 lab=second1}
C {lab_pin.sym} 1240 600 0 0 {name=l62 lab=phi1}
C {lab_pin.sym} 1280 630 0 1 {name=l63 lab=second1_stack}
C {lab_pin.sym} 1280 600 0 1 {name=l64 lab=vdd}
C {nfet.sym} 0 800 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=second1}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=in}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
C {nfet.sym} 420 800 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 770 0 1 {name=l69 lab=second1}
C {lab_pin.sym} 400 800 0 0 {name=l70 lab=phi1}
C {lab_pin.sym} 440 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 440 800 0 1 {name=l72 lab=vss}
C {pfet.sym} 840 800 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 770 0 1 {name=l73 lab=second2}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=second1}
C {lab_pin.sym} 860 830 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 860 800 0 1 {name=l76 lab=vdd}
C {nfet.sym} 1260 800 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 770 0 1 {name=l77 lab=second2}
C {lab_pin.sym} 1240 800 0 0 {name=l78 lab=second1}
C {lab_pin.sym} 1280 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1280 800 0 1 {name=l80 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=second3}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=second2}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vdd}
C {nfet.sym} 420 1000 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 970 0 1 {name=l85 lab=second3}
C {lab_pin.sym} 400 1000 0 0 {name=l86 lab=second2}
C {lab_pin.sym} 440 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 440 1000 0 1 {name=l88 lab=vss}
C {pfet.sym} 840 1000 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 970 0 1 {name=l89 lab=phi2b}
C {lab_pin.sym} 820 1000 0 0 {name=l90 lab=second3}
C {lab_pin.sym} 860 1030 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 860 1000 0 1 {name=l92 lab=vdd}
C {nfet.sym} 1260 1000 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 970 0 1 {name=l93 lab=phi2b}
C {lab_pin.sym} 1240 1000 0 0 {name=l94 lab=second3}
C {lab_pin.sym} 1280 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1280 1000 0 1 {name=l96 lab=vss}
C {pfet.sym} 0 1200 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=phi2}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=phi2b}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vdd}
C {nfet.sym} 420 1200 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1170 0 1 {name=l101 lab=phi2}
C {lab_pin.sym} 400 1200 0 0 {name=l102 lab=phi2b}
C {lab_pin.sym} 440 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l104 lab=vss}
