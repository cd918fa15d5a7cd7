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
C {ipin.sym} -200 -200 0 0 {name=p9 lab=trim0}
C {ipin.sym} 140 -200 0 0 {name=p10 lab=trim1}
C {ipin.sym} 480 -200 0 0 {name=p11 lab=trim2}
C {ipin.sym} 820 -200 0 0 {name=p12 lab=trim3}
C {ipin.sym} 1160 -200 0 0 {name=p13 lab=trim4}
C {ipin.sym} 1500 -200 0 0 {name=p14 lab=trim5}
C {ipin.sym} 1840 -200 0 0 {name=p15 lab=trim6}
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
T {each bit's capacitor sits on the reference side when its bit is high, else on the feedback side} -200 -420 0 0 0.15 0.15 {}
T {so codes 63 and 64 leave near 400 fF on each converter and each code moves the current ratio by about 0.6%} -200 -395 0 0 0.15 0.15 {}
C {lab_pin.sym} 2060 -300 0 1 {name=l16 lab=ref_cap}
C {lab_pin.sym} 2060 200 0 1 {name=l17 lab=fb_cap}
C {pfet.sym} -140 -90 2 1 {name=N7 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -140 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 0 -200 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 0 100 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 100 -20 0 0 {name=C1 value=1.63f}
C {lab_pin.sym} -120 -120 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -120 -90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -120 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -120 0 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 100 10 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 60 -50 0 1 {name=l25 lab=bit0}
C {lab_pin.sym} -60 20 0 1 {name=l26 lab=trim0_b}
T {1.63 fF: with its switches and wire, a step of 1.96 fF} 110 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants} 30 -240 0 0 0.15 0.15 {}
T {1 fin: inverter for the complement} -250 50 0 0 0.15 0.15 {}
C {pfet.sym} 200 -90 2 1 {name=N11 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 200 0 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 340 -200 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 340 100 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 440 -20 0 0 {name=C2 value=3.59f}
C {lab_pin.sym} 220 -120 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -90 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 360 -200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 360 100 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 440 10 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 400 -50 0 1 {name=l34 lab=bit1}
C {lab_pin.sym} 280 20 0 1 {name=l35 lab=trim1_b}
T {3.59 fF: two steps less the switches' 0.33 fF} 450 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants} 370 -240 0 0 0.15 0.15 {}
C {pfet.sym} 540 -90 2 1 {name=N15 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 540 0 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 680 -200 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 680 100 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 780 -20 0 0 {name=C3 value=7.50f}
C {lab_pin.sym} 560 -120 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 560 -90 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 560 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 700 -200 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 700 100 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 780 10 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 740 -50 0 1 {name=l43 lab=bit2}
C {lab_pin.sym} 620 20 0 1 {name=l44 lab=trim2_b}
T {7.50 fF: four steps less the switches' 0.33 fF} 790 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants} 710 -240 0 0 0.15 0.15 {}
C {pfet.sym} 880 -90 2 1 {name=N19 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 880 0 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1020 -200 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1020 100 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 1120 -20 0 0 {name=C4 value=15.33f}
C {lab_pin.sym} 900 -120 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 900 -90 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 900 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1040 -200 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1120 10 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1080 -50 0 1 {name=l52 lab=bit3}
C {lab_pin.sym} 960 20 0 1 {name=l53 lab=trim3_b}
T {15.3 fF: eight steps less the switches' 0.33 fF} 1130 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants} 1050 -240 0 0 0.15 0.15 {}
C {pfet.sym} 1220 -90 2 1 {name=N23 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1220 0 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1360 -200 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1360 100 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {cap.sym} 1460 -20 0 0 {name=C5 value=30.99f}
C {lab_pin.sym} 1240 -120 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1240 -90 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1240 30 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1240 0 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1380 -200 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1380 100 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1460 10 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1420 -50 0 1 {name=l61 lab=bit4}
C {lab_pin.sym} 1300 20 0 1 {name=l62 lab=trim4_b}
T {31.0 fF: 16 steps less the switches' 0.32 fF} 1470 20 0 0 0.15 0.15 {}
T {1 fin: settles in 10 time constants} 1390 -240 0 0 0.15 0.15 {}
C {pfet.sym} 1560 -90 2 1 {name=N27 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1560 0 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1700 -200 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1700 100 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {cap.sym} 1800 -20 0 0 {name=C6 value=62.13f}
C {lab_pin.sym} 1580 -120 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 -90 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1580 30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1720 -200 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1800 10 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1760 -50 0 1 {name=l70 lab=bit5}
C {lab_pin.sym} 1640 20 0 1 {name=l71 lab=trim5_b}
T {62.1 fF: 32 steps less the switches' 0.50 fF} 1810 20 0 0 0.15 0.15 {}
T {2 fins: settles in 10 time constants} 1730 -240 0 0 0.15 0.15 {}
C {pfet.sym} 1900 -90 2 1 {name=N31 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1900 0 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 2040 -200 0 0 {name=N33 model=nmos_lvt l=20n nfin=4}
C {nfet.sym} 2040 100 0 0 {name=N34 model=nmos_lvt l=20n nfin=4}
C {cap.sym} 2140 -20 0 0 {name=C7 value=124.4f}
C {lab_pin.sym} 1920 -120 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1920 -90 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1920 0 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2060 -200 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2060 100 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2140 10 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2100 -50 0 1 {name=l79 lab=bit6}
C {lab_pin.sym} 1980 20 0 1 {name=l80 lab=trim6_b}
T {124 fF: 64 steps less the switches' 0.85 fF} 2150 20 0 0 0.15 0.15 {}
T {4 fins: settles in 10 time constants} 2070 -240 0 0 0.15 0.15 {}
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
N -240 -300 2060 -300 {}
N -240 200 2060 200 {}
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
N 140 -200 180 -200 {}
N 180 -200 320 -200 {}
N 180 -200 180 -90 {}
N 180 -90 180 0 {}
N 220 -60 220 -30 {}
N 220 -45 280 -45 {}
N 280 -45 280 100 {}
N 280 100 320 100 {}
N 360 -230 360 -300 {}
N 360 -170 360 70 {}
N 360 -50 440 -50 {}
N 360 130 360 200 {}
N 480 -200 520 -200 {}
N 520 -200 660 -200 {}
N 520 -200 520 -90 {}
N 520 -90 520 0 {}
N 560 -60 560 -30 {}
N 560 -45 620 -45 {}
N 620 -45 620 100 {}
N 620 100 660 100 {}
N 700 -230 700 -300 {}
N 700 -170 700 70 {}
N 700 -50 780 -50 {}
N 700 130 700 200 {}
N 820 -200 860 -200 {}
N 860 -200 1000 -200 {}
N 860 -200 860 -90 {}
N 860 -90 860 0 {}
N 900 -60 900 -30 {}
N 900 -45 960 -45 {}
N 960 -45 960 100 {}
N 960 100 1000 100 {}
N 1040 -230 1040 -300 {}
N 1040 -170 1040 70 {}
N 1040 -50 1120 -50 {}
N 1040 130 1040 200 {}
N 1160 -200 1200 -200 {}
N 1200 -200 1340 -200 {}
N 1200 -200 1200 -90 {}
N 1200 -90 1200 0 {}
N 1240 -60 1240 -30 {}
N 1240 -45 1300 -45 {}
N 1300 -45 1300 100 {}
N 1300 100 1340 100 {}
N 1380 -230 1380 -300 {}
N 1380 -170 1380 70 {}
N 1380 -50 1460 -50 {}
N 1380 130 1380 200 {}
N 1500 -200 1540 -200 {}
N 1540 -200 1680 -200 {}
N 1540 -200 1540 -90 {}
N 1540 -90 1540 0 {}
N 1580 -60 1580 -30 {}
N 1580 -45 1640 -45 {}
N 1640 -45 1640 100 {}
N 1640 100 1680 100 {}
N 1720 -230 1720 -300 {}
N 1720 -170 1720 70 {}
N 1720 -50 1800 -50 {}
N 1720 130 1720 200 {}
N 1840 -200 1880 -200 {}
N 1880 -200 2020 -200 {}
N 1880 -200 1880 -90 {}
N 1880 -90 1880 0 {}
N 1920 -60 1920 -30 {}
N 1920 -45 1980 -45 {}
N 1980 -45 1980 100 {}
N 1980 100 2020 100 {}
N 2060 -230 2060 -300 {}
N 2060 -170 2060 70 {}
N 2060 -50 2140 -50 {}
N 2060 130 2060 200 {}
