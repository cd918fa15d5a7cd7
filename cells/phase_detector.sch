v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -220 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -220 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -220 0 0 0 {name=p3 lab=ref}
C {ipin.sym} -220 600 0 0 {name=p4 lab=fb}
C {ipin.sym} 1860 300 0 0 {name=p5 lab=rst}
C {opin.sym} 1760 150 0 0 {name=p6 lab=up}
C {opin.sym} 1760 750 0 0 {name=p7 lab=dn}
C {pfet.sym} 0 0 2 1 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 50 0 0 1 {name=l8 lab=vdd}
C {pfet.sym} 0 100 2 1 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 50 100 0 1 {name=l9 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=N3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 50 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -100 180 0 0 {name=l11 lab=reset}
C {pfet.sym} 300 0 2 1 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 350 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 300 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 350 200 0 1 {name=l13 lab=vss}
C {pfet.sym} 600 0 2 1 {name=N6 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 650 0 0 1 {name=l14 lab=vdd}
C {nfet.sym} 600 200 0 0 {name=N7 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 650 200 0 1 {name=l15 lab=vss}
C {pfet.sym} 940 0 2 1 {name=N8 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 990 0 0 1 {name=l16 lab=vdd}
C {nfet.sym} 980 100 0 1 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 930 100 0 0 {name=l17 lab=vss}
C {nfet.sym} 940 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 990 200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1000 100 0 1 {name=l19 lab=ref}
C {pfet.sym} 1260 0 2 0 {name=N11 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1210 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1260 200 0 1 {name=N12 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1210 200 0 0 {name=l21 lab=vss}
C {pfet.sym} 1540 0 2 1 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1590 0 0 1 {name=l22 lab=vdd}
C {nfet.sym} 1540 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1590 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -220 500 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -220 900 0 0 {name=l25 lab=vss}
C {pfet.sym} 0 600 2 1 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 50 600 0 1 {name=l26 lab=vdd}
C {pfet.sym} 0 700 2 1 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 50 700 0 1 {name=l27 lab=vdd}
C {nfet.sym} 0 800 0 0 {name=N17 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 50 800 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -100 780 0 0 {name=l29 lab=reset}
C {pfet.sym} 300 600 2 1 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 350 600 0 1 {name=l30 lab=vdd}
C {nfet.sym} 300 800 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 350 800 0 1 {name=l31 lab=vss}
C {pfet.sym} 600 600 2 1 {name=N20 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 650 600 0 1 {name=l32 lab=vdd}
C {nfet.sym} 600 800 0 0 {name=N21 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 650 800 0 1 {name=l33 lab=vss}
C {pfet.sym} 940 600 2 1 {name=N22 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 990 600 0 1 {name=l34 lab=vdd}
C {nfet.sym} 980 700 0 1 {name=N23 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 930 700 0 0 {name=l35 lab=vss}
C {nfet.sym} 940 800 0 0 {name=N24 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 990 800 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1000 700 0 1 {name=l37 lab=fb}
C {pfet.sym} 1260 600 2 0 {name=N25 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1210 600 0 0 {name=l38 lab=vdd}
C {nfet.sym} 1260 800 0 1 {name=N26 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1210 800 0 0 {name=l39 lab=vss}
C {pfet.sym} 1540 600 2 1 {name=N27 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1590 600 0 1 {name=l40 lab=vdd}
C {nfet.sym} 1540 800 0 0 {name=N28 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1590 800 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1880 200 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1880 700 0 0 {name=l43 lab=vss}
C {pfet.sym} 1980 300 2 1 {name=N35 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2030 300 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1980 400 2 1 {name=N29 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2030 400 0 1 {name=l45 lab=vdd}
C {pfet.sym} 2180 400 2 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2130 400 0 0 {name=l46 lab=vdd}
C {nfet.sym} 2060 520 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2110 520 0 1 {name=l47 lab=vss}
C {nfet.sym} 2100 610 0 1 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2050 610 0 0 {name=l48 lab=vss}
C {nfet.sym} 2380 520 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2430 520 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1890 490 0 0 {name=l50 lab=up}
C {lab_pin.sym} 2270 420 0 1 {name=l51 lab=dn}
C {lab_pin.sym} 2360 520 0 0 {name=l52 lab=rst}
C {pfet.sym} 2540 400 2 1 {name=N33 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2590 400 0 1 {name=l53 lab=vdd}
C {nfet.sym} 2540 600 0 0 {name=N34 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2590 600 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2640 500 0 1 {name=l55 lab=reset}
T {2 fins: arms within a clock low phase} 95 -6 0 0 0.12 0.12 {}
T {2 fins: arms within a clock low phase} 95 94 0 0 0.12 0.12 {}
T {3 fins: overrides the keeper fast} 95 194 0 0 0.12 0.12 {}
T {1 fin: keeper sense} 395 -6 0 0 0.12 0.12 {}
T {1 fin: keeper sense} 395 194 0 0 0.12 0.12 {}
T {1 fin, 60 nm: weak keeper} 695 -6 0 0 0.12 0.12 {}
T {1 fin, 60 nm: weak keeper} 695 194 0 0 0.12 0.12 {}
T {4 fins: clears the output on reset} 1035 -6 0 0 0.12 0.12 {}
T {3 fins: fast set on the clock edge} 1040 94 0 0 0.12 0.12 {}
T {3 fins: fast set on the clock edge} 1035 194 0 0 0.12 0.12 {}
T {1 fin, 60 nm: weak keeper} 1320 -6 0 0 0.12 0.12 {}
T {1 fin, 60 nm: weak keeper} 1320 194 0 0 0.12 0.12 {}
T {4 and 3 fins: drives the pump} 1635 -6 0 0 0.12 0.12 {}
T {and the reset gate} 1635 6 0 0 0.12 0.12 {}
T {4 and 3 fins: drives the pump} 1635 194 0 0 0.12 0.12 {}
T {and the reset gate} 1635 206 0 0 0.12 0.12 {}
T {as N1} 95 594 0 0 0.12 0.12 {}
T {as N2} 95 694 0 0 0.12 0.12 {}
T {as N3} 95 794 0 0 0.12 0.12 {}
T {as N4} 395 594 0 0 0.12 0.12 {}
T {as N5} 395 794 0 0 0.12 0.12 {}
T {as N6} 695 594 0 0 0.12 0.12 {}
T {as N7} 695 794 0 0 0.12 0.12 {}
T {as N8} 1035 594 0 0 0.12 0.12 {}
T {as N9} 1040 694 0 0 0.12 0.12 {}
T {as N10} 1035 794 0 0 0.12 0.12 {}
T {as N11} 1320 594 0 0 0.12 0.12 {}
T {as N12} 1320 794 0 0 0.12 0.12 {}
T {as N13} 1635 594 0 0 0.12 0.12 {}
T {as N14} 1635 794 0 0 0.12 0.12 {}
T {up side} -200 -180 0 0 0.3 0.3 {}
T {down side} -200 420 0 0 0.3 0.3 {}
T {reset} 1880 120 0 0 0.3 0.3 {}
T {4 fins: rst header, keeps the 2-fin pull-up's strength} 2075 294 0 0 0.12 0.12 {}
T {2 fins: local logic load} 1820 370 0 0 0.12 0.12 {}
T {as N29} 2240 384 0 0 0.12 0.12 {}
T {as N29} 2110 534 0 0 0.12 0.12 {}
T {as N29} 2130 622 0 0 0.12 0.12 {}
T {1 fin: static clear,} 2420 538 0 0 0.12 0.12 {}
T {least load on both_b} 2420 550 0 0 0.12 0.12 {}
T {6 fins: drives four reset gates,} 2635 394 0 0 0.12 0.12 {}
T {two fins make up for the} 2635 406 0 0 0.12 0.12 {}
T {clear's drain on both_b} 2635 418 0 0 0.12 0.12 {}
T {4 fins: drives four reset gates} 2635 594 0 0 0.12 0.12 {}
N -220 -100 20 -100 {}
N 20 -100 320 -100 {}
N 320 -100 620 -100 {}
N 620 -100 960 -100 {}
N 960 -100 1240 -100 {}
N 1240 -100 1560 -100 {}
N -220 300 20 300 {}
N 20 300 320 300 {}
N 320 300 620 300 {}
N 620 300 960 300 {}
N 960 300 1240 300 {}
N 1240 300 1560 300 {}
N 20 0 50 0 {}
N 20 100 50 100 {}
N 20 200 50 200 {}
N 20 -30 20 -100 {}
N 20 30 20 70 {}
N 20 130 20 150 {}
N 20 150 20 170 {}
N 20 230 20 300 {}
N -220 0 -20 0 {}
N -20 100 -40 100 {}
N -40 100 -40 180 {}
N -40 180 -40 200 {}
N -40 200 -20 200 {}
N -40 180 -100 180 {}
N 320 0 350 0 {}
N 320 200 350 200 {}
N 320 30 320 110 {}
N 320 110 320 170 {}
N 280 0 260 0 {}
N 260 0 260 150 {}
N 260 150 260 200 {}
N 260 200 280 200 {}
N 320 -30 320 -100 {}
N 320 230 320 300 {}
N 620 0 650 0 {}
N 620 200 650 200 {}
N 620 30 620 150 {}
N 620 150 620 170 {}
N 580 0 560 0 {}
N 560 0 560 110 {}
N 560 110 560 200 {}
N 560 200 580 200 {}
N 620 -30 620 -100 {}
N 620 230 620 300 {}
N 20 150 260 150 {}
N 260 150 620 150 {}
N 620 150 880 150 {}
N 320 110 560 110 {}
N 960 0 990 0 {}
N 960 100 930 100 {}
N 960 200 990 200 {}
N 960 -30 960 -100 {}
N 960 30 960 50 {}
N 960 50 960 70 {}
N 960 130 960 170 {}
N 960 230 960 300 {}
N 920 0 880 0 {}
N 880 0 880 150 {}
N 880 150 880 200 {}
N 880 200 920 200 {}
N 1240 0 1210 0 {}
N 1240 200 1210 200 {}
N 1240 30 1240 50 {}
N 1240 50 1240 170 {}
N 1280 0 1300 0 {}
N 1300 0 1300 150 {}
N 1300 150 1300 200 {}
N 1300 200 1280 200 {}
N 1240 -30 1240 -100 {}
N 1240 230 1240 300 {}
N 1560 0 1590 0 {}
N 1560 200 1590 200 {}
N 1560 30 1560 150 {}
N 1560 150 1560 170 {}
N 1520 0 1500 0 {}
N 1500 0 1500 50 {}
N 1500 50 1500 200 {}
N 1500 200 1520 200 {}
N 1560 -30 1560 -100 {}
N 1560 230 1560 300 {}
N 960 50 1240 50 {}
N 1240 50 1500 50 {}
N 1560 150 1300 150 {}
N 1560 150 1760 150 {}
N -220 500 20 500 {}
N 20 500 320 500 {}
N 320 500 620 500 {}
N 620 500 960 500 {}
N 960 500 1240 500 {}
N 1240 500 1560 500 {}
N -220 900 20 900 {}
N 20 900 320 900 {}
N 320 900 620 900 {}
N 620 900 960 900 {}
N 960 900 1240 900 {}
N 1240 900 1560 900 {}
N 20 600 50 600 {}
N 20 700 50 700 {}
N 20 800 50 800 {}
N 20 570 20 500 {}
N 20 630 20 670 {}
N 20 730 20 750 {}
N 20 750 20 770 {}
N 20 830 20 900 {}
N -220 600 -20 600 {}
N -20 700 -40 700 {}
N -40 700 -40 780 {}
N -40 780 -40 800 {}
N -40 800 -20 800 {}
N -40 780 -100 780 {}
N 320 600 350 600 {}
N 320 800 350 800 {}
N 320 630 320 710 {}
N 320 710 320 770 {}
N 280 600 260 600 {}
N 260 600 260 750 {}
N 260 750 260 800 {}
N 260 800 280 800 {}
N 320 570 320 500 {}
N 320 830 320 900 {}
N 620 600 650 600 {}
N 620 800 650 800 {}
N 620 630 620 750 {}
N 620 750 620 770 {}
N 580 600 560 600 {}
N 560 600 560 710 {}
N 560 710 560 800 {}
N 560 800 580 800 {}
N 620 570 620 500 {}
N 620 830 620 900 {}
N 20 750 260 750 {}
N 260 750 620 750 {}
N 620 750 880 750 {}
N 320 710 560 710 {}
N 960 600 990 600 {}
N 960 700 930 700 {}
N 960 800 990 800 {}
N 960 570 960 500 {}
N 960 630 960 650 {}
N 960 650 960 670 {}
N 960 730 960 770 {}
N 960 830 960 900 {}
N 920 600 880 600 {}
N 880 600 880 750 {}
N 880 750 880 800 {}
N 880 800 920 800 {}
N 1240 600 1210 600 {}
N 1240 800 1210 800 {}
N 1240 630 1240 650 {}
N 1240 650 1240 770 {}
N 1280 600 1300 600 {}
N 1300 600 1300 750 {}
N 1300 750 1300 800 {}
N 1300 800 1280 800 {}
N 1240 570 1240 500 {}
N 1240 830 1240 900 {}
N 1560 600 1590 600 {}
N 1560 800 1590 800 {}
N 1560 630 1560 750 {}
N 1560 750 1560 770 {}
N 1520 600 1500 600 {}
N 1500 600 1500 650 {}
N 1500 650 1500 800 {}
N 1500 800 1520 800 {}
N 1560 570 1560 500 {}
N 1560 830 1560 900 {}
N 960 650 1240 650 {}
N 1240 650 1500 650 {}
N 1560 750 1300 750 {}
N 1560 750 1760 750 {}
N 1880 200 2000 200 {}
N 2000 200 2560 200 {}
N 1880 700 2080 700 {}
N 2080 700 2400 700 {}
N 2400 700 2560 700 {}
N 2000 300 2030 300 {}
N 2000 400 2030 400 {}
N 2160 400 2130 400 {}
N 2080 520 2110 520 {}
N 2080 610 2050 610 {}
N 2400 520 2430 520 {}
N 2000 270 2000 200 {}
N 1860 300 1960 300 {}
N 2000 330 2000 350 {}
N 2000 350 2000 370 {}
N 2000 350 2160 350 {}
N 2160 350 2160 370 {}
N 2000 430 2000 460 {}
N 2000 460 2080 460 {}
N 2080 460 2160 460 {}
N 2160 460 2160 430 {}
N 2080 460 2080 490 {}
N 2080 550 2080 580 {}
N 2080 640 2080 700 {}
N 1960 400 1940 400 {}
N 1940 400 1940 490 {}
N 1940 490 1940 520 {}
N 1940 520 2040 520 {}
N 1940 490 1890 490 {}
N 2200 400 2220 400 {}
N 2220 400 2220 420 {}
N 2220 420 2220 610 {}
N 2220 610 2120 610 {}
N 2220 420 2270 420 {}
N 2160 460 2400 460 {}
N 2400 460 2400 490 {}
N 2400 550 2400 700 {}
N 2560 400 2590 400 {}
N 2560 600 2590 600 {}
N 2560 430 2560 500 {}
N 2560 500 2560 570 {}
N 2520 400 2500 400 {}
N 2500 400 2500 460 {}
N 2500 460 2500 600 {}
N 2500 600 2520 600 {}
N 2560 370 2560 200 {}
N 2560 630 2560 700 {}
N 2400 460 2500 460 {}
N 2560 500 2640 500 {}
