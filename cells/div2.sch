v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -80 220 0 0 {name=p3 lab=clk}
C {ipin.sym} -80 460 0 0 {name=p4 lab=rst}
C {opin.sym} 2320 370 0 0 {name=p5 lab=q}
C {opin.sym} 2640 220 0 0 {name=p6 lab=qb}
C {pfet.sym} 0 70 2 1 {name=N1 model=pmos_lvt l=20n nfin=1}
T {minimum: 250 MHz clock} 45 82 0 0 0.15 0.15 {}
C {nfet.sym} 0 320 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
T {as N1} 45 332 0 0 0.15 0.15 {}
C {pfet.sym} 220 70 2 1 {name=N3 model=pmos_lvt l=20n nfin=1}
T {as N1} 265 82 0 0 0.15 0.15 {}
C {nfet.sym} 220 320 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
T {as N1} 265 332 0 0 0.15 0.15 {}
C {nfet.sym} 700 270 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
T {as N1} 745 282 0 0 0.15 0.15 {}
C {pfet.sym} 480 270 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
T {as N1} 525 282 0 0 0.15 0.15 {}
C {pfet.sym} 900 70 2 1 {name=N7 model=pmos_lvt l=20n nfin=2}
T {2 fins: two in series} 945 82 0 0 0.15 0.15 {}
C {pfet.sym} 900 170 2 1 {name=N8 model=pmos_lvt l=20n nfin=2}
T {as N7} 945 182 0 0 0.15 0.15 {}
C {nfet.sym} 900 320 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
T {as N1} 945 332 0 0 0.15 0.15 {}
C {nfet.sym} 1120 320 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
T {as N1} 1165 332 0 0 0.15 0.15 {}
C {pfet.sym} 540 610 2 1 {name=N11 model=pmos_lvt l=20n nfin=1}
T {as N1} 585 622 0 0 0.15 0.15 {}
C {nfet.sym} 540 860 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
T {as N1} 585 872 0 0 0.15 0.15 {}
C {nfet.sym} 980 770 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
T {as N1} 1025 782 0 0 0.15 0.15 {}
C {pfet.sym} 760 770 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
T {as N1} 805 782 0 0 0.15 0.15 {}
C {nfet.sym} 1580 270 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
T {as N1} 1625 282 0 0 0.15 0.15 {}
C {pfet.sym} 1360 270 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
T {as N1} 1405 282 0 0 0.15 0.15 {}
C {pfet.sym} 1780 70 2 1 {name=N17 model=pmos_lvt l=20n nfin=2}
T {as N7} 1825 82 0 0 0.15 0.15 {}
C {pfet.sym} 1780 170 2 1 {name=N18 model=pmos_lvt l=20n nfin=2}
T {as N7} 1825 182 0 0 0.15 0.15 {}
C {nfet.sym} 1780 320 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
T {as N1} 1825 332 0 0 0.15 0.15 {}
C {nfet.sym} 2000 320 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
T {as N1} 2045 332 0 0 0.15 0.15 {}
C {pfet.sym} 1440 610 2 1 {name=N21 model=pmos_lvt l=20n nfin=1}
T {as N1} 1485 622 0 0 0.15 0.15 {}
C {nfet.sym} 1440 860 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
T {as N1} 1485 872 0 0 0.15 0.15 {}
C {nfet.sym} 1880 770 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
T {as N1} 1925 782 0 0 0.15 0.15 {}
C {pfet.sym} 1660 770 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
T {as N1} 1705 782 0 0 0.15 0.15 {}
C {pfet.sym} 2440 70 2 1 {name=N25 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives the phase generator} 2485 82 0 0 0.15 0.15 {}
C {nfet.sym} 2440 320 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
T {as N25} 2485 332 0 0 0.15 0.15 {}
C {lab_pin.sym} 110 270 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 300 220 0 1 {name=l2 lab=clki}
C {lab_pin.sym} 460 270 0 0 {name=l3 lab=clki}
C {lab_pin.sym} 680 270 0 0 {name=l4 lab=clkb}
C {lab_pin.sym} 610 170 0 1 {name=l5 lab=qb}
C {lab_pin.sym} 880 170 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 1100 320 0 0 {name=l7 lab=rst}
C {lab_pin.sym} 610 370 0 1 {name=l8 lab=master}
C {lab_pin.sym} 1340 270 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 1560 270 0 0 {name=l10 lab=clki}
C {lab_pin.sym} 1260 170 0 1 {name=l11 lab=master_out}
C {lab_pin.sym} 1760 170 0 0 {name=l12 lab=rst}
C {lab_pin.sym} 1980 320 0 0 {name=l13 lab=rst}
C {lab_pin.sym} 1490 370 0 1 {name=l14 lab=slave}
C {lab_pin.sym} 420 540 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 940 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 460 720 0 0 {name=l17 lab=master_out}
C {lab_pin.sym} 740 770 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 960 770 0 0 {name=l19 lab=clki}
C {lab_pin.sym} 880 860 0 1 {name=l20 lab=master}
C {lab_pin.sym} 1360 720 0 0 {name=l21 lab=q}
C {lab_pin.sym} 1640 770 0 0 {name=l22 lab=clki}
C {lab_pin.sym} 1860 770 0 0 {name=l23 lab=clkb}
C {lab_pin.sym} 1780 860 0 1 {name=l24 lab=slave}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 240 70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 240 320 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 500 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 720 270 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 920 70 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 920 170 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 920 320 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1140 320 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1380 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1600 270 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1800 70 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1800 170 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1800 320 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 320 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2460 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2460 320 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 560 610 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 560 860 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 780 770 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1000 770 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1460 610 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1460 860 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1680 770 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1900 770 0 1 {name=l50 lab=vss}
T {clock buffer} -60 -90 0 0 0.3 0.3 {}
T {master latch, open while clk is low} 420 -90 0 0 0.3 0.3 {}
T {master_out = not(master + rst)} 840 -50 0 0 0.2 0.2 {}
T {slave latch, open while clk is high} 1300 -90 0 0 0.3 0.3 {}
T {q = not(slave + rst), reset forces q low} 1720 -50 0 0 0.2 0.2 {}
T {output} 2220 -90 0 0 0.3 0.3 {}
T {keepers, each on while its latch holds} 420 470 0 0 0.3 0.3 {}
N 20 40 20 0 {}
N 20 350 20 400 {}
N 20 100 20 220 {}
N 20 220 20 290 {}
N -20 70 -20 220 {}
N -20 220 -20 320 {}
N 240 40 240 0 {}
N 240 350 240 400 {}
N 240 100 240 220 {}
N 240 220 240 290 {}
N 200 70 200 220 {}
N 200 220 200 320 {}
N -80 220 -20 220 {}
N 20 220 110 220 {}
N 110 220 200 220 {}
N 110 220 110 270 {}
N 240 220 300 220 {}
N 500 240 500 220 {}
N 500 220 610 220 {}
N 610 220 720 220 {}
N 720 220 720 240 {}
N 500 300 500 320 {}
N 500 320 610 320 {}
N 610 320 720 320 {}
N 720 320 720 300 {}
N 610 220 610 170 {}
N 920 40 920 0 {}
N 920 100 920 140 {}
N 920 200 920 220 {}
N 920 220 920 290 {}
N 920 220 1140 220 {}
N 1140 220 1140 290 {}
N 920 350 920 400 {}
N 1140 350 1140 400 {}
N 720 320 820 320 {}
N 610 320 610 370 {}
N 820 70 820 320 {}
N 820 70 880 70 {}
N 820 320 880 320 {}
N 1380 240 1380 220 {}
N 1380 220 1600 220 {}
N 1600 220 1600 240 {}
N 1380 300 1380 320 {}
N 1380 320 1490 320 {}
N 1490 320 1600 320 {}
N 1600 320 1600 300 {}
N 1140 220 1260 220 {}
N 1260 220 1380 220 {}
N 1260 220 1260 170 {}
N 1800 40 1800 0 {}
N 1800 100 1800 140 {}
N 1800 200 1800 220 {}
N 1800 220 1800 290 {}
N 1800 220 2020 220 {}
N 2020 220 2020 290 {}
N 1800 350 1800 400 {}
N 2020 350 2020 400 {}
N 1600 320 1700 320 {}
N 1490 320 1490 370 {}
N 1700 70 1700 320 {}
N 1700 70 1760 70 {}
N 1700 320 1760 320 {}
N 2460 40 2460 0 {}
N 2460 350 2460 400 {}
N 2460 100 2460 220 {}
N 2460 220 2460 290 {}
N 2420 70 2420 220 {}
N 2420 220 2420 320 {}
N 2020 220 2280 220 {}
N 2280 220 2420 220 {}
N 2280 220 2280 370 {}
N 2280 370 2320 370 {}
N 2460 220 2640 220 {}
N -160 0 20 0 {}
N 20 0 240 0 {}
N 240 0 920 0 {}
N 920 0 1800 0 {}
N 1800 0 2460 0 {}
N -160 400 20 400 {}
N 20 400 240 400 {}
N 240 400 920 400 {}
N 920 400 1140 400 {}
N 1140 400 1800 400 {}
N 1800 400 2020 400 {}
N 2020 400 2460 400 {}
N 420 540 560 540 {}
N 560 540 1460 540 {}
N 420 940 560 940 {}
N 560 940 1460 940 {}
N 560 580 560 540 {}
N 560 890 560 940 {}
N 560 640 560 720 {}
N 560 720 560 830 {}
N 520 610 520 720 {}
N 520 720 520 860 {}
N 460 720 520 720 {}
N 780 740 780 720 {}
N 780 720 1000 720 {}
N 1000 720 1000 740 {}
N 780 800 780 820 {}
N 780 820 880 820 {}
N 880 820 1000 820 {}
N 1000 820 1000 800 {}
N 560 720 780 720 {}
N 880 820 880 860 {}
N 1460 580 1460 540 {}
N 1460 890 1460 940 {}
N 1460 640 1460 720 {}
N 1460 720 1460 830 {}
N 1420 610 1420 720 {}
N 1420 720 1420 860 {}
N 1360 720 1420 720 {}
N 1680 740 1680 720 {}
N 1680 720 1900 720 {}
N 1900 720 1900 740 {}
N 1680 800 1680 820 {}
N 1680 820 1780 820 {}
N 1780 820 1900 820 {}
N 1900 820 1900 800 {}
N 1460 720 1680 720 {}
N 1780 820 1780 860 {}
