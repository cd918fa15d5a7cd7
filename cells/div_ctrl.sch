v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 540 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 320 0 0 {name=p3 lab=clk}
C {ipin.sym} 100 1220 0 0 {name=p4 lab=rst}
C {ipin.sym} 100 2120 0 0 {name=p5 lab=n4}
C {ipin.sym} 2840 2420 0 0 {name=p6 lab=mo1}
C {ipin.sym} 1300 2120 0 0 {name=p7 lab=mob1}
C {ipin.sym} 700 2420 0 0 {name=p8 lab=mo3}
C {opin.sym} 1060 320 0 0 {name=p9 lab=clk0}
C {opin.sym} 2960 1320 0 0 {name=p10 lab=rs}
C {opin.sym} 3340 1220 0 0 {name=p11 lab=rsb}
C {opin.sym} 1100 2120 0 0 {name=p12 lab=mb2}
C {opin.sym} 4200 2120 0 0 {name=p13 lab=fb}
C {pfet.sym} 300 70 2 1 {name=N1 model=pmos_lvt l=20n nfin=2}
T {2 fins: sharp falling edge of the gated clock} 345 82 0 0 0.15 0.15 {}
C {pfet.sym} 560 70 2 1 {name=N2 model=pmos_lvt l=20n nfin=1}
T {1 fin: static while running} 605 82 0 0 0.15 0.15 {}
C {nfet.sym} 300 370 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 345 382 0 0 0.15 0.15 {}
C {nfet.sym} 300 470 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 345 482 0 0 0.15 0.15 {}
C {pfet.sym} 860 70 2 1 {name=N5 model=pmos_lvt l=20n nfin=4}
T {4 fins: clocks both flops of the first cell} 905 82 0 0 0.15 0.15 {}
C {nfet.sym} 860 470 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
T {4 fins: clocks both flops of the first cell} 905 482 0 0 0.15 0.15 {}
C {pfet.sym} 1300 70 2 1 {name=N7 model=pmos_lvt l=20n nfin=1}
T {1 fin: clocks the restart flop only} 1345 82 0 0 0.15 0.15 {}
C {nfet.sym} 1300 470 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
T {1 fin: clocks the restart flop only} 1345 482 0 0 0.15 0.15 {}
C {pfet.sym} 1860 70 2 1 {name=N9 model=pmos_lvt l=20n nfin=1}
T {1 fin: one more gate load on clk} 1905 82 0 0 0.15 0.15 {}
C {nfet.sym} 1860 470 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
T {1 fin: one more gate load on clk} 1905 482 0 0 0.15 0.15 {}
C {pfet.sym} 2120 70 2 1 {name=N11 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 2165 82 0 0 0.15 0.15 {}
C {nfet.sym} 2120 470 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 2165 482 0 0 0.15 0.15 {}
C {pfet.sym} 2380 70 2 1 {name=N13 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 2425 82 0 0 0.15 0.15 {}
C {nfet.sym} 2380 470 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 2425 482 0 0 0.15 0.15 {}
C {pfet.sym} 2640 70 2 1 {name=N15 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 2685 82 0 0 0.15 0.15 {}
C {nfet.sym} 2640 470 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 2685 482 0 0 0.15 0.15 {}
C {pfet.sym} 2900 70 2 1 {name=N17 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 2945 82 0 0 0.15 0.15 {}
C {nfet.sym} 2900 470 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 2945 482 0 0 0.15 0.15 {}
C {pfet.sym} 3160 70 2 1 {name=N19 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3205 82 0 0 0.15 0.15 {}
C {nfet.sym} 3160 470 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3205 482 0 0 0.15 0.15 {}
C {pfet.sym} 3420 70 2 1 {name=N21 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3465 82 0 0 0.15 0.15 {}
C {nfet.sym} 3420 470 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3465 482 0 0 0.15 0.15 {}
C {pfet.sym} 3680 70 2 1 {name=N23 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3725 82 0 0 0.15 0.15 {}
C {nfet.sym} 3680 470 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3725 482 0 0 0.15 0.15 {}
C {pfet.sym} 4460 70 2 1 {name=N25 model=pmos_lvt l=20n nfin=1}
T {1 fin: clocks the restart sampler only} 4505 82 0 0 0.15 0.15 {}
C {nfet.sym} 4460 470 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
T {1 fin: clocks the restart sampler only} 4505 482 0 0 0.15 0.15 {}
C {pfet.sym} 300 970 2 1 {name=N27 model=pmos_lvt l=20n nfin=1}
T {1 fin: asynchronous input} 345 982 0 0 0.15 0.15 {}
C {pfet.sym} 300 1070 2 1 {name=N28 model=pmos_lvt l=20n nfin=1}
T {1 fin: in series with the data device, next to x} 345 1082 0 0 0.15 0.15 {}
C {nfet.sym} 300 1270 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
T {1 fin: asynchronous input} 345 1282 0 0 0.15 0.15 {}
C {pfet.sym} 620 970 2 1 {name=N30 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge within half a cycle} 665 982 0 0 0.15 0.15 {}
C {nfet.sym} 620 1270 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 665 1282 0 0 0.15 0.15 {}
C {nfet.sym} 620 1370 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 665 1382 0 0 0.15 0.15 {}
C {pfet.sym} 940 970 2 1 {name=N33 model=pmos_lvt l=20n nfin=2}
T {2 fins: go rises well inside the next cycle} 985 982 0 0 0.15 0.15 {}
C {nfet.sym} 940 1270 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 985 1282 0 0 0.15 0.15 {}
C {nfet.sym} 940 1370 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 985 1382 0 0 0.15 0.15 {}
C {pfet.sym} 1360 970 2 1 {name=N36 model=pmos_lvt l=20n nfin=1}
T {1 fin: sampled a whole cycle after go settles} 1405 982 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1070 2 1 {name=N37 model=pmos_lvt l=20n nfin=1}
T {1 fin: in series with the data device, next to x} 1405 1082 0 0 0.15 0.15 {}
C {nfet.sym} 1360 1270 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
T {1 fin: sampled a whole cycle after go settles} 1405 1282 0 0 0.15 0.15 {}
C {pfet.sym} 1680 970 2 1 {name=N39 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge within half a cycle} 1725 982 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1270 0 0 {name=N40 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1725 1282 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1370 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1725 1382 0 0 0.15 0.15 {}
C {pfet.sym} 2000 970 2 1 {name=N42 model=pmos_lvt l=20n nfin=2}
T {2 fins: opens the clock gate within half a cycle} 2045 982 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1270 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 2045 1282 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1370 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 2045 1382 0 0 0.15 0.15 {}
C {pfet.sym} 2420 970 2 1 {name=N45 model=pmos_lvt l=20n nfin=2}
T {2 fins: clock gate, arming latch and rs driver} 2465 982 0 0 0.15 0.15 {}
C {nfet.sym} 2420 1370 0 0 {name=N46 model=nmos_lvt l=20n nfin=2}
T {2 fins: clock gate, arming latch and rs driver} 2465 1382 0 0 0.15 0.15 {}
C {pfet.sym} 2780 970 2 1 {name=N47 model=pmos_lvt l=20n nfin=2}
T {2 fins: four clear devices, four stage-2 gates and the latch} 2825 982 0 0 0.15 0.15 {}
C {nfet.sym} 2780 1370 0 0 {name=N48 model=nmos_lvt l=20n nfin=2}
T {2 fins: four clear devices, four stage-2 gates and the latch} 2825 1382 0 0 0.15 0.15 {}
C {pfet.sym} 3140 970 2 1 {name=N49 model=pmos_lvt l=20n nfin=2}
T {2 fins: four set devices} 3185 982 0 0 0.15 0.15 {}
C {nfet.sym} 3140 1370 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
T {2 fins: four set devices} 3185 1382 0 0 0.15 0.15 {}
C {pfet.sym} 300 1870 2 1 {name=N51 model=pmos_lvt l=20n nfin=1}
T {1 fin: static ratio bit} 345 1882 0 0 0.15 0.15 {}
C {nfet.sym} 300 2270 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
T {1 fin: static ratio bit} 345 2282 0 0 0.15 0.15 {}
C {pfet.sym} 640 1870 2 1 {name=N53 model=pmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 685 1882 0 0 0.15 0.15 {}
C {pfet.sym} 640 1970 2 1 {name=N54 model=pmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 685 1982 0 0 0.15 0.15 {}
C {nfet.sym} 900 2170 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 945 2182 0 0 0.15 0.15 {}
C {nfet.sym} 640 2170 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 685 2182 0 0 0.15 0.15 {}
C {pfet.sym} 1520 1870 2 1 {name=N57 model=pmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 1565 1882 0 0 0.15 0.15 {}
C {pfet.sym} 1520 1970 2 1 {name=N58 model=pmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 1565 1982 0 0 0.15 0.15 {}
C {nfet.sym} 1520 2170 0 0 {name=N59 model=nmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 1565 2182 0 0 0.15 0.15 {}
C {nfet.sym} 1780 2170 0 0 {name=N60 model=nmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 1825 2182 0 0 0.15 0.15 {}
C {pfet.sym} 2140 1870 2 1 {name=N61 model=pmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2185 1882 0 0 0.15 0.15 {}
C {pfet.sym} 2140 1970 2 1 {name=N62 model=pmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2185 1982 0 0 0.15 0.15 {}
C {nfet.sym} 2400 2170 0 0 {name=N63 model=nmos_lvt l=20n nfin=1}
T {1 fin: clears before the cells set mo1} 2445 2182 0 0 0.15 0.15 {}
C {nfet.sym} 2140 2170 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2185 2182 0 0 0.15 0.15 {}
C {pfet.sym} 2780 1870 2 1 {name=N65 model=pmos_lvt l=20n nfin=2}
T {2 fins: x charges within the low phase} 2825 1882 0 0 0.15 0.15 {}
C {pfet.sym} 3040 1970 2 1 {name=N66 model=pmos_lvt l=20n nfin=2}
T {2 fins: x charges within the low phase} 3085 1982 0 0 0.15 0.15 {}
C {pfet.sym} 2780 1970 2 1 {name=N67 model=pmos_lvt l=20n nfin=2}
T {2 fins: x charges within the low phase} 2825 1982 0 0 0.15 0.15 {}
C {nfet.sym} 2780 2170 0 0 {name=N68 model=nmos_lvt l=20n nfin=1}
T {1 fin: x falls a cycle before it is sampled} 2825 2182 0 0 0.15 0.15 {}
C {nfet.sym} 2780 2270 0 0 {name=N69 model=nmos_lvt l=20n nfin=1}
T {1 fin: x falls a cycle before it is sampled} 2825 2282 0 0 0.15 0.15 {}
C {pfet.sym} 3360 1870 2 1 {name=N70 model=pmos_lvt l=20n nfin=2}
T {2 fins: precharge within half a cycle} 3405 1882 0 0 0.15 0.15 {}
C {nfet.sym} 3360 2170 0 0 {name=N71 model=nmos_lvt l=20n nfin=2}
T {2 fins: evaluate early in the high phase} 3405 2182 0 0 0.15 0.15 {}
C {nfet.sym} 3360 2270 0 0 {name=N72 model=nmos_lvt l=20n nfin=2}
T {2 fins: evaluate early in the high phase} 3405 2282 0 0 0.15 0.15 {}
C {pfet.sym} 3680 1870 2 1 {name=N73 model=pmos_lvt l=20n nfin=2}
T {2 fins: the pulse ends within a cycle} 3725 1882 0 0 0.15 0.15 {}
C {nfet.sym} 3680 2170 0 0 {name=N74 model=nmos_lvt l=20n nfin=2}
T {2 fins: the clock edge itself starts fb} 3725 2182 0 0 0.15 0.15 {}
C {nfet.sym} 3680 2270 0 0 {name=N75 model=nmos_lvt l=20n nfin=2}
T {2 fins: the clock edge itself starts fb} 3725 2282 0 0 0.15 0.15 {}
C {pfet.sym} 4000 1870 2 1 {name=N76 model=pmos_lvt l=20n nfin=3}
T {3 fins: 2 fF and the next stage with 20 ps edges} 4045 1882 0 0 0.15 0.15 {}
C {nfet.sym} 4000 2270 0 0 {name=N77 model=nmos_lvt l=20n nfin=3}
T {3 fins: 2 fF and the next stage with 20 ps edges} 4045 2282 0 0 0.15 0.15 {}
C {pfet.sym} 3940 70 2 1 {name=N78 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3985 82 0 0 0.15 0.15 {}
C {nfet.sym} 3940 470 0 0 {name=N79 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3985 482 0 0 0.15 0.15 {}
C {pfet.sym} 4200 70 2 1 {name=N80 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 4245 82 0 0 0.15 0.15 {}
C {nfet.sym} 4200 470 0 0 {name=N81 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 4245 482 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 70 0 0 {name=l1 lab=run}
C {lab_pin.sym} 280 470 0 0 {name=l2 lab=run}
C {lab_pin.sym} 1240 320 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 1400 320 0 1 {name=l4 lab=clkb}
C {lab_pin.sym} 1800 320 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 4560 320 0 1 {name=l6 lab=late}
C {lab_pin.sym} 280 1070 0 0 {name=l7 lab=late}
C {lab_pin.sym} 600 970 0 0 {name=l8 lab=late}
C {lab_pin.sym} 600 1370 0 0 {name=l9 lab=late}
C {lab_pin.sym} 920 1270 0 0 {name=l10 lab=late}
C {lab_pin.sym} 1220 1150 0 1 {name=l11 lab=go}
C {lab_pin.sym} 1340 1070 0 0 {name=l12 lab=clkb}
C {lab_pin.sym} 1660 970 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 1660 1370 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1980 1270 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 2320 1150 0 1 {name=l16 lab=hold}
C {lab_pin.sym} 2540 1320 0 1 {name=l17 lab=run}
C {lab_pin.sym} 60 900 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 60 1440 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 1870 0 0 {name=l20 lab=mo3}
C {lab_pin.sym} 880 2170 0 0 {name=l21 lab=mo3}
C {lab_pin.sym} 1500 1970 0 0 {name=l22 lab=armed}
C {lab_pin.sym} 1760 2170 0 0 {name=l23 lab=armed}
C {lab_pin.sym} 2120 1870 0 0 {name=l24 lab=rs}
C {lab_pin.sym} 2380 2170 0 0 {name=l25 lab=rs}
C {lab_pin.sym} 2600 2050 0 1 {name=l26 lab=armed}
C {lab_pin.sym} 2760 1870 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 3020 1970 0 0 {name=l28 lab=mo1}
C {lab_pin.sym} 2760 2170 0 0 {name=l29 lab=mo1}
C {lab_pin.sym} 3340 1870 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 3340 2270 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 3660 2170 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 60 1800 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 60 2340 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 320 70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 70 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 320 370 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 320 470 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 880 70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 470 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1320 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1320 470 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1880 70 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1880 470 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2140 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2140 470 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2400 70 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2400 470 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2660 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2660 470 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2920 70 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2920 470 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 3180 70 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 3180 470 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 3440 70 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 3440 470 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 3700 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 3700 470 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 3960 70 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3960 470 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 4220 70 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 4220 470 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 4480 70 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 4480 470 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 320 970 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 320 1070 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 320 1270 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 640 970 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 640 1270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 640 1370 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 960 970 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 960 1270 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 960 1370 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1380 970 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1380 1070 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1380 1270 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1700 970 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1700 1270 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1700 1370 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2020 970 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 2020 1270 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2020 1370 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2440 970 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2440 1370 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2800 970 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2800 1370 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3160 970 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3160 1370 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 320 1870 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 320 2270 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 660 1870 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 660 1970 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 660 2170 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 920 2170 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1540 1870 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1540 1970 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1540 2170 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1800 2170 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2160 1870 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2160 1970 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 2160 2170 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2420 2170 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2800 1870 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2800 1970 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 3060 1970 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2800 2170 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2800 2270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3380 1870 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 3380 2170 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 3380 2270 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3700 1870 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 3700 2170 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 3700 2270 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 4020 1870 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 4020 2270 0 1 {name=l115 lab=vss}
T {clock gate} 160 -130 0 0 0.3 0.3 {}
T {sampling clock} 1660 -130 0 0 0.3 0.3 {}
T {the falling clock edge, delayed} 1660 -90 0 0 0.2 0.2 {}
T {restart sampler} 160 770 0 0 0.3 0.3 {}
T {samples rst on the delayed edge} 160 810 0 0 0.2 0.2 {}
T {restart flop} 1220 770 0 0 0.3 0.3 {}
T {retimes go on the next falling edge} 1220 810 0 0 0.2 0.2 {}
T {restart drivers} 2280 770 0 0 0.3 0.3 {}
T {range extension} 160 1670 0 0 0.3 0.3 {}
T {mb2 = not(mo3 + not n4)} 160 1710 0 0 0.2 0.2 {}
T {feedback arming} 1380 1670 0 0 0.3 0.3 {}
T {set once mo1 falls after a restart} 1380 1710 0 0 0.2 0.2 {}
T {feedback flop} 2640 1670 0 0 0.3 0.3 {}
T {fb = mo1 armed, on the ungated clock} 2640 1710 0 0 0.2 0.2 {}
N 320 40 320 0 {}
N 580 40 580 0 {}
N 320 100 320 320 {}
N 320 320 320 340 {}
N 580 100 580 320 {}
N 580 320 320 320 {}
N 320 400 320 440 {}
N 320 500 320 540 {}
N 220 70 220 320 {}
N 220 320 220 370 {}
N 220 70 280 70 {}
N 220 370 280 370 {}
N 100 320 220 320 {}
N 880 40 880 0 {}
N 880 500 880 540 {}
N 880 100 880 320 {}
N 880 320 880 440 {}
N 840 70 840 320 {}
N 840 320 840 470 {}
N 580 320 840 320 {}
N 880 320 1060 320 {}
N 1320 40 1320 0 {}
N 1320 500 1320 540 {}
N 1320 100 1320 320 {}
N 1320 320 1320 440 {}
N 1280 70 1280 320 {}
N 1280 320 1280 470 {}
N 1240 320 1280 320 {}
N 1320 320 1400 320 {}
N 1880 40 1880 0 {}
N 1880 500 1880 540 {}
N 1880 100 1880 320 {}
N 1880 320 1880 440 {}
N 1840 70 1840 320 {}
N 1840 320 1840 470 {}
N 1800 320 1840 320 {}
N 2140 40 2140 0 {}
N 2140 500 2140 540 {}
N 2140 100 2140 320 {}
N 2140 320 2140 440 {}
N 2100 70 2100 320 {}
N 2100 320 2100 470 {}
N 1880 320 2100 320 {}
N 2400 40 2400 0 {}
N 2400 500 2400 540 {}
N 2400 100 2400 320 {}
N 2400 320 2400 440 {}
N 2360 70 2360 320 {}
N 2360 320 2360 470 {}
N 2140 320 2360 320 {}
N 2660 40 2660 0 {}
N 2660 500 2660 540 {}
N 2660 100 2660 320 {}
N 2660 320 2660 440 {}
N 2620 70 2620 320 {}
N 2620 320 2620 470 {}
N 2400 320 2620 320 {}
N 2920 40 2920 0 {}
N 2920 500 2920 540 {}
N 2920 100 2920 320 {}
N 2920 320 2920 440 {}
N 2880 70 2880 320 {}
N 2880 320 2880 470 {}
N 2660 320 2880 320 {}
N 3180 40 3180 0 {}
N 3180 500 3180 540 {}
N 3180 100 3180 320 {}
N 3180 320 3180 440 {}
N 3140 70 3140 320 {}
N 3140 320 3140 470 {}
N 2920 320 3140 320 {}
N 3440 40 3440 0 {}
N 3440 500 3440 540 {}
N 3440 100 3440 320 {}
N 3440 320 3440 440 {}
N 3400 70 3400 320 {}
N 3400 320 3400 470 {}
N 3180 320 3400 320 {}
N 3700 40 3700 0 {}
N 3700 500 3700 540 {}
N 3700 100 3700 320 {}
N 3700 320 3700 440 {}
N 3660 70 3660 320 {}
N 3660 320 3660 470 {}
N 3440 320 3660 320 {}
N 3960 40 3960 0 {}
N 3960 500 3960 540 {}
N 3960 100 3960 320 {}
N 3960 320 3960 440 {}
N 3920 70 3920 320 {}
N 3920 320 3920 470 {}
N 3700 320 3920 320 {}
N 4220 40 4220 0 {}
N 4220 500 4220 540 {}
N 4220 100 4220 320 {}
N 4220 320 4220 440 {}
N 4180 70 4180 320 {}
N 4180 320 4180 470 {}
N 3960 320 4180 320 {}
N 4480 40 4480 0 {}
N 4480 500 4480 540 {}
N 4480 100 4480 320 {}
N 4480 320 4480 440 {}
N 4440 70 4440 320 {}
N 4440 320 4440 470 {}
N 4220 320 4440 320 {}
N 4480 320 4560 320 {}
N 60 0 320 0 {}
N 320 0 580 0 {}
N 580 0 880 0 {}
N 880 0 1320 0 {}
N 1320 0 1880 0 {}
N 1880 0 2140 0 {}
N 2140 0 2400 0 {}
N 2400 0 2660 0 {}
N 2660 0 2920 0 {}
N 2920 0 3180 0 {}
N 3180 0 3440 0 {}
N 3440 0 3700 0 {}
N 3700 0 3960 0 {}
N 3960 0 4220 0 {}
N 4220 0 4480 0 {}
N 60 540 320 540 {}
N 320 540 880 540 {}
N 880 540 1320 540 {}
N 1320 540 1880 540 {}
N 1880 540 2140 540 {}
N 2140 540 2400 540 {}
N 2400 540 2660 540 {}
N 2660 540 2920 540 {}
N 2920 540 3180 540 {}
N 3180 540 3440 540 {}
N 3440 540 3700 540 {}
N 3700 540 3960 540 {}
N 3960 540 4220 540 {}
N 4220 540 4480 540 {}
N 320 940 320 900 {}
N 320 1000 320 1040 {}
N 320 1100 320 1220 {}
N 320 1220 320 1240 {}
N 320 1300 320 1440 {}
N 220 970 220 1220 {}
N 220 1220 220 1270 {}
N 220 970 280 970 {}
N 220 1270 280 1270 {}
N 100 1220 220 1220 {}
N 640 940 640 900 {}
N 640 1000 640 1220 {}
N 640 1220 640 1240 {}
N 640 1300 640 1340 {}
N 640 1400 640 1440 {}
N 320 1220 560 1220 {}
N 560 1220 560 1270 {}
N 560 1270 600 1270 {}
N 960 940 960 900 {}
N 960 1000 960 1220 {}
N 960 1220 960 1240 {}
N 960 1300 960 1340 {}
N 960 1400 960 1440 {}
N 860 970 860 1220 {}
N 860 1220 860 1370 {}
N 860 970 920 970 {}
N 860 1370 920 1370 {}
N 640 1220 860 1220 {}
N 1380 940 1380 900 {}
N 1380 1000 1380 1040 {}
N 1380 1100 1380 1220 {}
N 1380 1220 1380 1240 {}
N 1380 1300 1380 1440 {}
N 1280 970 1280 1220 {}
N 1280 1220 1280 1270 {}
N 1280 970 1340 970 {}
N 1280 1270 1340 1270 {}
N 960 1220 1220 1220 {}
N 1220 1220 1280 1220 {}
N 1220 1220 1220 1150 {}
N 1700 940 1700 900 {}
N 1700 1000 1700 1220 {}
N 1700 1220 1700 1240 {}
N 1700 1300 1700 1340 {}
N 1700 1400 1700 1440 {}
N 1380 1220 1620 1220 {}
N 1620 1220 1620 1270 {}
N 1620 1270 1660 1270 {}
N 2020 940 2020 900 {}
N 2020 1000 2020 1220 {}
N 2020 1220 2020 1240 {}
N 2020 1300 2020 1340 {}
N 2020 1400 2020 1440 {}
N 1920 970 1920 1220 {}
N 1920 1220 1920 1370 {}
N 1920 970 1980 970 {}
N 1920 1370 1980 1370 {}
N 1700 1220 1920 1220 {}
N 2440 940 2440 900 {}
N 2440 1400 2440 1440 {}
N 2440 1000 2440 1220 {}
N 2440 1220 2440 1340 {}
N 2400 970 2400 1220 {}
N 2400 1220 2400 1370 {}
N 2020 1220 2320 1220 {}
N 2320 1220 2400 1220 {}
N 2800 940 2800 900 {}
N 2800 1400 2800 1440 {}
N 2800 1000 2800 1220 {}
N 2800 1220 2800 1340 {}
N 2760 970 2760 1220 {}
N 2760 1220 2760 1370 {}
N 2440 1220 2540 1220 {}
N 2540 1220 2760 1220 {}
N 3160 940 3160 900 {}
N 3160 1400 3160 1440 {}
N 3160 1000 3160 1220 {}
N 3160 1220 3160 1340 {}
N 3120 970 3120 1220 {}
N 3120 1220 3120 1370 {}
N 2800 1220 2920 1220 {}
N 2920 1220 3120 1220 {}
N 2320 1220 2320 1150 {}
N 2540 1220 2540 1320 {}
N 2920 1220 2920 1320 {}
N 2920 1320 2960 1320 {}
N 3160 1220 3340 1220 {}
N 60 900 320 900 {}
N 320 900 640 900 {}
N 640 900 960 900 {}
N 960 900 1380 900 {}
N 1380 900 1700 900 {}
N 1700 900 2020 900 {}
N 2020 900 2440 900 {}
N 2440 900 2800 900 {}
N 2800 900 3160 900 {}
N 60 1440 320 1440 {}
N 320 1440 640 1440 {}
N 640 1440 960 1440 {}
N 960 1440 1380 1440 {}
N 1380 1440 1700 1440 {}
N 1700 1440 2020 1440 {}
N 2020 1440 2440 1440 {}
N 2440 1440 2800 1440 {}
N 2800 1440 3160 1440 {}
N 320 1840 320 1800 {}
N 320 2300 320 2340 {}
N 320 1900 320 2120 {}
N 320 2120 320 2240 {}
N 280 1870 280 2120 {}
N 280 2120 280 2270 {}
N 100 2120 280 2120 {}
N 660 1840 660 1800 {}
N 660 1900 660 1940 {}
N 660 2000 660 2120 {}
N 660 2120 660 2140 {}
N 660 2120 920 2120 {}
N 920 2120 920 2140 {}
N 660 2200 660 2340 {}
N 920 2200 920 2340 {}
N 560 1970 560 2120 {}
N 560 2120 560 2170 {}
N 560 1970 620 1970 {}
N 560 2170 620 2170 {}
N 320 2120 560 2120 {}
N 920 2120 1100 2120 {}
N 1540 1840 1540 1800 {}
N 1540 1900 1540 1940 {}
N 1540 2000 1540 2120 {}
N 1540 2120 1540 2140 {}
N 1540 2120 1800 2120 {}
N 1800 2120 1800 2140 {}
N 1540 2200 1540 2340 {}
N 1800 2200 1800 2340 {}
N 1440 1870 1440 2120 {}
N 1440 2120 1440 2170 {}
N 1440 1870 1500 1870 {}
N 1440 2170 1500 2170 {}
N 1300 2120 1440 2120 {}
N 2160 1840 2160 1800 {}
N 2160 1900 2160 1940 {}
N 2160 2000 2160 2120 {}
N 2160 2120 2160 2140 {}
N 2160 2120 2420 2120 {}
N 2420 2120 2420 2140 {}
N 2160 2200 2160 2340 {}
N 2420 2200 2420 2340 {}
N 2060 1970 2060 2120 {}
N 2060 2120 2060 2170 {}
N 2060 1970 2120 1970 {}
N 2060 2170 2120 2170 {}
N 1800 2120 2060 2120 {}
N 2800 1840 2800 1800 {}
N 2800 1900 2800 1920 {}
N 2800 1920 2800 1940 {}
N 2800 1920 3060 1920 {}
N 3060 1920 3060 1940 {}
N 2800 2000 2800 2120 {}
N 2800 2120 2800 2140 {}
N 3060 2000 3060 2120 {}
N 3060 2120 2800 2120 {}
N 2800 2200 2800 2240 {}
N 2800 2300 2800 2340 {}
N 2670 1970 2670 2120 {}
N 2670 2120 2670 2270 {}
N 2670 1970 2760 1970 {}
N 2670 2270 2760 2270 {}
N 2420 2120 2600 2120 {}
N 2600 2120 2670 2120 {}
N 2600 2120 2600 2050 {}
N 3380 1840 3380 1800 {}
N 3380 1900 3380 2120 {}
N 3380 2120 3380 2140 {}
N 3380 2200 3380 2240 {}
N 3380 2300 3380 2340 {}
N 3060 2120 3300 2120 {}
N 3300 2120 3300 2170 {}
N 3300 2170 3340 2170 {}
N 3700 1840 3700 1800 {}
N 3700 1900 3700 2120 {}
N 3700 2120 3700 2140 {}
N 3700 2200 3700 2240 {}
N 3700 2300 3700 2340 {}
N 3600 1870 3600 2120 {}
N 3600 2120 3600 2270 {}
N 3600 1870 3660 1870 {}
N 3600 2270 3660 2270 {}
N 3380 2120 3600 2120 {}
N 4020 1840 4020 1800 {}
N 4020 2300 4020 2340 {}
N 4020 1900 4020 2120 {}
N 4020 2120 4020 2240 {}
N 3980 1870 3980 2120 {}
N 3980 2120 3980 2270 {}
N 3700 2120 3980 2120 {}
N 4020 2120 4200 2120 {}
N 60 1800 320 1800 {}
N 320 1800 660 1800 {}
N 660 1800 1540 1800 {}
N 1540 1800 2160 1800 {}
N 2160 1800 2800 1800 {}
N 2800 1800 3380 1800 {}
N 3380 1800 3700 1800 {}
N 3700 1800 4020 1800 {}
N 60 2340 320 2340 {}
N 320 2340 660 2340 {}
N 660 2340 920 2340 {}
N 920 2340 1540 2340 {}
N 1540 2340 1800 2340 {}
N 1800 2340 2160 2340 {}
N 2160 2340 2420 2340 {}
N 2420 2340 2800 2340 {}
N 2800 2340 3380 2340 {}
N 3380 2340 3700 2340 {}
N 3700 2340 4020 2340 {}
