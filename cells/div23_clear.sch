v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -340 540 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 120 0 0 {name=p3 lab=clk}
C {ipin.sym} -100 320 0 0 {name=p4 lab=p}
C {ipin.sym} -300 180 0 0 {name=p5 lab=mb}
C {ipin.sym} -300 240 0 0 {name=p6 lab=rst}
C {ipin.sym} -300 300 0 0 {name=p7 lab=rstb}
C {opin.sym} 4980 320 0 0 {name=p8 lab=fo}
C {opin.sym} 4500 320 0 0 {name=p9 lab=mo}
C {opin.sym} 4150 420 0 0 {name=p10 lab=mob}
C {pfet.sym} 520 70 2 1 {name=N1 model=pmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 565 82 0 0 0.15 0.15 {}
C {pfet.sym} 780 70 2 1 {name=N2 model=pmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 825 82 0 0 0.15 0.15 {}
C {pfet.sym} 780 170 2 1 {name=N3 model=pmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 825 182 0 0 0.15 0.15 {}
C {pfet.sym} 520 270 2 1 {name=N4 model=pmos_lvt l=20n nfin=1}
T {1 fin: in series with the data devices, next to x} 565 282 0 0 0.15 0.15 {}
C {nfet.sym} 520 370 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 565 382 0 0 0.15 0.15 {}
C {nfet.sym} 520 470 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 565 482 0 0 0.15 0.15 {}
C {nfet.sym} 780 470 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 825 482 0 0 0.15 0.15 {}
C {pfet.sym} 1100 70 2 1 {name=N8 model=pmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 1145 82 0 0 0.15 0.15 {}
C {nfet.sym} 1100 370 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1145 382 0 0 0.15 0.15 {}
C {nfet.sym} 1360 370 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
T {1 fin: pulls y low only with the clock high} 1405 382 0 0 0.15 0.15 {}
C {nfet.sym} 1100 470 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1145 482 0 0 0.15 0.15 {}
C {pfet.sym} 1680 70 2 1 {name=N12 model=pmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 1725 82 0 0 0.15 0.15 {}
C {nfet.sym} 1680 370 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 1725 382 0 0 0.15 0.15 {}
C {nfet.sym} 1680 470 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 1725 482 0 0 0.15 0.15 {}
C {pfet.sym} 1940 70 2 1 {name=N15 model=pmos_lvt l=20n nfin=1}
T {1 fin: sets the output while the clock is low} 1985 82 0 0 0.15 0.15 {}
C {pfet.sym} 2280 70 2 1 {name=N16 model=pmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 2325 82 0 0 0.15 0.15 {}
C {pfet.sym} 2280 170 2 1 {name=N17 model=pmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 2325 182 0 0 0.15 0.15 {}
C {pfet.sym} 2280 270 2 1 {name=N18 model=pmos_lvt l=20n nfin=1}
T {1 fin: in series with the data devices, next to x} 2325 282 0 0 0.15 0.15 {}
C {nfet.sym} 2280 370 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 2325 382 0 0 0.15 0.15 {}
C {nfet.sym} 2540 370 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 2585 382 0 0 0.15 0.15 {}
C {pfet.sym} 2860 70 2 1 {name=N21 model=pmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 2905 82 0 0 0.15 0.15 {}
C {nfet.sym} 2860 370 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 2905 382 0 0 0.15 0.15 {}
C {nfet.sym} 3120 370 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
T {1 fin: pulls y low only with the clock high} 3165 382 0 0 0.15 0.15 {}
C {nfet.sym} 2860 470 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 2905 482 0 0 0.15 0.15 {}
C {pfet.sym} 3440 70 2 1 {name=N25 model=pmos_lvt l=20n nfin=1}
T {1 fin: a quarter of the clock rate or less} 3485 82 0 0 0.15 0.15 {}
C {nfet.sym} 3440 370 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 3485 382 0 0 0.15 0.15 {}
C {nfet.sym} 3440 470 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 3485 482 0 0 0.15 0.15 {}
C {pfet.sym} 3700 70 2 1 {name=N28 model=pmos_lvt l=20n nfin=1}
T {1 fin: sets the output while the clock is low} 3745 82 0 0 0.15 0.15 {}
C {pfet.sym} 4040 70 2 1 {name=N29 model=pmos_lvt l=20n nfin=1}
T {1 fin: local load only} 4085 82 0 0 0.15 0.15 {}
C {nfet.sym} 4040 470 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
T {1 fin: local load only} 4085 482 0 0 0.15 0.15 {}
C {pfet.sym} 4300 70 2 1 {name=N31 model=pmos_lvt l=20n nfin=1}
T {1 fin: local load only} 4345 82 0 0 0.15 0.15 {}
C {nfet.sym} 4300 470 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
T {1 fin: local load only} 4345 482 0 0 0.15 0.15 {}
C {pfet.sym} 0 70 2 1 {name=N33 model=pmos_lvt l=20n nfin=1}
T {1 fin: static ratio bit} 45 82 0 0 0.15 0.15 {}
C {nfet.sym} 0 470 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
T {1 fin: static ratio bit} 45 482 0 0 0.15 0.15 {}
C {pfet.sym} 4780 70 2 1 {name=N35 model=pmos_lvt l=20n nfin=1}
T {1 fin: next cell runs at half this rate} 4825 82 0 0 0.15 0.15 {}
C {nfet.sym} 4780 470 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
T {1 fin: next cell runs at half this rate} 4825 482 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 320 0 1 {name=l1 lab=pb}
C {lab_pin.sym} 380 320 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 760 70 0 0 {name=l3 lab=mob}
C {lab_pin.sym} 500 470 0 0 {name=l4 lab=mob}
C {lab_pin.sym} 760 170 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 760 470 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 500 270 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 1080 70 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 1080 470 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 1340 370 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 1660 370 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 1920 70 0 0 {name=l12 lab=rstb}
C {lab_pin.sym} 2140 250 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 2260 170 0 0 {name=l14 lab=mb}
C {lab_pin.sym} 2520 370 0 0 {name=l15 lab=mb}
C {lab_pin.sym} 2260 270 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 2840 70 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 2840 470 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 3100 370 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 3420 370 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 3680 70 0 0 {name=l21 lab=rstb}
C {lab_pin.sym} 4720 320 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 20 70 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 540 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 800 70 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 800 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 540 270 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 540 370 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 540 470 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 800 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1120 70 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1120 370 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1120 470 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1380 370 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1700 70 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1700 370 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 470 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1960 70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2300 70 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2300 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2300 270 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2300 370 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2560 370 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2880 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2880 370 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2880 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3140 370 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 3460 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 3460 370 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 3460 470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 3720 70 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 4060 70 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 4060 470 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 4320 70 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 4320 470 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 4800 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 4800 470 0 1 {name=l58 lab=vss}
T {ratio bit} -140 -130 0 0 0.3 0.3 {}
T {count flop input} 380 -130 0 0 0.3 0.3 {}
T {x = not(qb (mob + pb))} 380 -90 0 0 0.2 0.2 {}
T {count flop output qb} 960 -130 0 0 0.3 0.3 {}
T {modulus flop input} 2140 -130 0 0 0.3 0.3 {}
T {x = not(qb + mb)} 2140 -90 0 0 0.2 0.2 {}
T {modulus flop output mo} 2720 -130 0 0 0.3 0.3 {}
T {buffers} 3900 -130 0 0 0.3 0.3 {}
N 20 40 20 0 {}
N 20 500 20 540 {}
N 20 100 20 320 {}
N 20 320 20 440 {}
N -20 70 -20 320 {}
N -20 320 -20 470 {}
N -100 320 -20 320 {}
N 20 320 100 320 {}
N 540 40 540 0 {}
N 800 40 800 0 {}
N 800 100 800 140 {}
N 540 100 540 220 {}
N 540 220 540 240 {}
N 800 200 800 220 {}
N 800 220 540 220 {}
N 540 300 540 320 {}
N 540 320 540 340 {}
N 540 400 540 420 {}
N 540 420 540 440 {}
N 540 420 800 420 {}
N 800 420 800 440 {}
N 540 500 540 540 {}
N 800 500 800 540 {}
N 440 70 440 320 {}
N 440 320 440 370 {}
N 440 70 500 70 {}
N 440 370 500 370 {}
N 380 320 440 320 {}
N 1120 40 1120 0 {}
N 1120 100 1120 320 {}
N 1120 320 1120 340 {}
N 1120 400 1120 420 {}
N 1120 420 1120 440 {}
N 1120 500 1120 540 {}
N 1120 320 1380 320 {}
N 1380 320 1380 340 {}
N 1380 400 1380 420 {}
N 1380 420 1120 420 {}
N 540 320 1040 320 {}
N 1040 320 1040 370 {}
N 1040 370 1080 370 {}
N 1700 40 1700 0 {}
N 1700 100 1700 320 {}
N 1700 320 1700 340 {}
N 1700 400 1700 440 {}
N 1700 500 1700 540 {}
N 1600 70 1600 320 {}
N 1600 320 1600 470 {}
N 1600 70 1660 70 {}
N 1600 470 1660 470 {}
N 1960 40 1960 0 {}
N 1700 320 1960 320 {}
N 1960 320 1960 100 {}
N 1380 320 1600 320 {}
N 2300 40 2300 0 {}
N 2300 100 2300 140 {}
N 2300 200 2300 240 {}
N 2300 300 2300 320 {}
N 2300 320 2300 340 {}
N 2300 320 2560 320 {}
N 2560 320 2560 340 {}
N 2300 400 2300 540 {}
N 2560 400 2560 540 {}
N 2200 70 2200 320 {}
N 2200 320 2200 370 {}
N 2200 70 2260 70 {}
N 2200 370 2260 370 {}
N 1960 320 2140 320 {}
N 2140 320 2200 320 {}
N 2140 320 2140 250 {}
N 2880 40 2880 0 {}
N 2880 100 2880 320 {}
N 2880 320 2880 340 {}
N 2880 400 2880 420 {}
N 2880 420 2880 440 {}
N 2880 500 2880 540 {}
N 2880 320 3140 320 {}
N 3140 320 3140 340 {}
N 3140 400 3140 420 {}
N 3140 420 2880 420 {}
N 2560 320 2800 320 {}
N 2800 320 2800 370 {}
N 2800 370 2840 370 {}
N 3460 40 3460 0 {}
N 3460 100 3460 320 {}
N 3460 320 3460 340 {}
N 3460 400 3460 440 {}
N 3460 500 3460 540 {}
N 3360 70 3360 320 {}
N 3360 320 3360 470 {}
N 3360 70 3420 70 {}
N 3360 470 3420 470 {}
N 3720 40 3720 0 {}
N 3460 320 3720 320 {}
N 3720 320 3720 100 {}
N 3140 320 3360 320 {}
N 4060 40 4060 0 {}
N 4060 500 4060 540 {}
N 4060 100 4060 320 {}
N 4060 320 4060 440 {}
N 4020 70 4020 320 {}
N 4020 320 4020 470 {}
N 3720 320 4020 320 {}
N 4320 40 4320 0 {}
N 4320 500 4320 540 {}
N 4320 100 4320 320 {}
N 4320 320 4320 440 {}
N 4280 70 4280 320 {}
N 4280 320 4280 470 {}
N 4060 320 4120 320 {}
N 4120 320 4280 320 {}
N 4120 320 4120 420 {}
N 4120 420 4150 420 {}
N 4320 320 4500 320 {}
N 4800 40 4800 0 {}
N 4800 500 4800 540 {}
N 4800 100 4800 320 {}
N 4800 320 4800 440 {}
N 4760 70 4760 320 {}
N 4760 320 4760 470 {}
N 4720 320 4760 320 {}
N 4800 320 4980 320 {}
N -340 0 20 0 {}
N 20 0 540 0 {}
N 540 0 800 0 {}
N 800 0 1120 0 {}
N 1120 0 1700 0 {}
N 1700 0 1960 0 {}
N 1960 0 2300 0 {}
N 2300 0 2880 0 {}
N 2880 0 3460 0 {}
N 3460 0 3720 0 {}
N 3720 0 4060 0 {}
N 4060 0 4320 0 {}
N 4320 0 4800 0 {}
N -340 540 20 540 {}
N 20 540 540 540 {}
N 540 540 800 540 {}
N 800 540 1120 540 {}
N 1120 540 1700 540 {}
N 1700 540 2300 540 {}
N 2300 540 2560 540 {}
N 2560 540 2880 540 {}
N 2880 540 3460 540 {}
N 3460 540 4060 540 {}
N 4060 540 4320 540 {}
N 4320 540 4800 540 {}
