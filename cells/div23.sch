v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 540 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 140 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 200 0 0 {name=p4 lab=p}
C {ipin.sym} 0 260 0 0 {name=p5 lab=m}
C {ipin.sym} 0 320 0 0 {name=p6 lab=rst}
C {opin.sym} 4320 320 0 0 {name=p7 lab=fo}
C {opin.sym} 3580 320 0 0 {name=p8 lab=mo}
C {opin.sym} 3250 420 0 0 {name=p9 lab=mob}
C {pfet.sym} 300 70 2 1 {name=N1 model=pmos_slvt l=20n nfin=2}
T {2 fins: three in series charge x in half a cycle} 345 82 0 0 0.15 0.15 {}
C {pfet.sym} 300 170 2 1 {name=N2 model=pmos_slvt l=20n nfin=2}
T {2 fins: three in series charge x in half a cycle} 345 182 0 0 0.15 0.15 {}
C {pfet.sym} 560 170 2 1 {name=N3 model=pmos_slvt l=20n nfin=2}
T {2 fins: matches the parallel device} 605 182 0 0 0.15 0.15 {}
C {pfet.sym} 300 270 2 1 {name=N4 model=pmos_slvt l=20n nfin=2}
T {2 fins: in series with the data devices, next to x} 345 282 0 0 0.15 0.15 {}
C {nfet.sym} 300 370 0 0 {name=N5 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 345 382 0 0 0.15 0.15 {}
C {nfet.sym} 560 370 0 0 {name=N6 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 605 382 0 0 0.15 0.15 {}
T {p next to x, so the node under it, which floats while p is 0, never reaches x} 605 402 0 0 0.15 0.15 {}
C {nfet.sym} 560 470 0 0 {name=N7 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 605 482 0 0 0.15 0.15 {}
C {pfet.sym} 880 70 2 1 {name=N8 model=pmos_slvt l=20n nfin=2}
T {2 fins: precharge within half a cycle} 925 82 0 0 0.15 0.15 {}
C {nfet.sym} 880 370 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
T {2 fins: evaluate early in the high phase} 925 382 0 0 0.15 0.15 {}
C {nfet.sym} 880 470 0 0 {name=N11 model=nmos_slvt l=20n nfin=2}
T {2 fins: evaluate early in the high phase} 925 482 0 0 0.15 0.15 {}
C {pfet.sym} 1200 70 2 1 {name=N12 model=pmos_slvt l=20n nfin=2}
T {2 fins: output rise sets the loop delay} 1245 82 0 0 0.15 0.15 {}
C {nfet.sym} 1200 370 0 0 {name=N13 model=nmos_slvt l=20n nfin=2}
T {2 fins: output fall sets the loop delay} 1245 382 0 0 0.15 0.15 {}
C {nfet.sym} 1200 470 0 0 {name=N14 model=nmos_slvt l=20n nfin=2}
T {2 fins: output fall sets the loop delay} 1245 482 0 0 0.15 0.15 {}
C {nfet.sym} 1460 370 0 0 {name=N15 model=nmos_slvt l=20n nfin=1}
T {1 fin: clears the output while every clock is held low} 1505 382 0 0 0.15 0.15 {}
C {pfet.sym} 1800 70 2 1 {name=N16 model=pmos_slvt l=20n nfin=1}
T {1 fin: two in series charge x in half a cycle} 1845 82 0 0 0.15 0.15 {}
C {pfet.sym} 2060 70 2 1 {name=N17 model=pmos_slvt l=20n nfin=1}
T {1 fin: two in series charge x in half a cycle} 2105 82 0 0 0.15 0.15 {}
C {pfet.sym} 1800 170 2 1 {name=N18 model=pmos_slvt l=20n nfin=1}
T {1 fin: in series with the data devices, next to x} 1845 182 0 0 0.15 0.15 {}
C {nfet.sym} 1800 370 0 0 {name=N19 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 1845 382 0 0 0.15 0.15 {}
C {nfet.sym} 1800 470 0 0 {name=N20 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 1845 482 0 0 0.15 0.15 {}
C {pfet.sym} 2380 70 2 1 {name=N21 model=pmos_slvt l=20n nfin=2}
T {2 fins: precharge within half a cycle} 2425 82 0 0 0.15 0.15 {}
C {nfet.sym} 2380 370 0 0 {name=N22 model=nmos_slvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 2425 382 0 0 0.15 0.15 {}
C {nfet.sym} 2380 470 0 0 {name=N24 model=nmos_slvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 2425 482 0 0 0.15 0.15 {}
C {pfet.sym} 2700 70 2 1 {name=N25 model=pmos_slvt l=20n nfin=2}
T {2 fins: modulus reaches the count flop within a cycle} 2745 82 0 0 0.15 0.15 {}
C {nfet.sym} 2700 370 0 0 {name=N26 model=nmos_slvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 2745 382 0 0 0.15 0.15 {}
C {nfet.sym} 2700 470 0 0 {name=N27 model=nmos_slvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 2745 482 0 0 0.15 0.15 {}
C {nfet.sym} 2960 370 0 0 {name=N28 model=nmos_slvt l=20n nfin=1}
T {1 fin: clears the output while every clock is held low} 3005 382 0 0 0.15 0.15 {}
C {pfet.sym} 3380 70 2 1 {name=N29 model=pmos_slvt l=20n nfin=1}
T {1 fin: drives the count flop and the cell before} 3425 82 0 0 0.15 0.15 {}
C {nfet.sym} 3380 470 0 0 {name=N30 model=nmos_slvt l=20n nfin=1}
T {1 fin: drives the count flop and the cell before} 3425 482 0 0 0.15 0.15 {}
C {pfet.sym} 3860 70 2 1 {name=N31 model=pmos_slvt l=20n nfin=1}
T {1 fin: first stage of the clock buffer} 3905 82 0 0 0.15 0.15 {}
C {nfet.sym} 3860 470 0 0 {name=N32 model=nmos_slvt l=20n nfin=1}
T {1 fin: first stage of the clock buffer} 3905 482 0 0 0.15 0.15 {}
C {pfet.sym} 4120 70 2 1 {name=N33 model=pmos_slvt l=20n nfin=2}
T {2 fins: clocks two flops of the next cell} 4165 82 0 0 0.15 0.15 {}
C {nfet.sym} 4120 470 0 0 {name=N34 model=nmos_slvt l=20n nfin=2}
T {2 fins: clocks two flops of the next cell} 4165 482 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 320 0 0 {name=l1 lab=q}
C {lab_pin.sym} 280 170 0 0 {name=l2 lab=mo}
C {lab_pin.sym} 540 370 0 0 {name=l3 lab=p}
C {lab_pin.sym} 540 170 0 0 {name=l4 lab=p}
C {lab_pin.sym} 540 470 0 0 {name=l5 lab=mo}
C {lab_pin.sym} 280 270 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 860 70 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 860 470 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 1180 370 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 1440 370 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 1660 250 0 1 {name=l11 lab=q}
C {lab_pin.sym} 2040 70 0 0 {name=l12 lab=m}
C {lab_pin.sym} 1780 470 0 0 {name=l13 lab=m}
C {lab_pin.sym} 1780 170 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 2360 70 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 2360 470 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 2680 370 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 2940 370 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 3800 320 0 0 {name=l19 lab=q}
C {lab_pin.sym} 320 70 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 170 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 370 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 580 370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 580 470 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 900 70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 900 370 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 900 470 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1220 70 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1220 370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 470 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1480 370 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1820 70 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2080 70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 170 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1820 370 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1820 470 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2400 70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2400 370 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2400 470 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2720 70 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2720 370 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2720 470 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2980 370 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 3400 70 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 3400 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3880 70 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 3880 470 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 4140 70 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 4140 470 0 1 {name=l51 lab=vss}
T {count flop input} 160 -130 0 0 0.3 0.3 {}
T {x = not(q + mo p)} 160 -90 0 0 0.2 0.2 {}
T {count flop output q} 740 -130 0 0 0.3 0.3 {}
T {modulus flop input} 1660 -130 0 0 0.3 0.3 {}
T {x = not(q m)} 1660 -90 0 0 0.2 0.2 {}
T {modulus flop output mob} 2240 -130 0 0 0.3 0.3 {}
T {buffers} 3240 -130 0 0 0.3 0.3 {}
N 320 40 320 0 {}
N 320 100 320 120 {}
N 320 120 320 140 {}
N 320 120 580 120 {}
N 580 120 580 140 {}
N 320 200 320 220 {}
N 320 220 320 240 {}
N 580 200 580 220 {}
N 580 220 320 220 {}
N 320 300 320 320 {}
N 320 320 320 340 {}
N 320 320 580 320 {}
N 580 320 580 340 {}
N 580 400 580 440 {}
N 320 400 320 540 {}
N 580 500 580 540 {}
N 220 70 220 320 {}
N 220 320 220 370 {}
N 220 70 280 70 {}
N 220 370 280 370 {}
N 160 320 220 320 {}
N 900 40 900 0 {}
N 900 100 900 320 {}
N 900 320 900 340 {}
N 900 400 900 440 {}
N 900 500 900 540 {}
N 580 320 820 320 {}
N 820 320 820 370 {}
N 820 370 860 370 {}
N 1220 40 1220 0 {}
N 1220 100 1220 320 {}
N 1220 320 1220 340 {}
N 1220 400 1220 440 {}
N 1220 500 1220 540 {}
N 1120 70 1120 320 {}
N 1120 320 1120 470 {}
N 1120 70 1180 70 {}
N 1120 470 1180 470 {}
N 1220 320 1480 320 {}
N 1480 320 1480 340 {}
N 1480 400 1480 540 {}
N 900 320 1120 320 {}
N 1820 40 1820 0 {}
N 2080 40 2080 0 {}
N 1820 100 1820 120 {}
N 1820 120 1820 140 {}
N 2080 100 2080 120 {}
N 2080 120 1820 120 {}
N 1820 200 1820 320 {}
N 1820 320 1820 340 {}
N 1820 400 1820 440 {}
N 1820 500 1820 540 {}
N 1720 70 1720 320 {}
N 1720 320 1720 370 {}
N 1720 70 1780 70 {}
N 1720 370 1780 370 {}
N 1480 320 1660 320 {}
N 1660 320 1720 320 {}
N 1660 320 1660 250 {}
N 2400 40 2400 0 {}
N 2400 100 2400 320 {}
N 2400 320 2400 340 {}
N 2400 400 2400 440 {}
N 2400 500 2400 540 {}
N 1820 320 2320 320 {}
N 2320 320 2320 370 {}
N 2320 370 2360 370 {}
N 2720 40 2720 0 {}
N 2720 100 2720 320 {}
N 2720 320 2720 340 {}
N 2720 400 2720 440 {}
N 2720 500 2720 540 {}
N 2620 70 2620 320 {}
N 2620 320 2620 470 {}
N 2620 70 2680 70 {}
N 2620 470 2680 470 {}
N 2720 320 2980 320 {}
N 2980 320 2980 340 {}
N 2980 400 2980 540 {}
N 2400 320 2620 320 {}
N 3400 40 3400 0 {}
N 3400 500 3400 540 {}
N 3400 100 3400 320 {}
N 3400 320 3400 440 {}
N 3360 70 3360 320 {}
N 3360 320 3360 470 {}
N 2980 320 3220 320 {}
N 3220 320 3360 320 {}
N 3220 320 3220 420 {}
N 3220 420 3250 420 {}
N 3400 320 3580 320 {}
N 3880 40 3880 0 {}
N 3880 500 3880 540 {}
N 3880 100 3880 320 {}
N 3880 320 3880 440 {}
N 3840 70 3840 320 {}
N 3840 320 3840 470 {}
N 3800 320 3840 320 {}
N 4140 40 4140 0 {}
N 4140 500 4140 540 {}
N 4140 100 4140 320 {}
N 4140 320 4140 440 {}
N 4100 70 4100 320 {}
N 4100 320 4100 470 {}
N 3880 320 4100 320 {}
N 4140 320 4320 320 {}
N -40 0 320 0 {}
N 320 0 900 0 {}
N 900 0 1220 0 {}
N 1220 0 1820 0 {}
N 1820 0 2080 0 {}
N 2080 0 2400 0 {}
N 2400 0 2720 0 {}
N 2720 0 3400 0 {}
N 3400 0 3880 0 {}
N 3880 0 4140 0 {}
N -40 540 320 540 {}
N 320 540 580 540 {}
N 580 540 900 540 {}
N 900 540 1220 540 {}
N 1220 540 1480 540 {}
N 1480 540 1820 540 {}
N 1820 540 2400 540 {}
N 2400 540 2720 540 {}
N 2720 540 2980 540 {}
N 2980 540 3400 540 {}
N 3400 540 3880 540 {}
N 3880 540 4140 540 {}
