v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -50 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 50 0 0 {name=p4 lab=inn}
C {opin.sym} 2100 -50 0 0 {name=p5 lab=outp}
C {opin.sym} 2100 50 0 0 {name=p6 lab=outn}
C {pfet.sym} 0 -100 2 1 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 50 -100 0 1 {name=l7 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 50 100 0 1 {name=l8 lab=vss}
C {pfet.sym} 260 -100 2 1 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 310 -100 0 1 {name=l9 lab=vdd}
C {nfet.sym} 260 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 310 100 0 1 {name=l10 lab=vss}
C {pfet.sym} 520 -100 2 1 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 570 -100 0 1 {name=l11 lab=vdd}
C {nfet.sym} 520 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 570 100 0 1 {name=l12 lab=vss}
C {pfet.sym} 780 -100 2 1 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 830 -100 0 1 {name=l13 lab=vdd}
C {nfet.sym} 780 100 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 830 100 0 1 {name=l14 lab=vss}
C {pfet.sym} 1040 -100 2 1 {name=N9 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1090 -100 0 1 {name=l15 lab=vdd}
C {nfet.sym} 1040 100 0 0 {name=N10 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1090 100 0 1 {name=l16 lab=vss}
C {pfet.sym} 1300 -100 2 1 {name=N11 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1350 -100 0 1 {name=l17 lab=vdd}
C {nfet.sym} 1300 100 0 0 {name=N12 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1350 100 0 1 {name=l18 lab=vss}
C {pfet.sym} 1560 -100 2 1 {name=N13 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1610 -100 0 1 {name=l19 lab=vdd}
C {nfet.sym} 1560 100 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1610 100 0 1 {name=l20 lab=vss}
C {pfet.sym} 1820 -100 2 1 {name=N15 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1870 -100 0 1 {name=l21 lab=vdd}
C {nfet.sym} 1820 100 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1870 100 0 1 {name=l22 lab=vss}
T {4 fins: light load on the ring} 55 -86 0 0 0.12 0.12 {}
T {3 fins: trip point near mid-supply} 55 114 0 0 0.12 0.12 {}
T {as N1} 315 -86 0 0 0.12 0.12 {}
T {as N2} 315 114 0 0 0.12 0.12 {}
T {1 fin: weak cross-coupling} 575 -86 0 0 0.12 0.12 {}
T {1 fin: weak cross-coupling} 575 114 0 0 0.12 0.12 {}
T {as N5} 835 -86 0 0 0.12 0.12 {}
T {as N6} 835 114 0 0 0.12 0.12 {}
T {12 fins: drives the divider} 1095 -86 0 0 0.12 0.12 {}
T {and corrector} 1095 -75 0 0 0.12 0.12 {}
T {10 fins: rise matches fall} 1095 114 0 0 0.12 0.12 {}
T {as N9} 1355 -86 0 0 0.12 0.12 {}
T {as N10} 1355 114 0 0 0.12 0.12 {}
T {3 fins: pulls the edges} 1615 -86 0 0 0.12 0.12 {}
T {into line} 1615 -75 0 0 0.12 0.12 {}
T {3 fins: pulls the edges} 1615 114 0 0 0.12 0.12 {}
T {into line} 1615 125 0 0 0.12 0.12 {}
T {as N13} 1875 -86 0 0 0.12 0.12 {}
T {as N14} 1875 114 0 0 0.12 0.12 {}
T {input inverters} -40 -280 0 0 0.3 0.3 {}
T {weak latch} 480 -280 0 0 0.3 0.3 {}
T {output drivers} 1000 -280 0 0 0.3 0.3 {}
T {output latch} 1520 -280 0 0 0.3 0.3 {}
N 20 -100 50 -100 {}
N 20 100 50 100 {}
N 20 -70 20 -20 {}
N 20 -20 20 70 {}
N -20 -100 -40 -100 {}
N -40 -100 -40 -50 {}
N -40 -50 -40 100 {}
N -40 100 -20 100 {}
N 20 -130 20 -200 {}
N 20 130 20 200 {}
N 280 -100 310 -100 {}
N 280 100 310 100 {}
N 280 -70 280 20 {}
N 280 20 280 70 {}
N 240 -100 220 -100 {}
N 220 -100 220 50 {}
N 220 50 220 100 {}
N 220 100 240 100 {}
N 280 -130 280 -200 {}
N 280 130 280 200 {}
N 540 -100 570 -100 {}
N 540 100 570 100 {}
N 540 -70 540 -20 {}
N 540 -20 540 70 {}
N 500 -100 480 -100 {}
N 480 -100 480 20 {}
N 480 20 480 100 {}
N 480 100 500 100 {}
N 540 -130 540 -200 {}
N 540 130 540 200 {}
N 800 -100 830 -100 {}
N 800 100 830 100 {}
N 800 -70 800 20 {}
N 800 20 800 70 {}
N 760 -100 740 -100 {}
N 740 -100 740 -20 {}
N 740 -20 740 100 {}
N 740 100 760 100 {}
N 800 -130 800 -200 {}
N 800 130 800 200 {}
N 1060 -100 1090 -100 {}
N 1060 100 1090 100 {}
N 1060 -70 1060 -50 {}
N 1060 -50 1060 70 {}
N 1020 -100 1000 -100 {}
N 1000 -100 1000 -20 {}
N 1000 -20 1000 100 {}
N 1000 100 1020 100 {}
N 1060 -130 1060 -200 {}
N 1060 130 1060 200 {}
N 1320 -100 1350 -100 {}
N 1320 100 1350 100 {}
N 1320 -70 1320 50 {}
N 1320 50 1320 70 {}
N 1280 -100 1260 -100 {}
N 1260 -100 1260 20 {}
N 1260 20 1260 100 {}
N 1260 100 1280 100 {}
N 1320 -130 1320 -200 {}
N 1320 130 1320 200 {}
N 1580 -100 1610 -100 {}
N 1580 100 1610 100 {}
N 1580 -70 1580 -50 {}
N 1580 -50 1580 70 {}
N 1540 -100 1520 -100 {}
N 1520 -100 1520 50 {}
N 1520 50 1520 100 {}
N 1520 100 1540 100 {}
N 1580 -130 1580 -200 {}
N 1580 130 1580 200 {}
N 1840 -100 1870 -100 {}
N 1840 100 1870 100 {}
N 1840 -70 1840 50 {}
N 1840 50 1840 70 {}
N 1800 -100 1780 -100 {}
N 1780 -100 1780 -50 {}
N 1780 -50 1780 100 {}
N 1780 100 1800 100 {}
N 1840 -130 1840 -200 {}
N 1840 130 1840 200 {}
N -200 -200 20 -200 {}
N 20 -200 280 -200 {}
N 280 -200 540 -200 {}
N 540 -200 800 -200 {}
N 800 -200 1060 -200 {}
N 1060 -200 1320 -200 {}
N 1320 -200 1580 -200 {}
N 1580 -200 1840 -200 {}
N -200 200 20 200 {}
N 20 200 280 200 {}
N 280 200 540 200 {}
N 540 200 800 200 {}
N 800 200 1060 200 {}
N 1060 200 1320 200 {}
N 1320 200 1580 200 {}
N 1580 200 1840 200 {}
N -200 -50 -40 -50 {}
N -200 50 220 50 {}
N 20 -20 540 -20 {}
N 540 -20 740 -20 {}
N 740 -20 1000 -20 {}
N 280 20 480 20 {}
N 480 20 800 20 {}
N 800 20 1260 20 {}
N 1060 -50 1580 -50 {}
N 1580 -50 1780 -50 {}
N 1780 -50 2100 -50 {}
N 1320 50 1520 50 {}
N 1520 50 1840 50 {}
N 1840 50 2100 50 {}
