v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 220 0 0 {name=p3 lab=in}
C {opin.sym} 1760 220 0 0 {name=p4 lab=phi1}
C {opin.sym} 1480 370 0 0 {name=p5 lab=phi1b}
C {opin.sym} 1760 780 0 0 {name=p6 lab=phi2}
C {opin.sym} 1480 930 0 0 {name=p7 lab=phi2b}
C {pfet.sym} 0 70 2 1 {name=N1 model=pmos_lvt l=20n nfin=1}
T {1 fin: 125 MHz input} 45 82 0 0 0.15 0.15 {}
C {nfet.sym} 0 320 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
T {as N1} 45 332 0 0 0.15 0.15 {}
C {pfet.sym} 440 70 2 1 {name=N3 model=pmos_lvt l=20n nfin=2}
T {2 fins: two in series} 485 82 0 0 0.15 0.15 {}
C {pfet.sym} 440 170 2 1 {name=N4 model=pmos_lvt l=20n nfin=2}
T {as N3} 485 182 0 0 0.15 0.15 {}
C {nfet.sym} 440 320 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
T {1 fin: each pulls down alone} 485 332 0 0 0.15 0.15 {}
C {nfet.sym} 660 320 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
T {as N5} 705 332 0 0 0.15 0.15 {}
C {pfet.sym} 900 70 2 1 {name=N7 model=pmos_lvt l=20n nfin=1}
T {1 fin: part of the dead time} 945 82 0 0 0.15 0.15 {}
C {nfet.sym} 900 320 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
T {as N7} 945 332 0 0 0.15 0.15 {}
C {pfet.sym} 1120 70 2 1 {name=N9 model=pmos_lvt l=20n nfin=1}
T {as N7} 1165 82 0 0 0.15 0.15 {}
C {nfet.sym} 1120 320 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
T {as N7} 1165 332 0 0 0.15 0.15 {}
C {pfet.sym} 1340 70 2 1 {name=N11 model=pmos_lvt l=20n nfin=2}
T {as N13} 1385 82 0 0 0.15 0.15 {}
C {nfet.sym} 1340 320 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
T {as N13} 1385 332 0 0 0.15 0.15 {}
C {pfet.sym} 1560 70 2 1 {name=N13 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives two switch gates} 1605 82 0 0 0.15 0.15 {}
C {nfet.sym} 1560 320 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
T {as N13} 1605 332 0 0 0.15 0.15 {}
C {pfet.sym} 440 630 2 1 {name=N15 model=pmos_lvt l=20n nfin=2}
T {as N3} 485 642 0 0 0.15 0.15 {}
C {pfet.sym} 440 730 2 1 {name=N16 model=pmos_lvt l=20n nfin=2}
T {as N3} 485 742 0 0 0.15 0.15 {}
C {nfet.sym} 440 880 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
T {as N5} 485 892 0 0 0.15 0.15 {}
C {nfet.sym} 660 880 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
T {as N5} 705 892 0 0 0.15 0.15 {}
C {pfet.sym} 900 630 2 1 {name=N19 model=pmos_lvt l=20n nfin=1}
T {as N7} 945 642 0 0 0.15 0.15 {}
C {nfet.sym} 900 880 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
T {as N7} 945 892 0 0 0.15 0.15 {}
C {pfet.sym} 1120 630 2 1 {name=N21 model=pmos_lvt l=20n nfin=1}
T {as N7} 1165 642 0 0 0.15 0.15 {}
C {nfet.sym} 1120 880 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
T {as N7} 1165 892 0 0 0.15 0.15 {}
C {pfet.sym} 1340 630 2 1 {name=N23 model=pmos_lvt l=20n nfin=2}
T {as N13} 1385 642 0 0 0.15 0.15 {}
C {nfet.sym} 1340 880 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
T {as N13} 1385 892 0 0 0.15 0.15 {}
C {pfet.sym} 1560 630 2 1 {name=N25 model=pmos_lvt l=20n nfin=2}
T {as N13} 1605 642 0 0 0.15 0.15 {}
C {nfet.sym} 1560 880 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
T {as N13} 1605 892 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l1 lab=phi2}
C {lab_pin.sym} 640 320 0 0 {name=l2 lab=phi2}
C {lab_pin.sym} 300 780 0 0 {name=l3 lab=in}
C {lab_pin.sym} 420 730 0 0 {name=l4 lab=phi1}
C {lab_pin.sym} 640 880 0 0 {name=l5 lab=phi1}
C {lab_pin.sym} 300 560 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 300 960 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 460 70 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 460 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 320 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 680 320 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 920 70 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 920 320 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1140 70 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1140 320 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1360 70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1360 320 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1580 70 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1580 320 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 460 630 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 460 730 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 460 880 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 680 880 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 920 630 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 920 880 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1140 630 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1140 880 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1360 630 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1360 880 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1580 630 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1580 880 0 1 {name=l33 lab=vss}
T {input} -60 -130 0 0 0.3 0.3 {}
T {phase 1} 320 -130 0 0 0.3 0.3 {}
T {phase 1 waits for phase 2 low} 320 -90 0 0 0.2 0.2 {}
T {phase 2} 320 430 0 0 0.3 0.3 {}
T {phase 2 waits for phase 1 low} 320 470 0 0 0.2 0.2 {}
N 20 40 20 0 {}
N 20 350 20 400 {}
N 20 100 20 220 {}
N 20 220 20 290 {}
N -20 70 -20 220 {}
N -20 220 -20 320 {}
N -100 220 -20 220 {}
N 460 40 460 0 {}
N 460 100 460 140 {}
N 460 200 460 220 {}
N 460 220 460 290 {}
N 460 220 680 220 {}
N 680 220 680 290 {}
N 460 350 460 400 {}
N 680 350 680 400 {}
N 360 70 360 220 {}
N 360 220 360 320 {}
N 360 70 420 70 {}
N 360 320 420 320 {}
N 20 220 360 220 {}
N 920 40 920 0 {}
N 920 350 920 400 {}
N 920 100 920 220 {}
N 920 220 920 290 {}
N 880 70 880 220 {}
N 880 220 880 320 {}
N 680 220 880 220 {}
N 1140 40 1140 0 {}
N 1140 350 1140 400 {}
N 1140 100 1140 220 {}
N 1140 220 1140 290 {}
N 1100 70 1100 220 {}
N 1100 220 1100 320 {}
N 920 220 1100 220 {}
N 1360 40 1360 0 {}
N 1360 350 1360 400 {}
N 1360 100 1360 220 {}
N 1360 220 1360 290 {}
N 1320 70 1320 220 {}
N 1320 220 1320 320 {}
N 1140 220 1320 220 {}
N 1580 40 1580 0 {}
N 1580 350 1580 400 {}
N 1580 100 1580 220 {}
N 1580 220 1580 290 {}
N 1540 70 1540 220 {}
N 1540 220 1540 320 {}
N 1360 220 1450 220 {}
N 1450 220 1540 220 {}
N 1450 220 1450 370 {}
N 1450 370 1480 370 {}
N 1580 220 1760 220 {}
N -160 0 20 0 {}
N 20 0 460 0 {}
N 460 0 920 0 {}
N 920 0 1140 0 {}
N 1140 0 1360 0 {}
N 1360 0 1580 0 {}
N -160 400 20 400 {}
N 20 400 460 400 {}
N 460 400 680 400 {}
N 680 400 920 400 {}
N 920 400 1140 400 {}
N 1140 400 1360 400 {}
N 1360 400 1580 400 {}
N 460 600 460 560 {}
N 460 660 460 700 {}
N 460 760 460 780 {}
N 460 780 460 850 {}
N 460 780 680 780 {}
N 680 780 680 850 {}
N 460 910 460 960 {}
N 680 910 680 960 {}
N 360 630 360 780 {}
N 360 780 360 880 {}
N 360 630 420 630 {}
N 360 880 420 880 {}
N 300 780 360 780 {}
N 920 600 920 560 {}
N 920 910 920 960 {}
N 920 660 920 780 {}
N 920 780 920 850 {}
N 880 630 880 780 {}
N 880 780 880 880 {}
N 680 780 880 780 {}
N 1140 600 1140 560 {}
N 1140 910 1140 960 {}
N 1140 660 1140 780 {}
N 1140 780 1140 850 {}
N 1100 630 1100 780 {}
N 1100 780 1100 880 {}
N 920 780 1100 780 {}
N 1360 600 1360 560 {}
N 1360 910 1360 960 {}
N 1360 660 1360 780 {}
N 1360 780 1360 850 {}
N 1320 630 1320 780 {}
N 1320 780 1320 880 {}
N 1140 780 1320 780 {}
N 1580 600 1580 560 {}
N 1580 910 1580 960 {}
N 1580 660 1580 780 {}
N 1580 780 1580 850 {}
N 1540 630 1540 780 {}
N 1540 780 1540 880 {}
N 1360 780 1450 780 {}
N 1450 780 1540 780 {}
N 1450 780 1450 930 {}
N 1450 930 1480 930 {}
N 1580 780 1760 780 {}
N 300 560 460 560 {}
N 460 560 920 560 {}
N 920 560 1140 560 {}
N 1140 560 1360 560 {}
N 1360 560 1580 560 {}
N 300 960 460 960 {}
N 460 960 680 960 {}
N 680 960 920 960 {}
N 920 960 1140 960 {}
N 1140 960 1360 960 {}
N 1360 960 1580 960 {}
