v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1700 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1700 300 0 0 {name=p2 lab=vss}
C {ipin.sym} 3300 200 0 0 {name=p48 lab=vctrl}
C {ipin.sym} -1640 160 0 0 {name=p6 lab=band0}
C {ipin.sym} -1480 160 0 0 {name=p10 lab=band1}
C {ipin.sym} -1320 160 0 0 {name=p14 lab=band2}
C {ipin.sym} -1160 160 0 0 {name=p18 lab=band3}
C {ipin.sym} 4680 80 0 0 {name=p60 lab=band_range0}
C {ipin.sym} 4840 80 0 0 {name=p61 lab=band_range1}
C {ipin.sym} 5000 80 0 0 {name=p62 lab=band_range2}
C {ipin.sym} -1000 160 0 0 {name=p22 lab=band_fast}
C {opin.sym} 3180 60 0 0 {name=p37 lab=vbp}
C {opin.sym} 2560 60 0 0 {name=p32 lab=vbn}
C {opin.sym} 3300 0 0 1 {name=p49 lab=vtp}
C {opin.sym} 4360 0 0 0 {name=p50 lab=vtn}
C {pfet.sym} -1600 -80 2 1 {name=N1 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -1600 80 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1560 -80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1560 80 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -1540 0 0 1 {name=l5 lab=band0_b}
C {pfet.sym} -1440 -80 2 1 {name=N3 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -1440 80 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1400 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -1400 80 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -1380 0 0 1 {name=l9 lab=band1_b}
C {pfet.sym} -1280 -80 2 1 {name=N5 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -1280 80 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1240 -80 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -1240 80 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -1220 0 0 1 {name=l13 lab=band2_b}
C {pfet.sym} -1120 -80 2 1 {name=N7 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -1120 80 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1080 -80 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -1080 80 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -1060 0 0 1 {name=l17 lab=band3_b}
C {pfet.sym} -960 -80 2 1 {name=N43 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -960 80 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -920 -80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -920 80 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -900 0 0 1 {name=l21 lab=fast_b}
C {pfet.sym} 0 -220 2 1 {name=N9 model=pmos_lvt l=46n nfin=16}
C {lab_pin.sym} -40 -220 0 0 {name=l23 lab=vss}
C {nfet.sym} 0 220 0 0 {name=N10 model=nmos_lvt l=40n nfin=256}
C {cap.sym} -120 220 0 0 {name=C1 value=2p}
C {pfet.sym} 240 -220 2 1 {name=N14 model=pmos_lvt l=40n nfin=711}
C {nfet.sym} 240 220 0 0 {name=N11 model=nmos_lvt l=40n nfin=142}
C {pfet.sym} 480 -220 2 1 {name=N15 model=pmos_lvt l=40n nfin=320}
C {pfet.sym} 640 -220 2 1 {name=N16 model=pmos_lvt l=40n nfin=32}
C {pfet.sym} 800 -220 2 1 {name=N17 model=pmos_lvt l=40n nfin=64}
C {nfet.sym} 480 220 0 0 {name=N18 model=nmos_lvt l=40n nfin=296}
C {lab_pin.sym} 620 -220 0 0 {name=l24 lab=fine_gate0}
C {lab_pin.sym} 780 -220 0 0 {name=l25 lab=fine_gate1}
C {pfet.sym} 1040 -220 2 1 {name=N21 model=pmos_lvt l=40n nfin=154}
C {nfet.sym} 1040 220 0 0 {name=N19 model=nmos_lvt l=40n nfin=320}
C {nfet.sym} 1200 220 0 0 {name=N20 model=nmos_lvt l=40n nfin=128}
C {lab_pin.sym} 1180 220 0 0 {name=l26 lab=middle_gate}
C {pfet.sym} 1440 -220 2 1 {name=N22 model=pmos_lvt l=40n nfin=300}
C {pfet.sym} 1600 -220 2 1 {name=N23 model=pmos_lvt l=40n nfin=300}
C {nfet.sym} 1440 220 0 0 {name=N24 model=nmos_lvt l=40n nfin=112}
C {lab_pin.sym} 1580 -220 0 0 {name=l27 lab=coarse_gate}
C {pfet.sym} 1840 -220 2 1 {name=N26 model=pmos_lvt l=40n nfin=112}
C {nfet.sym} 1840 220 0 0 {name=N25 model=nmos_lvt l=40n nfin=112}
C {res.sym} 2080 0 0 0 {name=R1 value=3.5e6}
C {nfet.sym} 2200 0 0 0 {name=N45 model=nmos_lvt l=20n nfin=64}
C {pfet.sym} 2340 0 0 0 {name=N46 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2250 0 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2390 0 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l30 lab=band_fast}
C {lab_pin.sym} 2320 0 0 0 {name=l31 lab=fast_b}
C {cap.sym} 2460 130 0 0 {name=C2 value=7p}
C {res.sym} 2700 -30 0 0 {name=R2 value=3.5e6}
C {nfet.sym} 2820 -30 0 0 {name=N47 model=nmos_lvt l=20n nfin=64}
C {pfet.sym} 2960 -30 0 0 {name=N48 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2870 -30 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 3010 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2800 -30 0 0 {name=l35 lab=band_fast}
C {lab_pin.sym} 2940 -30 0 0 {name=l36 lab=fast_b}
C {cap.sym} 3080 -30 0 0 {name=C3 value=7p}
C {pfet.sym} 3400 -220 2 1 {name=N60 model=pmos_lvt l=40n nfin=40}
C {nfet.sym} 3400 160 0 0 {name=N50 model=nmos_slvt l=60n nfin=5}
C {nfet.sym} 3400 250 0 0 {name=N55 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 3440 160 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 3380 250 0 0 {name=l39 lab=vdd}
C {nfet.sym} 3560 160 0 0 {name=N51 model=nmos_slvt l=60n nfin=1}
C {nfet.sym} 3560 250 0 0 {name=N56 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3600 160 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 3540 250 0 0 {name=l41 lab=band0}
C {nfet.sym} 3720 160 0 0 {name=N52 model=nmos_slvt l=60n nfin=2}
C {nfet.sym} 3720 250 0 0 {name=N57 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3760 160 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 3700 250 0 0 {name=l43 lab=band1}
C {nfet.sym} 3880 160 0 0 {name=N53 model=nmos_slvt l=60n nfin=4}
C {nfet.sym} 3880 250 0 0 {name=N58 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3920 160 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 3860 250 0 0 {name=l45 lab=band2}
C {nfet.sym} 4040 160 0 0 {name=N54 model=nmos_slvt l=60n nfin=9}
C {nfet.sym} 4040 250 0 0 {name=N59 model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 4080 160 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 4020 250 0 0 {name=l47 lab=band3}
C {pfet.sym} 4240 -220 2 1 {name=N61 model=pmos_lvt l=40n nfin=64}
C {nfet.sym} 4240 220 0 0 {name=N62 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 60 0 0 1 {name=l51 lab=fixed}
C {lab_pin.sym} 300 0 0 1 {name=l52 lab=sum}
C {lab_pin.sym} 540 0 0 1 {name=l53 lab=fine}
C {lab_pin.sym} 1100 0 0 1 {name=l54 lab=middle}
C {lab_pin.sym} 1500 0 0 1 {name=l55 lab=diode_n}
C {lab_pin.sym} 1900 0 0 1 {name=l56 lab=diode_p}
C {nfet.sym} 0 520 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 140 520 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 0 680 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 140 680 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 470 0 0 {name=l57 lab=sum}
C {lab_pin.sym} 220 580 0 1 {name=l58 lab=fine_gate0}
C {lab_pin.sym} -20 740 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l60 lab=band0}
C {lab_pin.sym} 120 520 0 0 {name=l61 lab=band0_b}
C {lab_pin.sym} -20 680 0 0 {name=l62 lab=band0_b}
C {lab_pin.sym} 120 680 0 0 {name=l63 lab=band0}
C {lab_pin.sym} 50 520 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 50 680 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 190 520 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 190 680 0 1 {name=l67 lab=vdd}
C {nfet.sym} 400 520 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 540 520 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 400 680 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 540 680 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 470 0 0 {name=l68 lab=sum}
C {lab_pin.sym} 620 580 0 1 {name=l69 lab=fine_gate1}
C {lab_pin.sym} 380 740 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=l71 lab=band1}
C {lab_pin.sym} 520 520 0 0 {name=l72 lab=band1_b}
C {lab_pin.sym} 380 680 0 0 {name=l73 lab=band1_b}
C {lab_pin.sym} 520 680 0 0 {name=l74 lab=band1}
C {lab_pin.sym} 450 520 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 450 680 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 590 520 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 590 680 0 1 {name=l78 lab=vdd}
C {nfet.sym} 800 520 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 940 520 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 800 680 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 940 680 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 470 0 0 {name=l79 lab=fine}
C {lab_pin.sym} 1020 580 0 1 {name=l80 lab=middle_gate}
C {lab_pin.sym} 780 740 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 780 520 0 0 {name=l82 lab=band2}
C {lab_pin.sym} 920 520 0 0 {name=l83 lab=band2_b}
C {lab_pin.sym} 780 680 0 0 {name=l84 lab=band2_b}
C {lab_pin.sym} 920 680 0 0 {name=l85 lab=band2}
C {lab_pin.sym} 850 520 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 850 680 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 990 520 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 990 680 0 1 {name=l89 lab=vdd}
C {nfet.sym} 1200 520 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 1340 520 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1200 680 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 1340 680 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 470 0 0 {name=l90 lab=middle}
C {lab_pin.sym} 1420 580 0 1 {name=l91 lab=coarse_gate}
C {lab_pin.sym} 1180 740 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l93 lab=band3}
C {lab_pin.sym} 1320 520 0 0 {name=l94 lab=band3_b}
C {lab_pin.sym} 1180 680 0 0 {name=l95 lab=band3_b}
C {lab_pin.sym} 1320 680 0 0 {name=l96 lab=band3}
C {lab_pin.sym} 1250 520 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1250 680 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1390 520 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1390 680 0 1 {name=l100 lab=vdd}
C {res.sym} 210 -250 1 0 {name=R3 value=405}
C {res.sym} 450 -250 1 0 {name=R4 value=900}
C {res.sym} 610 -250 1 0 {name=R5 value=9000}
C {res.sym} 770 -250 1 0 {name=R6 value=4500}
C {res.sym} 1010 -250 1 0 {name=R7 value=779}
C {res.sym} 1410 -250 1 0 {name=R8 value=400}
C {res.sym} 1570 -250 1 0 {name=R9 value=400}
C {res.sym} 450 250 1 0 {name=R10 value=757}
C {res.sym} 1010 250 1 0 {name=R11 value=700}
C {res.sym} 1170 250 1 0 {name=R12 value=1750}
T {1 fin: static level} -1572 -72 0 0 0.12 0.12 {}
T {1 fin} -1572 88 0 0 0.12 0.12 {}
T {1 fin: static level} -1412 -72 0 0 0.12 0.12 {}
T {1 fin} -1412 88 0 0 0.12 0.12 {}
T {1 fin: static level} -1252 -72 0 0 0.12 0.12 {}
T {1 fin} -1252 88 0 0 0.12 0.12 {}
T {1 fin: static level} -1092 -72 0 0 0.12 0.12 {}
T {1 fin} -1092 88 0 0 0.12 0.12 {}
T {1 fin: static level} -932 -72 0 0 0.12 0.12 {}
T {1 fin} -932 88 0 0 0.12 0.12 {}
T {16 fins at 46n, gate at vss: the fixed current, about 0.3 mA at tt; 16 fins for about 1% sigma at full drive} 28 -212 0 0 0.12 0.12 {}
T {256 fins: diode of the fixed current at low density, leaving N9 0.41 V at ss} 28 228 0 0 0.12 0.12 {}
T {2 pF: quiets the reference} -105 245 0 0 0.12 0.12 {}
T {711 fins: diode of the sum at the highest band_range0; with N63, 1.2 times less current} 268 -212 0 0 0.12 0.12 {}
T {142 fins: sets the band current of band 0; no resistor, because N9 in triode would follow it} 268 228 0 0 0.12 0.12 {}
T {320 fins: fine stage unit} 508 -212 0 0 0.12 0.12 {}
T {32 fins: one band step} 668 -212 0 0 0.12 0.12 {}
T {64 fins: two band steps} 828 -212 0 0 0.12 0.12 {}
T {296 fins: diode of the fine stage; with N67, 1.44 times less current} 508 228 0 0 0.12 0.12 {}
T {154 fins: diode of the middle stage, 1.95 times into the output; with N71, 2.07 times less current} 1068 -212 0 0 0.12 0.12 {}
T {320 fins: middle stage unit} 1068 228 0 0 0.12 0.12 {}
T {128 fins: four band steps} 1228 228 0 0 0.12 0.12 {}
T {300 fins: output unit} 1468 -212 0 0 0.12 0.12 {}
T {300 fins: eight band steps} 1628 -212 0 0 0.12 0.12 {}
T {112 fins: footer diode, 1/4 of the ring's band footers; its offset reaches both halves} 1468 228 0 0 0.12 0.12 {}
T {112 fins: header diode, 1/4 of the ring's band headers} 1868 -212 0 0 0.12 0.12 {}
T {112 fins: 1:1 copy of the footer diode} 1868 228 0 0 0.12 0.12 {}
T {3.5 MOhm: pole at 6.5 kHz with C2, 9 kHz with R and C low} 2095 25 0 0 0.12 0.12 {}
T {64 fins: bypass of R1 while the band changes} 2228 8 0 0 0.12 0.12 {}
T {64 fins} 2368 8 0 0 0.12 0.12 {}
T {7 pF: small enough to settle in a read with R1 bypassed} 2475 155 0 0 0.12 0.12 {}
T {as R1} 2715 -5 0 0 0.12 0.12 {}
T {as N45} 2848 -22 0 0 0.12 0.12 {}
T {as N46} 2988 -22 0 0 0.12 0.12 {}
T {to vdd, so vbp follows the supply} 3095 -5 0 0 0.12 0.12 {}
T {40 fins: tuning diode at the highest setting; N75, N79 and N83 follow band_range within 10%} 3428 -212 0 0 0.12 0.12 {}
T {5 fins: slvt at 60n: unit tuning gain, high gm at low current density} 3428 168 0 0 0.12 0.12 {}
T {20 fins: band switch in the source, four times its segment} 3428 258 0 0 0.12 0.12 {}
T {1 fin: one band step of gain} 3588 168 0 0 0.12 0.12 {}
T {4 fins: band switch in the source, four times its segment} 3588 258 0 0 0.12 0.12 {}
T {2 fins: two band steps of gain} 3748 168 0 0 0.12 0.12 {}
T {8 fins: band switch in the source, four times its segment} 3748 258 0 0 0.12 0.12 {}
T {4 fins: fit to four band steps} 3908 168 0 0 0.12 0.12 {}
T {16 fins: band switch in the source, four times its segment} 3908 258 0 0 0.12 0.12 {}
T {9 fins: fit to eight band steps} 4068 168 0 0 0.12 0.12 {}
T {36 fins: band switch in the source, four times its segment} 4068 258 0 0 0.12 0.12 {}
T {copy of the tuning current for the footers} 4268 -212 0 0 0.12 0.12 {}
T {64 fins: tuning diode, 2:3 against the ring's tuning footers} 4268 228 0 0 0.12 0.12 {}
T {1 fin: carries no current} 28 528 0 0 0.12 0.12 {}
T {1 fin} 168 528 0 0 0.12 0.12 {}
T {1 fin: parks the gate at its rail} 28 688 0 0 0.12 0.12 {}
T {1 fin} 168 688 0 0 0.12 0.12 {}
T {1 fin: carries no current} 428 528 0 0 0.12 0.12 {}
T {1 fin} 568 528 0 0 0.12 0.12 {}
T {1 fin: parks the gate at its rail} 428 688 0 0 0.12 0.12 {}
T {1 fin} 568 688 0 0 0.12 0.12 {}
T {1 fin: carries no current} 828 528 0 0 0.12 0.12 {}
T {1 fin} 968 528 0 0 0.12 0.12 {}
T {1 fin: parks the gate at its rail} 828 688 0 0 0.12 0.12 {}
T {1 fin} 968 688 0 0 0.12 0.12 {}
T {1 fin: carries no current} 1228 528 0 0 0.12 0.12 {}
T {1 fin} 1368 528 0 0 0.12 0.12 {}
T {1 fin: parks the gate at its rail} 1228 688 0 0 0.12 0.12 {}
T {1 fin} 1368 688 0 0 0.12 0.12 {}
T {source resistors: R times fins 288k, 0.11 V at ff, so only the ratio counts} 180 -330 0 0 0.1 0.1 {}
T {R times fins 120k, 0.11 V at ff} 980 -330 0 0 0.1 0.1 {}
T {R times fins 224k, 0.11 V at ff} 420 320 0 0 0.1 0.1 {}
N -1700 -300 -1580 -300 {lab=vdd}
N -1580 -300 -1420 -300 {lab=vdd}
N -1420 -300 -1260 -300 {lab=vdd}
N -1260 -300 -1100 -300 {lab=vdd}
N -1100 -300 -940 -300 {lab=vdd}
N -940 -300 20 -300 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 180 -300 {lab=vdd}
N 180 -300 260 -300 {lab=vdd}
N 260 -300 280 -300 {lab=vdd}
N 280 -300 420 -300 {lab=vdd}
N 420 -300 500 -300 {lab=vdd}
N 500 -300 520 -300 {lab=vdd}
N 520 -300 580 -300 {lab=vdd}
N 580 -300 660 -300 {lab=vdd}
N 660 -300 680 -300 {lab=vdd}
N 680 -300 740 -300 {lab=vdd}
N 740 -300 820 -300 {lab=vdd}
N 820 -300 840 -300 {lab=vdd}
N 840 -300 980 -300 {lab=vdd}
N 980 -300 1060 -300 {lab=vdd}
N 1060 -300 1080 -300 {lab=vdd}
N 1080 -300 1380 -300 {lab=vdd}
N 1380 -300 1460 -300 {lab=vdd}
N 1460 -300 1480 -300 {lab=vdd}
N 1480 -300 1540 -300 {lab=vdd}
N 1540 -300 1620 -300 {lab=vdd}
N 1620 -300 1640 -300 {lab=vdd}
N 1640 -300 1860 -300 {lab=vdd}
N 1860 -300 1880 -300 {lab=vdd}
N 1880 -300 3080 -300 {lab=vdd}
N 3080 -300 3420 -300 {lab=vdd}
N 3420 -300 3440 -300 {lab=vdd}
N 3440 -300 4260 -300 {lab=vdd}
N 4260 -300 4280 -300 {lab=vdd}
N 4280 -300 4400 -300 {lab=vdd}
N -1700 300 -1580 300 {lab=vss}
N -1580 300 -1420 300 {lab=vss}
N -1420 300 -1260 300 {lab=vss}
N -1260 300 -1100 300 {lab=vss}
N -1100 300 -940 300 {lab=vss}
N -940 300 -120 300 {lab=vss}
N -120 300 20 300 {lab=vss}
N 20 300 40 300 {lab=vss}
N 40 300 260 300 {lab=vss}
N 260 300 280 300 {lab=vss}
N 280 300 420 300 {lab=vss}
N 420 300 500 300 {lab=vss}
N 500 300 520 300 {lab=vss}
N 520 300 980 300 {lab=vss}
N 980 300 1060 300 {lab=vss}
N 1060 300 1080 300 {lab=vss}
N 1080 300 1140 300 {lab=vss}
N 1140 300 1220 300 {lab=vss}
N 1220 300 1240 300 {lab=vss}
N 1240 300 1460 300 {lab=vss}
N 1460 300 1480 300 {lab=vss}
N 1480 300 1860 300 {lab=vss}
N 1860 300 1880 300 {lab=vss}
N 1880 300 2460 300 {lab=vss}
N 2460 300 3420 300 {lab=vss}
N 3420 300 3440 300 {lab=vss}
N 3440 300 3580 300 {lab=vss}
N 3580 300 3600 300 {lab=vss}
N 3600 300 3740 300 {lab=vss}
N 3740 300 3760 300 {lab=vss}
N 3760 300 3900 300 {lab=vss}
N 3900 300 3920 300 {lab=vss}
N 3920 300 4060 300 {lab=vss}
N 4060 300 4080 300 {lab=vss}
N 4080 300 4260 300 {lab=vss}
N 4260 300 4280 300 {lab=vss}
N 4280 300 4400 300 {lab=vss}
N -1580 -110 -1580 -300 {lab=vdd}
N -1580 110 -1580 300 {lab=vss}
N -1580 -80 -1560 -80 {lab=vdd}
N -1580 80 -1560 80 {lab=vss}
N -1580 -50 -1580 0 {lab=band0_b}
N -1580 0 -1580 50 {lab=band0_b}
N -1580 0 -1540 0 {lab=band0_b}
N -1620 -80 -1640 -80 {lab=band0}
N -1640 -80 -1640 80 {lab=band0}
N -1640 80 -1620 80 {lab=band0}
N -1640 160 -1640 80 {lab=band0}
N -1420 -110 -1420 -300 {lab=vdd}
N -1420 110 -1420 300 {lab=vss}
N -1420 -80 -1400 -80 {lab=vdd}
N -1420 80 -1400 80 {lab=vss}
N -1420 -50 -1420 0 {lab=band1_b}
N -1420 0 -1420 50 {lab=band1_b}
N -1420 0 -1380 0 {lab=band1_b}
N -1460 -80 -1480 -80 {lab=band1}
N -1480 -80 -1480 80 {lab=band1}
N -1480 80 -1460 80 {lab=band1}
N -1480 160 -1480 80 {lab=band1}
N -1260 -110 -1260 -300 {lab=vdd}
N -1260 110 -1260 300 {lab=vss}
N -1260 -80 -1240 -80 {lab=vdd}
N -1260 80 -1240 80 {lab=vss}
N -1260 -50 -1260 0 {lab=band2_b}
N -1260 0 -1260 50 {lab=band2_b}
N -1260 0 -1220 0 {lab=band2_b}
N -1300 -80 -1320 -80 {lab=band2}
N -1320 -80 -1320 80 {lab=band2}
N -1320 80 -1300 80 {lab=band2}
N -1320 160 -1320 80 {lab=band2}
N -1100 -110 -1100 -300 {lab=vdd}
N -1100 110 -1100 300 {lab=vss}
N -1100 -80 -1080 -80 {lab=vdd}
N -1100 80 -1080 80 {lab=vss}
N -1100 -50 -1100 0 {lab=band3_b}
N -1100 0 -1100 50 {lab=band3_b}
N -1100 0 -1060 0 {lab=band3_b}
N -1140 -80 -1160 -80 {lab=band3}
N -1160 -80 -1160 80 {lab=band3}
N -1160 80 -1140 80 {lab=band3}
N -1160 160 -1160 80 {lab=band3}
N -940 -110 -940 -300 {lab=vdd}
N -940 110 -940 300 {lab=vss}
N -940 -80 -920 -80 {lab=vdd}
N -940 80 -920 80 {lab=vss}
N -940 -50 -940 0 {lab=fast_b}
N -940 0 -940 50 {lab=fast_b}
N -940 0 -900 0 {lab=fast_b}
N -980 -80 -1000 -80 {lab=band_fast}
N -1000 -80 -1000 80 {lab=band_fast}
N -1000 80 -980 80 {lab=band_fast}
N -1000 160 -1000 80 {lab=band_fast}
N 20 -250 20 -300 {lab=vdd}
N 20 -220 40 -220 {lab=vdd}
N 40 -220 40 -300 {lab=vdd}
N -20 -220 -40 -220 {lab=vss}
N 20 250 20 300 {lab=vss}
N 20 220 40 220 {lab=vss}
N 40 220 40 300 {lab=vss}
N 20 -190 20 0 {lab=fixed}
N 20 0 20 100 {lab=fixed}
N 20 100 20 150 {lab=fixed}
N 20 150 20 190 {lab=fixed}
N -20 220 -20 150 {lab=fixed}
N -20 150 20 150 {lab=fixed}
N -120 190 -120 100 {lab=fixed}
N -120 100 20 100 {lab=fixed}
N -120 250 -120 300 {lab=vss}
N 260 -220 280 -220 {lab=vdd}
N 280 -220 280 -300 {lab=vdd}
N 260 250 260 300 {lab=vss}
N 260 220 280 220 {lab=vss}
N 280 220 280 300 {lab=vss}
N 260 -190 260 -150 {lab=sum}
N 260 -150 260 0 {lab=sum}
N 260 0 260 190 {lab=sum}
N 220 -220 220 -150 {lab=sum}
N 220 -150 260 -150 {lab=sum}
N 220 220 220 150 {lab=fixed}
N 20 150 220 150 {lab=fixed}
N 500 -220 520 -220 {lab=vdd}
N 520 -220 520 -300 {lab=vdd}
N 660 -220 680 -220 {lab=vdd}
N 680 -220 680 -300 {lab=vdd}
N 820 -220 840 -220 {lab=vdd}
N 840 -220 840 -300 {lab=vdd}
N 500 220 520 220 {lab=vss}
N 520 220 520 300 {lab=vss}
N 500 -190 500 -120 {lab=fine}
N 500 -120 500 0 {lab=fine}
N 500 0 500 150 {lab=fine}
N 500 150 500 190 {lab=fine}
N 660 -190 660 -120 {lab=fine}
N 660 -120 500 -120 {lab=fine}
N 820 -190 820 -120 {lab=fine}
N 820 -120 660 -120 {lab=fine}
N 460 -220 460 -150 {lab=sum}
N 260 -150 460 -150 {lab=sum}
N 460 220 460 150 {lab=fine}
N 460 150 500 150 {lab=fine}
N 1060 -220 1080 -220 {lab=vdd}
N 1080 -220 1080 -300 {lab=vdd}
N 1060 220 1080 220 {lab=vss}
N 1080 220 1080 300 {lab=vss}
N 1220 220 1240 220 {lab=vss}
N 1240 220 1240 300 {lab=vss}
N 1060 -190 1060 -150 {lab=middle}
N 1060 -150 1060 0 {lab=middle}
N 1060 0 1060 120 {lab=middle}
N 1060 120 1060 190 {lab=middle}
N 1220 190 1220 120 {lab=middle}
N 1220 120 1060 120 {lab=middle}
N 1020 220 1020 150 {lab=fine}
N 500 150 1020 150 {lab=fine}
N 1020 -220 1020 -150 {lab=middle}
N 1020 -150 1060 -150 {lab=middle}
N 1460 -220 1480 -220 {lab=vdd}
N 1480 -220 1480 -300 {lab=vdd}
N 1620 -220 1640 -220 {lab=vdd}
N 1640 -220 1640 -300 {lab=vdd}
N 1460 250 1460 300 {lab=vss}
N 1460 220 1480 220 {lab=vss}
N 1480 220 1480 300 {lab=vss}
N 1460 -190 1460 -120 {lab=diode_n}
N 1460 -120 1460 -60 {lab=diode_n}
N 1460 -60 1460 0 {lab=diode_n}
N 1460 0 1460 150 {lab=diode_n}
N 1460 150 1460 190 {lab=diode_n}
N 1620 -190 1620 -120 {lab=diode_n}
N 1620 -120 1460 -120 {lab=diode_n}
N 1420 -220 1420 -150 {lab=middle}
N 1060 -150 1420 -150 {lab=middle}
N 1420 220 1420 150 {lab=diode_n}
N 1420 150 1460 150 {lab=diode_n}
N 1860 -250 1860 -300 {lab=vdd}
N 1860 -220 1880 -220 {lab=vdd}
N 1880 -220 1880 -300 {lab=vdd}
N 1860 250 1860 300 {lab=vss}
N 1860 220 1880 220 {lab=vss}
N 1880 220 1880 300 {lab=vss}
N 1860 -190 1860 -150 {lab=diode_p}
N 1860 -150 1860 -100 {lab=diode_p}
N 1860 -100 1860 0 {lab=diode_p}
N 1860 0 1860 190 {lab=diode_p}
N 1820 -220 1820 -150 {lab=diode_p}
N 1820 -150 1860 -150 {lab=diode_p}
N 1820 220 1820 150 {lab=diode_n}
N 1460 150 1820 150 {lab=diode_n}
N 1460 -60 2080 -60 {lab=diode_n}
N 2080 -60 2220 -60 {lab=diode_n}
N 2220 -60 2360 -60 {lab=diode_n}
N 2080 -30 2080 -60 {lab=diode_n}
N 2080 30 2080 60 {lab=vbn}
N 2220 -30 2220 -60 {lab=diode_n}
N 2220 30 2220 60 {lab=vbn}
N 2360 -30 2360 -60 {lab=diode_n}
N 2360 30 2360 60 {lab=vbn}
N 2220 0 2250 0 {lab=vss}
N 2360 0 2390 0 {lab=vdd}
N 2080 60 2220 60 {lab=vbn}
N 2220 60 2360 60 {lab=vbn}
N 2360 60 2460 60 {lab=vbn}
N 2460 60 2460 100 {lab=vbn}
N 2460 160 2460 300 {lab=vss}
N 2460 60 2560 60 {lab=vbn}
N 1860 -100 2700 -100 {lab=diode_p}
N 2700 -100 2840 -100 {lab=diode_p}
N 2840 -100 2980 -100 {lab=diode_p}
N 2700 -60 2700 -100 {lab=diode_p}
N 2700 0 2700 60 {lab=vbp}
N 2840 -60 2840 -100 {lab=diode_p}
N 2840 0 2840 60 {lab=vbp}
N 2980 -60 2980 -100 {lab=diode_p}
N 2980 0 2980 60 {lab=vbp}
N 2840 -30 2870 -30 {lab=vss}
N 2980 -30 3010 -30 {lab=vdd}
N 2700 60 2840 60 {lab=vbp}
N 2840 60 2980 60 {lab=vbp}
N 2980 60 3080 60 {lab=vbp}
N 3080 0 3080 60 {lab=vbp}
N 3080 -60 3080 -300 {lab=vdd}
N 3080 60 3180 60 {lab=vbp}
N 3420 -250 3420 -300 {lab=vdd}
N 3420 -220 3440 -220 {lab=vdd}
N 3440 -220 3440 -300 {lab=vdd}
N 3380 -220 3380 -150 {lab=vtp}
N 3380 -150 3420 -150 {lab=vtp}
N 3420 -190 3420 -150 {lab=vtp}
N 3420 -150 3420 0 {lab=vtp}
N 3420 0 3420 100 {lab=vtp}
N 3420 280 3420 300 {lab=vss}
N 3420 250 3440 250 {lab=vss}
N 3440 250 3440 300 {lab=vss}
N 3420 160 3440 160 {lab=vss}
N 3420 190 3420 220 {lab=tune0}
N 3420 130 3420 100 {lab=vtp}
N 3380 160 3380 200 {lab=vctrl}
N 3580 280 3580 300 {lab=vss}
N 3580 250 3600 250 {lab=vss}
N 3600 250 3600 300 {lab=vss}
N 3580 160 3600 160 {lab=vss}
N 3580 190 3580 220 {lab=tune1}
N 3580 130 3580 100 {lab=vtp}
N 3540 160 3540 200 {lab=vctrl}
N 3740 280 3740 300 {lab=vss}
N 3740 250 3760 250 {lab=vss}
N 3760 250 3760 300 {lab=vss}
N 3740 160 3760 160 {lab=vss}
N 3740 190 3740 220 {lab=tune2}
N 3740 130 3740 100 {lab=vtp}
N 3700 160 3700 200 {lab=vctrl}
N 3900 280 3900 300 {lab=vss}
N 3900 250 3920 250 {lab=vss}
N 3920 250 3920 300 {lab=vss}
N 3900 160 3920 160 {lab=vss}
N 3900 190 3900 220 {lab=tune3}
N 3900 130 3900 100 {lab=vtp}
N 3860 160 3860 200 {lab=vctrl}
N 4060 280 4060 300 {lab=vss}
N 4060 250 4080 250 {lab=vss}
N 4080 250 4080 300 {lab=vss}
N 4060 160 4080 160 {lab=vss}
N 4060 190 4060 220 {lab=tune4}
N 4060 130 4060 100 {lab=vtp}
N 4020 160 4020 200 {lab=vctrl}
N 3420 100 3580 100 {lab=vtp}
N 3580 100 3740 100 {lab=vtp}
N 3740 100 3900 100 {lab=vtp}
N 3900 100 4060 100 {lab=vtp}
N 3300 200 3380 200 {lab=vctrl}
N 3380 200 3540 200 {lab=vctrl}
N 3540 200 3700 200 {lab=vctrl}
N 3700 200 3860 200 {lab=vctrl}
N 3860 200 4020 200 {lab=vctrl}
N 3420 0 3300 0 {lab=vtp}
N 4260 -250 4260 -300 {lab=vdd}
N 4260 -220 4280 -220 {lab=vdd}
N 4280 -220 4280 -300 {lab=vdd}
N 4260 250 4260 300 {lab=vss}
N 4260 220 4280 220 {lab=vss}
N 4280 220 4280 300 {lab=vss}
N 4260 -190 4260 0 {lab=vtn}
N 4260 0 4260 150 {lab=vtn}
N 4260 150 4260 190 {lab=vtn}
N 4220 220 4220 150 {lab=vtn}
N 4220 150 4260 150 {lab=vtn}
N 4220 -220 4220 -150 {lab=vtp}
N 3420 -150 4220 -150 {lab=vtp}
N 4260 0 4360 0 {lab=vtn}
N 20 0 60 0 {lab=fixed}
N 260 0 300 0 {lab=sum}
N 500 0 540 0 {lab=fine}
N 1060 0 1100 0 {lab=middle}
N 1460 0 1500 0 {lab=diode_n}
N 1860 0 1900 0 {lab=diode_p}
N 20 490 20 470 {lab=sum}
N 20 470 160 470 {lab=sum}
N 160 470 160 490 {lab=sum}
N 20 470 -20 470 {lab=sum}
N 20 550 20 580 {lab=fine_gate0}
N 20 580 160 580 {lab=fine_gate0}
N 160 580 160 550 {lab=fine_gate0}
N 20 580 20 650 {lab=fine_gate0}
N 160 580 160 650 {lab=fine_gate0}
N 160 580 220 580 {lab=fine_gate0}
N 20 710 20 740 {lab=vdd}
N 20 740 160 740 {lab=vdd}
N 160 740 160 710 {lab=vdd}
N 20 740 -20 740 {lab=vdd}
N 20 520 50 520 {lab=vss}
N 20 680 50 680 {lab=vss}
N 160 520 190 520 {lab=vdd}
N 160 680 190 680 {lab=vdd}
N 420 490 420 470 {lab=sum}
N 420 470 560 470 {lab=sum}
N 560 470 560 490 {lab=sum}
N 420 470 380 470 {lab=sum}
N 420 550 420 580 {lab=fine_gate1}
N 420 580 560 580 {lab=fine_gate1}
N 560 580 560 550 {lab=fine_gate1}
N 420 580 420 650 {lab=fine_gate1}
N 560 580 560 650 {lab=fine_gate1}
N 560 580 620 580 {lab=fine_gate1}
N 420 710 420 740 {lab=vdd}
N 420 740 560 740 {lab=vdd}
N 560 740 560 710 {lab=vdd}
N 420 740 380 740 {lab=vdd}
N 420 520 450 520 {lab=vss}
N 420 680 450 680 {lab=vss}
N 560 520 590 520 {lab=vdd}
N 560 680 590 680 {lab=vdd}
N 820 490 820 470 {lab=fine}
N 820 470 960 470 {lab=fine}
N 960 470 960 490 {lab=fine}
N 820 470 780 470 {lab=fine}
N 820 550 820 580 {lab=middle_gate}
N 820 580 960 580 {lab=middle_gate}
N 960 580 960 550 {lab=middle_gate}
N 820 580 820 650 {lab=middle_gate}
N 960 580 960 650 {lab=middle_gate}
N 960 580 1020 580 {lab=middle_gate}
N 820 710 820 740 {lab=vss}
N 820 740 960 740 {lab=vss}
N 960 740 960 710 {lab=vss}
N 820 740 780 740 {lab=vss}
N 820 520 850 520 {lab=vss}
N 820 680 850 680 {lab=vss}
N 960 520 990 520 {lab=vdd}
N 960 680 990 680 {lab=vdd}
N 1220 490 1220 470 {lab=middle}
N 1220 470 1360 470 {lab=middle}
N 1360 470 1360 490 {lab=middle}
N 1220 470 1180 470 {lab=middle}
N 1220 550 1220 580 {lab=coarse_gate}
N 1220 580 1360 580 {lab=coarse_gate}
N 1360 580 1360 550 {lab=coarse_gate}
N 1220 580 1220 650 {lab=coarse_gate}
N 1360 580 1360 650 {lab=coarse_gate}
N 1360 580 1420 580 {lab=coarse_gate}
N 1220 710 1220 740 {lab=vdd}
N 1220 740 1360 740 {lab=vdd}
N 1360 740 1360 710 {lab=vdd}
N 1220 740 1180 740 {lab=vdd}
N 1220 520 1250 520 {lab=vss}
N 1220 680 1250 680 {lab=vss}
N 1360 520 1390 520 {lab=vdd}
N 1360 680 1390 680 {lab=vdd}
N 240 -250 260 -250 {lab=n14_source}
N 180 -250 180 -300 {lab=vdd}
N 480 -250 500 -250 {lab=n15_source}
N 420 -250 420 -300 {lab=vdd}
N 640 -250 660 -250 {lab=n16_source}
N 580 -250 580 -300 {lab=vdd}
N 800 -250 820 -250 {lab=n17_source}
N 740 -250 740 -300 {lab=vdd}
N 1040 -250 1060 -250 {lab=n21_source}
N 980 -250 980 -300 {lab=vdd}
N 1440 -250 1460 -250 {lab=n22_source}
N 1380 -250 1380 -300 {lab=vdd}
N 1600 -250 1620 -250 {lab=n23_source}
N 1540 -250 1540 -300 {lab=vdd}
N 480 250 500 250 {lab=n18_source}
N 420 250 420 300 {lab=vss}
N 1040 250 1060 250 {lab=n19_source}
N 980 250 980 300 {lab=vss}
N 1200 250 1220 250 {lab=n20_source}
N 1140 250 1140 300 {lab=vss}
C {pfet.sym} 4700 -80 2 1 {name=N63 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4720 -50 0 0 {name=l201 lab=band_range0_b}
C {lab_pin.sym} 4680 -80 0 0 {name=l202 lab=band_range0}
C {lab_pin.sym} 4720 -110 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 4720 -80 0 0 {name=l204 lab=vdd}
T {1 fin: static level} 4728 -72 0 0 0.12 0.12 {}
C {nfet.sym} 4700 80 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4720 50 0 0 {name=l205 lab=band_range0_b}
C {lab_pin.sym} 4680 80 0 0 {name=l206 lab=band_range0}
C {lab_pin.sym} 4720 110 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 4720 80 0 0 {name=l208 lab=vss}
T {1 fin} 4728 88 0 0 0.12 0.12 {}
C {pfet.sym} 4860 -80 2 1 {name=N65 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4880 -50 0 0 {name=l209 lab=band_range1_b}
C {lab_pin.sym} 4840 -80 0 0 {name=l210 lab=band_range1}
C {lab_pin.sym} 4880 -110 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 4880 -80 0 0 {name=l212 lab=vdd}
C {nfet.sym} 4860 80 0 0 {name=N66 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4880 50 0 0 {name=l213 lab=band_range1_b}
C {lab_pin.sym} 4840 80 0 0 {name=l214 lab=band_range1}
C {lab_pin.sym} 4880 110 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 4880 80 0 0 {name=l216 lab=vss}
C {pfet.sym} 5020 -80 2 1 {name=N67 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5040 -50 0 0 {name=l217 lab=band_range2_b}
C {lab_pin.sym} 5000 -80 0 0 {name=l218 lab=band_range2}
C {lab_pin.sym} 5040 -110 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 5040 -80 0 0 {name=l220 lab=vdd}
C {nfet.sym} 5020 80 0 0 {name=N68 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5040 50 0 0 {name=l221 lab=band_range2_b}
C {lab_pin.sym} 5000 80 0 0 {name=l222 lab=band_range2}
C {lab_pin.sym} 5040 110 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 5040 80 0 0 {name=l224 lab=vss}
C {pfet.sym} 5300 -220 2 1 {name=N69 model=pmos_lvt l=40n nfin=142}
C {lab_pin.sym} 5320 -190 0 0 {name=l225 lab=sum}
C {lab_pin.sym} 5280 -220 0 0 {name=l226 lab=sum_range0_gate}
C {lab_pin.sym} 5320 -250 0 0 {name=l227 lab=sum_range0_source}
C {lab_pin.sym} 5320 -220 0 0 {name=l228 lab=vdd}
T {142 fins: sum diode segment, 853 over 711 fins, 1.20 times; R times fins 288k as N14} 5328 -212 0 0 0.12 0.12 {}
C {res.sym} 5400 -280 0 0 {name=R13 value=2028}
C {lab_pin.sym} 5400 -310 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 5400 -250 0 0 {name=l230 lab=sum_range0_source}
C {nfet.sym} 5300 520 0 0 {name=N70 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5320 490 0 0 {name=l231 lab=sum}
C {lab_pin.sym} 5280 520 0 0 {name=l232 lab=band_range0_b}
C {lab_pin.sym} 5320 550 0 0 {name=l233 lab=sum_range0_gate}
C {lab_pin.sym} 5320 520 0 0 {name=l234 lab=vss}
T {1 fin: carries no current} 5328 528 0 0 0.12 0.12 {}
C {pfet.sym} 5440 520 2 1 {name=N71 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5460 550 0 0 {name=l235 lab=sum}
C {lab_pin.sym} 5420 520 0 0 {name=l236 lab=band_range0}
C {lab_pin.sym} 5460 490 0 0 {name=l237 lab=sum_range0_gate}
C {lab_pin.sym} 5460 520 0 0 {name=l238 lab=vdd}
C {pfet.sym} 5300 680 2 1 {name=N72 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5320 710 0 0 {name=l239 lab=sum_range0_gate}
C {lab_pin.sym} 5280 680 0 0 {name=l240 lab=band_range0_b}
C {lab_pin.sym} 5320 650 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 5320 680 0 0 {name=l242 lab=vdd}
T {1 fin: parks the gate at vdd} 5328 688 0 0 0.12 0.12 {}
C {nfet.sym} 5700 220 0 0 {name=N73 model=nmos_lvt l=40n nfin=131}
C {lab_pin.sym} 5720 190 0 0 {name=l243 lab=fine}
C {lab_pin.sym} 5680 220 0 0 {name=l244 lab=fine_range1_gate}
C {lab_pin.sym} 5720 250 0 0 {name=l245 lab=fine_range1_source}
C {lab_pin.sym} 5720 220 0 0 {name=l246 lab=vss}
T {131 fins: fine diode segment, 427 over 296 fins, 1.44 times; R times fins 224k as N18} 5728 228 0 0 0.12 0.12 {}
C {res.sym} 5800 280 0 0 {name=R14 value=1710}
C {lab_pin.sym} 5800 250 0 0 {name=l247 lab=fine_range1_source}
C {lab_pin.sym} 5800 310 0 0 {name=l248 lab=vss}
C {nfet.sym} 5700 520 0 0 {name=N74 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5720 490 0 0 {name=l249 lab=fine}
C {lab_pin.sym} 5680 520 0 0 {name=l250 lab=band_range1_b}
C {lab_pin.sym} 5720 550 0 0 {name=l251 lab=fine_range1_gate}
C {lab_pin.sym} 5720 520 0 0 {name=l252 lab=vss}
T {1 fin: carries no current} 5728 528 0 0 0.12 0.12 {}
C {pfet.sym} 5840 520 2 1 {name=N75 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5860 550 0 0 {name=l253 lab=fine}
C {lab_pin.sym} 5820 520 0 0 {name=l254 lab=band_range1}
C {lab_pin.sym} 5860 490 0 0 {name=l255 lab=fine_range1_gate}
C {lab_pin.sym} 5860 520 0 0 {name=l256 lab=vdd}
C {nfet.sym} 5700 680 0 0 {name=N76 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5720 650 0 0 {name=l257 lab=fine_range1_gate}
C {lab_pin.sym} 5680 680 0 0 {name=l258 lab=band_range1}
C {lab_pin.sym} 5720 710 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 5720 680 0 0 {name=l260 lab=vss}
T {1 fin: parks the gate at vss} 5728 688 0 0 0.12 0.12 {}
C {pfet.sym} 6100 -220 2 1 {name=N77 model=pmos_lvt l=40n nfin=166}
C {lab_pin.sym} 6120 -190 0 0 {name=l261 lab=middle}
C {lab_pin.sym} 6080 -220 0 0 {name=l262 lab=middle_range2_gate}
C {lab_pin.sym} 6120 -250 0 0 {name=l263 lab=middle_range2_source}
C {lab_pin.sym} 6120 -220 0 0 {name=l264 lab=vdd}
T {166 fins: middle diode segment, 320 over 154 fins, 2.08 times; R times fins 120k as N21} 6128 -212 0 0 0.12 0.12 {}
C {res.sym} 6200 -280 0 0 {name=R15 value=723}
C {lab_pin.sym} 6200 -310 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 6200 -250 0 0 {name=l266 lab=middle_range2_source}
C {nfet.sym} 6100 520 0 0 {name=N78 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6120 490 0 0 {name=l267 lab=middle}
C {lab_pin.sym} 6080 520 0 0 {name=l268 lab=band_range2_b}
C {lab_pin.sym} 6120 550 0 0 {name=l269 lab=middle_range2_gate}
C {lab_pin.sym} 6120 520 0 0 {name=l270 lab=vss}
T {1 fin: carries no current} 6128 528 0 0 0.12 0.12 {}
C {pfet.sym} 6240 520 2 1 {name=N79 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6260 550 0 0 {name=l271 lab=middle}
C {lab_pin.sym} 6220 520 0 0 {name=l272 lab=band_range2}
C {lab_pin.sym} 6260 490 0 0 {name=l273 lab=middle_range2_gate}
C {lab_pin.sym} 6260 520 0 0 {name=l274 lab=vdd}
C {pfet.sym} 6100 680 2 1 {name=N80 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6120 710 0 0 {name=l275 lab=middle_range2_gate}
C {lab_pin.sym} 6080 680 0 0 {name=l276 lab=band_range2_b}
C {lab_pin.sym} 6120 650 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 6120 680 0 0 {name=l278 lab=vdd}
T {1 fin: parks the gate at vdd} 6128 688 0 0 0.12 0.12 {}
C {pfet.sym} 6500 -220 2 1 {name=N81 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 6520 -190 0 0 {name=l279 lab=vtp}
C {lab_pin.sym} 6480 -220 0 0 {name=l280 lab=vtp}
C {lab_pin.sym} 6520 -250 0 0 {name=l281 lab=vtp_range0_source}
C {lab_pin.sym} 6520 -220 0 0 {name=l282 lab=vdd}
T {16 fins: tuning diode segment for band_range0, gate on vtp so that no switch noise reaches the ring} 6528 -212 0 0 0.12 0.12 {}
C {pfet.sym} 6900 -220 2 1 {name=N85 model=pmos_lvt l=40n nfin=25}
C {lab_pin.sym} 6920 -190 0 0 {name=l295 lab=vtp}
C {lab_pin.sym} 6880 -220 0 0 {name=l296 lab=vtp}
C {lab_pin.sym} 6920 -250 0 0 {name=l297 lab=vtp_range1_source}
C {lab_pin.sym} 6920 -220 0 0 {name=l298 lab=vdd}
T {25 fins: tuning diode segment for band_range1} 6928 -212 0 0 0.12 0.12 {}
C {pfet.sym} 7300 -220 2 1 {name=N89 model=pmos_lvt l=40n nfin=57}
C {lab_pin.sym} 7320 -190 0 0 {name=l311 lab=vtp}
C {lab_pin.sym} 7280 -220 0 0 {name=l312 lab=vtp}
C {lab_pin.sym} 7320 -250 0 0 {name=l313 lab=vtp_range2_source}
C {lab_pin.sym} 7320 -220 0 0 {name=l314 lab=vdd}
T {57 fins: tuning diode segment for band_range2} 7328 -212 0 0 0.12 0.12 {}
C {pfet.sym} 6500 -400 2 1 {name=N93 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 6520 -370 0 0 {name=l401 lab=vtp_range0_source}
C {lab_pin.sym} 6480 -400 0 0 {name=l402 lab=band_range0}
C {lab_pin.sym} 6520 -430 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 6520 -400 0 0 {name=l404 lab=vdd}
T {64 fins: switch in the segment source, four times its segment, off while band_range0 is high} 6528 -392 0 0 0.12 0.12 {}
C {pfet.sym} 6900 -400 2 1 {name=N94 model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} 6920 -370 0 0 {name=l405 lab=vtp_range1_source}
C {lab_pin.sym} 6880 -400 0 0 {name=l406 lab=band_range1}
C {lab_pin.sym} 6920 -430 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 6920 -400 0 0 {name=l408 lab=vdd}
T {100 fins: switch in the segment source, four times its segment, off while band_range1 is high} 6928 -392 0 0 0.12 0.12 {}
C {pfet.sym} 7300 -400 2 1 {name=N95 model=pmos_lvt l=20n nfin=228}
C {lab_pin.sym} 7320 -370 0 0 {name=l409 lab=vtp_range2_source}
C {lab_pin.sym} 7280 -400 0 0 {name=l410 lab=band_range2}
C {lab_pin.sym} 7320 -430 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 7320 -400 0 0 {name=l412 lab=vdd}
T {228 fins: switch in the segment source, four times its segment, off while band_range2 is high} 7328 -392 0 0 0.12 0.12 {}
