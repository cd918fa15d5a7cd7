v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -920 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -880 0 0 {name=p4 lab=fb}
C {ipin.sym} -300 -840 0 0 {name=p5 lab=up}
C {ipin.sym} -300 -800 0 0 {name=p6 lab=dn}
C {opin.sym} -200 -920 0 1 {name=p7 lab=early}
C {opin.sym} -200 -880 0 1 {name=p8 lab=late}
C {pfet.sym} 0 -60 2 1 {name=N1 model=pmos_slvt l=40n nfin=1}
T {1 fin slvt at 40 nm, 8 ps a stage at tt: spreads less over the corners than 20 nm, so the line follows the detector's pulse} 28 -76 0 0 0.12 0.12 {}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_slvt l=40n nfin=1}
T {1 fin slvt at 40 nm: one fin keeps the load on ref and fb small} 28 68 0 0 0.12 0.12 {}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=ref}
C {pfet.sym} 120 -60 2 1 {name=N3 model=pmos_slvt l=40n nfin=1}
T {as N1} 148 -76 0 0 0.12 0.12 {}
C {nfet.sym} 120 60 0 0 {name=N4 model=nmos_slvt l=40n nfin=1}
T {as N2} 148 68 0 0 0.12 0.12 {}
C {pfet.sym} 240 -60 2 1 {name=N5 model=pmos_slvt l=40n nfin=1}
T {as N1} 268 -76 0 0 0.12 0.12 {}
C {nfet.sym} 240 60 0 0 {name=N6 model=nmos_slvt l=40n nfin=1}
T {as N2} 268 68 0 0 0.12 0.12 {}
C {pfet.sym} 360 -60 2 1 {name=N7 model=pmos_slvt l=40n nfin=1}
T {as N1} 388 -76 0 0 0.12 0.12 {}
C {nfet.sym} 360 60 0 0 {name=N8 model=nmos_slvt l=40n nfin=1}
T {as N2} 388 68 0 0 0.12 0.12 {}
C {pfet.sym} 480 -60 2 1 {name=N9 model=pmos_slvt l=40n nfin=1}
T {as N1} 508 -76 0 0 0.12 0.12 {}
C {nfet.sym} 480 60 0 0 {name=N10 model=nmos_slvt l=40n nfin=1}
T {as N2} 508 68 0 0 0.12 0.12 {}
C {pfet.sym} 600 -60 2 1 {name=N11 model=pmos_slvt l=40n nfin=1}
T {as N1} 628 -76 0 0 0.12 0.12 {}
C {nfet.sym} 600 60 0 0 {name=N12 model=nmos_slvt l=40n nfin=1}
T {as N2} 628 68 0 0 0.12 0.12 {}
C {pfet.sym} 720 -60 2 1 {name=N13 model=pmos_slvt l=40n nfin=1}
T {as N1} 748 -76 0 0 0.12 0.12 {}
C {nfet.sym} 720 60 0 0 {name=N14 model=nmos_slvt l=40n nfin=1}
T {as N2} 748 68 0 0 0.12 0.12 {}
C {pfet.sym} 840 -60 2 1 {name=N15 model=pmos_slvt l=40n nfin=1}
T {as N1} 868 -76 0 0 0.12 0.12 {}
C {nfet.sym} 840 60 0 0 {name=N16 model=nmos_slvt l=40n nfin=1}
T {as N2} 868 68 0 0 0.12 0.12 {}
C {pfet.sym} 960 -60 2 1 {name=N17 model=pmos_slvt l=40n nfin=1}
T {as N1} 988 -76 0 0 0.12 0.12 {}
C {nfet.sym} 960 60 0 0 {name=N18 model=nmos_slvt l=40n nfin=1}
T {as N2} 988 68 0 0 0.12 0.12 {}
C {pfet.sym} 1080 -60 2 1 {name=N19 model=pmos_slvt l=40n nfin=1}
T {as N1} 1108 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1080 60 0 0 {name=N20 model=nmos_slvt l=40n nfin=1}
T {as N2} 1108 68 0 0 0.12 0.12 {}
C {pfet.sym} 1200 -60 2 1 {name=N21 model=pmos_slvt l=40n nfin=1}
T {as N1} 1228 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1200 60 0 0 {name=N22 model=nmos_slvt l=40n nfin=1}
T {as N2} 1228 68 0 0 0.12 0.12 {}
C {pfet.sym} 1320 -60 2 1 {name=N23 model=pmos_slvt l=20n nfin=1}
T {1 fin slvt at 20 nm, 5 ps a stage at tt: three of them set the threshold near 35 ps} 1348 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1320 60 0 0 {name=N24 model=nmos_slvt l=20n nfin=1}
T {1 fin slvt at 20 nm} 1348 68 0 0 0.12 0.12 {}
C {pfet.sym} 1440 -60 2 1 {name=N25 model=pmos_slvt l=20n nfin=1}
T {as N23} 1468 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1440 60 0 0 {name=N26 model=nmos_slvt l=20n nfin=1}
T {as N24} 1468 68 0 0 0.12 0.12 {}
C {pfet.sym} 1560 -60 2 1 {name=N27 model=pmos_slvt l=20n nfin=1}
T {as N23} 1588 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1560 60 0 0 {name=N28 model=nmos_slvt l=20n nfin=1}
T {as N24} 1588 68 0 0 0.12 0.12 {}
C {lab_pin.sym} -60 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -60 200 0 0 {name=l3 lab=vss}
C {pfet.sym} 1720 -60 2 1 {name=N29 model=pmos_lvt l=20n nfin=2}
T {2 fins: sharp clock phases, whatever the switches hold} 1748 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1720 60 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
T {2 fins} 1748 68 0 0 0.12 0.12 {}
C {pfet.sym} 1840 -60 2 1 {name=N31 model=pmos_lvt l=20n nfin=2}
T {2 fins} 1868 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1840 60 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
T {2 fins} 1868 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 1900 0 0 1 {name=l4 lab=late_clock_i}
C {lab_pin.sym} 1820 0 0 0 {name=l5 lab=late_clock_b}
C {pfet.sym} 1980 -60 2 1 {name=N33 model=pmos_lvt l=20n nfin=2}
T {2 fins: a sharp edge into the master, for about 0.2 fF on the detector's output} 2008 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1980 60 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
T {2 fins} 2008 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 1920 0 0 0 {name=l6 lab=up}
C {pfet.sym} 2140 -60 2 1 {name=N35 model=pmos_lvt l=20n nfin=2}
T {2 fins: master switch, open while the delayed clock is low} 2168 -76 0 0 0.12 0.12 {}
C {nfet.sym} 2140 60 0 0 {name=N36 model=nmos_lvt l=20n nfin=2}
T {2 fins} 2168 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 -60 0 0 {name=l7 lab=late_clock_i}
C {lab_pin.sym} 2120 60 0 0 {name=l8 lab=late_clock_b}
C {pfet.sym} 2300 -60 2 1 {name=N37 model=pmos_lvt l=20n nfin=1}
T {1 fin} 2328 -76 0 0 0.12 0.12 {}
C {nfet.sym} 2300 60 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
T {1 fin} 2328 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 2280 0 0 0 {name=l9 lab=late_master}
C {pfet.sym} 2460 -140 2 1 {name=N39 model=pmos_lvt l=20n nfin=1}
T {1 fin: keeper of the master, on while the delayed clock is high} 2488 -156 0 0 0.12 0.12 {}
C {pfet.sym} 2460 -60 2 1 {name=N40 model=pmos_lvt l=20n nfin=1}
T {1 fin} 2488 -76 0 0 0.12 0.12 {}
C {nfet.sym} 2460 60 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
T {1 fin} 2488 68 0 0 0.12 0.12 {}
C {nfet.sym} 2460 140 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
T {1 fin} 2488 148 0 0 0.12 0.12 {}
C {lab_pin.sym} 2440 -140 0 0 {name=l10 lab=late_clock_b}
C {lab_pin.sym} 2440 140 0 0 {name=l11 lab=late_clock_i}
C {lab_pin.sym} 2440 0 0 1 {name=l12 lab=late_master_b}
C {lab_pin.sym} 2520 0 0 1 {name=l13 lab=late_master}
C {pfet.sym} 2700 -60 2 1 {name=N43 model=pmos_lvt l=20n nfin=1}
T {1 fin: keeps the slave's old state off the master while it resolves, which moved the threshold by 2 to 4 ps with the last decision} 2728 -76 0 0 0.12 0.12 {}
C {nfet.sym} 2700 60 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
T {1 fin} 2728 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 2640 0 0 0 {name=l14 lab=late_master_b}
C {pfet.sym} 2900 -60 2 1 {name=N45 model=pmos_lvt l=20n nfin=1}
T {1 fin: slave switch, open while the delayed clock is high} 2928 -76 0 0 0.12 0.12 {}
C {nfet.sym} 2900 60 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
T {1 fin} 2928 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 2880 -60 0 0 {name=l15 lab=late_clock_b}
C {lab_pin.sym} 2880 60 0 0 {name=l16 lab=late_clock_i}
C {pfet.sym} 3060 -60 2 1 {name=N47 model=pmos_lvt l=20n nfin=1}
T {1 fin} 3088 -76 0 0 0.12 0.12 {}
C {nfet.sym} 3060 60 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
T {1 fin} 3088 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 3040 0 0 0 {name=l17 lab=late_slave}
C {pfet.sym} 3220 -140 2 1 {name=N49 model=pmos_lvt l=20n nfin=1}
T {1 fin: keeper of the slave, on while the delayed clock is low} 3248 -156 0 0 0.12 0.12 {}
C {pfet.sym} 3220 -60 2 1 {name=N50 model=pmos_lvt l=20n nfin=1}
T {1 fin} 3248 -76 0 0 0.12 0.12 {}
C {nfet.sym} 3220 60 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
T {1 fin} 3248 68 0 0 0.12 0.12 {}
C {nfet.sym} 3220 140 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
T {1 fin} 3248 148 0 0 0.12 0.12 {}
C {lab_pin.sym} 3200 -140 0 0 {name=l18 lab=late_clock_i}
C {lab_pin.sym} 3200 140 0 0 {name=l19 lab=late_clock_b}
C {lab_pin.sym} 3280 0 0 1 {name=l20 lab=late_slave}
C {pfet.sym} 3460 -60 2 1 {name=N53 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives the logic's synchroniser and its wire} 3488 -76 0 0 0.12 0.12 {}
C {nfet.sym} 3460 60 0 0 {name=N54 model=nmos_lvt l=20n nfin=2}
T {2 fins} 3488 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 3400 0 0 0 {name=l21 lab=late_slave}
C {lab_pin.sym} 3540 0 0 1 {name=l22 lab=late}
C {pfet.sym} 0 640 2 1 {name=N55 model=pmos_slvt l=40n nfin=1}
T {as N1} 28 624 0 0 0.12 0.12 {}
C {nfet.sym} 0 760 0 0 {name=N56 model=nmos_slvt l=40n nfin=1}
T {as N2} 28 768 0 0 0.12 0.12 {}
C {lab_pin.sym} -60 700 0 0 {name=l23 lab=fb}
C {pfet.sym} 120 640 2 1 {name=N57 model=pmos_slvt l=40n nfin=1}
T {as N3} 148 624 0 0 0.12 0.12 {}
C {nfet.sym} 120 760 0 0 {name=N58 model=nmos_slvt l=40n nfin=1}
T {as N4} 148 768 0 0 0.12 0.12 {}
C {pfet.sym} 240 640 2 1 {name=N59 model=pmos_slvt l=40n nfin=1}
T {as N5} 268 624 0 0 0.12 0.12 {}
C {nfet.sym} 240 760 0 0 {name=N60 model=nmos_slvt l=40n nfin=1}
T {as N6} 268 768 0 0 0.12 0.12 {}
C {pfet.sym} 360 640 2 1 {name=N61 model=pmos_slvt l=40n nfin=1}
T {as N7} 388 624 0 0 0.12 0.12 {}
C {nfet.sym} 360 760 0 0 {name=N62 model=nmos_slvt l=40n nfin=1}
T {as N8} 388 768 0 0 0.12 0.12 {}
C {pfet.sym} 480 640 2 1 {name=N63 model=pmos_slvt l=40n nfin=1}
T {as N9} 508 624 0 0 0.12 0.12 {}
C {nfet.sym} 480 760 0 0 {name=N64 model=nmos_slvt l=40n nfin=1}
T {as N10} 508 768 0 0 0.12 0.12 {}
C {pfet.sym} 600 640 2 1 {name=N65 model=pmos_slvt l=40n nfin=1}
T {as N11} 628 624 0 0 0.12 0.12 {}
C {nfet.sym} 600 760 0 0 {name=N66 model=nmos_slvt l=40n nfin=1}
T {as N12} 628 768 0 0 0.12 0.12 {}
C {pfet.sym} 720 640 2 1 {name=N67 model=pmos_slvt l=40n nfin=1}
T {as N13} 748 624 0 0 0.12 0.12 {}
C {nfet.sym} 720 760 0 0 {name=N68 model=nmos_slvt l=40n nfin=1}
T {as N14} 748 768 0 0 0.12 0.12 {}
C {pfet.sym} 840 640 2 1 {name=N69 model=pmos_slvt l=40n nfin=1}
T {as N15} 868 624 0 0 0.12 0.12 {}
C {nfet.sym} 840 760 0 0 {name=N70 model=nmos_slvt l=40n nfin=1}
T {as N16} 868 768 0 0 0.12 0.12 {}
C {pfet.sym} 960 640 2 1 {name=N71 model=pmos_slvt l=40n nfin=1}
T {as N17} 988 624 0 0 0.12 0.12 {}
C {nfet.sym} 960 760 0 0 {name=N72 model=nmos_slvt l=40n nfin=1}
T {as N18} 988 768 0 0 0.12 0.12 {}
C {pfet.sym} 1080 640 2 1 {name=N73 model=pmos_slvt l=40n nfin=1}
T {as N19} 1108 624 0 0 0.12 0.12 {}
C {nfet.sym} 1080 760 0 0 {name=N74 model=nmos_slvt l=40n nfin=1}
T {as N20} 1108 768 0 0 0.12 0.12 {}
C {pfet.sym} 1200 640 2 1 {name=N75 model=pmos_slvt l=40n nfin=1}
T {as N21} 1228 624 0 0 0.12 0.12 {}
C {nfet.sym} 1200 760 0 0 {name=N76 model=nmos_slvt l=40n nfin=1}
T {as N22} 1228 768 0 0 0.12 0.12 {}
C {pfet.sym} 1320 640 2 1 {name=N77 model=pmos_slvt l=20n nfin=1}
T {as N23} 1348 624 0 0 0.12 0.12 {}
C {nfet.sym} 1320 760 0 0 {name=N78 model=nmos_slvt l=20n nfin=1}
T {as N24} 1348 768 0 0 0.12 0.12 {}
C {pfet.sym} 1440 640 2 1 {name=N79 model=pmos_slvt l=20n nfin=1}
T {as N25} 1468 624 0 0 0.12 0.12 {}
C {nfet.sym} 1440 760 0 0 {name=N80 model=nmos_slvt l=20n nfin=1}
T {as N26} 1468 768 0 0 0.12 0.12 {}
C {pfet.sym} 1560 640 2 1 {name=N81 model=pmos_slvt l=20n nfin=1}
T {as N27} 1588 624 0 0 0.12 0.12 {}
C {nfet.sym} 1560 760 0 0 {name=N82 model=nmos_slvt l=20n nfin=1}
T {as N28} 1588 768 0 0 0.12 0.12 {}
C {lab_pin.sym} -60 500 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -60 900 0 0 {name=l25 lab=vss}
C {pfet.sym} 1720 640 2 1 {name=N83 model=pmos_lvt l=20n nfin=2}
T {as N29} 1748 624 0 0 0.12 0.12 {}
C {nfet.sym} 1720 760 0 0 {name=N84 model=nmos_lvt l=20n nfin=2}
T {as N30} 1748 768 0 0 0.12 0.12 {}
C {pfet.sym} 1840 640 2 1 {name=N85 model=pmos_lvt l=20n nfin=2}
T {as N31} 1868 624 0 0 0.12 0.12 {}
C {nfet.sym} 1840 760 0 0 {name=N86 model=nmos_lvt l=20n nfin=2}
T {as N32} 1868 768 0 0 0.12 0.12 {}
C {lab_pin.sym} 1900 700 0 1 {name=l26 lab=early_clock_i}
C {lab_pin.sym} 1820 700 0 0 {name=l27 lab=early_clock_b}
C {pfet.sym} 1980 640 2 1 {name=N87 model=pmos_lvt l=20n nfin=2}
T {as N33} 2008 624 0 0 0.12 0.12 {}
C {nfet.sym} 1980 760 0 0 {name=N88 model=nmos_lvt l=20n nfin=2}
T {as N34} 2008 768 0 0 0.12 0.12 {}
C {lab_pin.sym} 1920 700 0 0 {name=l28 lab=dn}
C {pfet.sym} 2140 640 2 1 {name=N89 model=pmos_lvt l=20n nfin=2}
T {as N35} 2168 624 0 0 0.12 0.12 {}
C {nfet.sym} 2140 760 0 0 {name=N90 model=nmos_lvt l=20n nfin=2}
T {as N36} 2168 768 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 640 0 0 {name=l29 lab=early_clock_i}
C {lab_pin.sym} 2120 760 0 0 {name=l30 lab=early_clock_b}
C {pfet.sym} 2300 640 2 1 {name=N91 model=pmos_lvt l=20n nfin=1}
T {as N37} 2328 624 0 0 0.12 0.12 {}
C {nfet.sym} 2300 760 0 0 {name=N92 model=nmos_lvt l=20n nfin=1}
T {as N38} 2328 768 0 0 0.12 0.12 {}
C {lab_pin.sym} 2280 700 0 0 {name=l31 lab=early_master}
C {pfet.sym} 2460 560 2 1 {name=N93 model=pmos_lvt l=20n nfin=1}
T {as N39} 2488 544 0 0 0.12 0.12 {}
C {pfet.sym} 2460 640 2 1 {name=N94 model=pmos_lvt l=20n nfin=1}
T {as N40} 2488 624 0 0 0.12 0.12 {}
C {nfet.sym} 2460 760 0 0 {name=N95 model=nmos_lvt l=20n nfin=1}
T {as N41} 2488 768 0 0 0.12 0.12 {}
C {nfet.sym} 2460 840 0 0 {name=N96 model=nmos_lvt l=20n nfin=1}
T {as N42} 2488 848 0 0 0.12 0.12 {}
C {lab_pin.sym} 2440 560 0 0 {name=l32 lab=early_clock_b}
C {lab_pin.sym} 2440 840 0 0 {name=l33 lab=early_clock_i}
C {lab_pin.sym} 2440 700 0 1 {name=l34 lab=early_master_b}
C {lab_pin.sym} 2520 700 0 1 {name=l35 lab=early_master}
C {pfet.sym} 2700 640 2 1 {name=N97 model=pmos_lvt l=20n nfin=1}
T {as N43} 2728 624 0 0 0.12 0.12 {}
C {nfet.sym} 2700 760 0 0 {name=N98 model=nmos_lvt l=20n nfin=1}
T {as N44} 2728 768 0 0 0.12 0.12 {}
C {lab_pin.sym} 2640 700 0 0 {name=l36 lab=early_master_b}
C {pfet.sym} 2900 640 2 1 {name=N99 model=pmos_lvt l=20n nfin=1}
T {as N45} 2928 624 0 0 0.12 0.12 {}
C {nfet.sym} 2900 760 0 0 {name=N100 model=nmos_lvt l=20n nfin=1}
T {as N46} 2928 768 0 0 0.12 0.12 {}
C {lab_pin.sym} 2880 640 0 0 {name=l37 lab=early_clock_b}
C {lab_pin.sym} 2880 760 0 0 {name=l38 lab=early_clock_i}
C {pfet.sym} 3060 640 2 1 {name=N101 model=pmos_lvt l=20n nfin=1}
T {as N47} 3088 624 0 0 0.12 0.12 {}
C {nfet.sym} 3060 760 0 0 {name=N102 model=nmos_lvt l=20n nfin=1}
T {as N48} 3088 768 0 0 0.12 0.12 {}
C {lab_pin.sym} 3040 700 0 0 {name=l39 lab=early_slave}
C {pfet.sym} 3220 560 2 1 {name=N103 model=pmos_lvt l=20n nfin=1}
T {as N49} 3248 544 0 0 0.12 0.12 {}
C {pfet.sym} 3220 640 2 1 {name=N104 model=pmos_lvt l=20n nfin=1}
T {as N50} 3248 624 0 0 0.12 0.12 {}
C {nfet.sym} 3220 760 0 0 {name=N105 model=nmos_lvt l=20n nfin=1}
T {as N51} 3248 768 0 0 0.12 0.12 {}
C {nfet.sym} 3220 840 0 0 {name=N106 model=nmos_lvt l=20n nfin=1}
T {as N52} 3248 848 0 0 0.12 0.12 {}
C {lab_pin.sym} 3200 560 0 0 {name=l40 lab=early_clock_i}
C {lab_pin.sym} 3200 840 0 0 {name=l41 lab=early_clock_b}
C {lab_pin.sym} 3280 700 0 1 {name=l42 lab=early_slave}
C {pfet.sym} 3460 640 2 1 {name=N107 model=pmos_lvt l=20n nfin=2}
T {as N53} 3488 624 0 0 0.12 0.12 {}
C {nfet.sym} 3460 760 0 0 {name=N108 model=nmos_lvt l=20n nfin=2}
T {as N54} 3488 768 0 0 0.12 0.12 {}
C {lab_pin.sym} 3400 700 0 0 {name=l43 lab=early_slave}
C {lab_pin.sym} 3540 700 0 1 {name=l44 lab=early}
N 20 -90 20 -200 {}
N 20 90 20 200 {}
N 20 -60 40 -60 {}
N 40 -60 40 -200 {}
N 20 60 40 60 {}
N 40 60 40 200 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -60 0 -20 0 {}
N 140 -90 140 -200 {}
N 140 90 140 200 {}
N 140 -60 160 -60 {}
N 160 -60 160 -200 {}
N 140 60 160 60 {}
N 160 60 160 200 {}
N 100 -60 100 0 {}
N 100 0 100 60 {}
N 140 -30 140 0 {}
N 140 0 140 30 {}
N 20 0 100 0 {}
N 260 -90 260 -200 {}
N 260 90 260 200 {}
N 260 -60 280 -60 {}
N 280 -60 280 -200 {}
N 260 60 280 60 {}
N 280 60 280 200 {}
N 220 -60 220 0 {}
N 220 0 220 60 {}
N 260 -30 260 0 {}
N 260 0 260 30 {}
N 140 0 220 0 {}
N 380 -90 380 -200 {}
N 380 90 380 200 {}
N 380 -60 400 -60 {}
N 400 -60 400 -200 {}
N 380 60 400 60 {}
N 400 60 400 200 {}
N 340 -60 340 0 {}
N 340 0 340 60 {}
N 380 -30 380 0 {}
N 380 0 380 30 {}
N 260 0 340 0 {}
N 500 -90 500 -200 {}
N 500 90 500 200 {}
N 500 -60 520 -60 {}
N 520 -60 520 -200 {}
N 500 60 520 60 {}
N 520 60 520 200 {}
N 460 -60 460 0 {}
N 460 0 460 60 {}
N 500 -30 500 0 {}
N 500 0 500 30 {}
N 380 0 460 0 {}
N 620 -90 620 -200 {}
N 620 90 620 200 {}
N 620 -60 640 -60 {}
N 640 -60 640 -200 {}
N 620 60 640 60 {}
N 640 60 640 200 {}
N 580 -60 580 0 {}
N 580 0 580 60 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 500 0 580 0 {}
N 740 -90 740 -200 {}
N 740 90 740 200 {}
N 740 -60 760 -60 {}
N 760 -60 760 -200 {}
N 740 60 760 60 {}
N 760 60 760 200 {}
N 700 -60 700 0 {}
N 700 0 700 60 {}
N 740 -30 740 0 {}
N 740 0 740 30 {}
N 620 0 700 0 {}
N 860 -90 860 -200 {}
N 860 90 860 200 {}
N 860 -60 880 -60 {}
N 880 -60 880 -200 {}
N 860 60 880 60 {}
N 880 60 880 200 {}
N 820 -60 820 0 {}
N 820 0 820 60 {}
N 860 -30 860 0 {}
N 860 0 860 30 {}
N 740 0 820 0 {}
N 980 -90 980 -200 {}
N 980 90 980 200 {}
N 980 -60 1000 -60 {}
N 1000 -60 1000 -200 {}
N 980 60 1000 60 {}
N 1000 60 1000 200 {}
N 940 -60 940 0 {}
N 940 0 940 60 {}
N 980 -30 980 0 {}
N 980 0 980 30 {}
N 860 0 940 0 {}
N 1100 -90 1100 -200 {}
N 1100 90 1100 200 {}
N 1100 -60 1120 -60 {}
N 1120 -60 1120 -200 {}
N 1100 60 1120 60 {}
N 1120 60 1120 200 {}
N 1060 -60 1060 0 {}
N 1060 0 1060 60 {}
N 1100 -30 1100 0 {}
N 1100 0 1100 30 {}
N 980 0 1060 0 {}
N 1220 -90 1220 -200 {}
N 1220 90 1220 200 {}
N 1220 -60 1240 -60 {}
N 1240 -60 1240 -200 {}
N 1220 60 1240 60 {}
N 1240 60 1240 200 {}
N 1180 -60 1180 0 {}
N 1180 0 1180 60 {}
N 1220 -30 1220 0 {}
N 1220 0 1220 30 {}
N 1100 0 1180 0 {}
N 1340 -90 1340 -200 {}
N 1340 90 1340 200 {}
N 1340 -60 1360 -60 {}
N 1360 -60 1360 -200 {}
N 1340 60 1360 60 {}
N 1360 60 1360 200 {}
N 1300 -60 1300 0 {}
N 1300 0 1300 60 {}
N 1340 -30 1340 0 {}
N 1340 0 1340 30 {}
N 1220 0 1300 0 {}
N 1460 -90 1460 -200 {}
N 1460 90 1460 200 {}
N 1460 -60 1480 -60 {}
N 1480 -60 1480 -200 {}
N 1460 60 1480 60 {}
N 1480 60 1480 200 {}
N 1420 -60 1420 0 {}
N 1420 0 1420 60 {}
N 1460 -30 1460 0 {}
N 1460 0 1460 30 {}
N 1340 0 1420 0 {}
N 1580 -90 1580 -200 {}
N 1580 90 1580 200 {}
N 1580 -60 1600 -60 {}
N 1600 -60 1600 -200 {}
N 1580 60 1600 60 {}
N 1600 60 1600 200 {}
N 1540 -60 1540 0 {}
N 1540 0 1540 60 {}
N 1580 -30 1580 0 {}
N 1580 0 1580 30 {}
N 1460 0 1540 0 {}
N -60 -200 20 -200 {}
N 20 -200 40 -200 {}
N 40 -200 140 -200 {}
N 140 -200 160 -200 {}
N 160 -200 260 -200 {}
N 260 -200 280 -200 {}
N 280 -200 380 -200 {}
N 380 -200 400 -200 {}
N 400 -200 500 -200 {}
N 500 -200 520 -200 {}
N 520 -200 620 -200 {}
N 620 -200 640 -200 {}
N 640 -200 740 -200 {}
N 740 -200 760 -200 {}
N 760 -200 860 -200 {}
N 860 -200 880 -200 {}
N 880 -200 980 -200 {}
N 980 -200 1000 -200 {}
N 1000 -200 1100 -200 {}
N 1100 -200 1120 -200 {}
N 1120 -200 1220 -200 {}
N 1220 -200 1240 -200 {}
N 1240 -200 1340 -200 {}
N 1340 -200 1360 -200 {}
N 1360 -200 1460 -200 {}
N 1460 -200 1480 -200 {}
N 1480 -200 1580 -200 {}
N 1580 -200 1600 -200 {}
N 1600 -200 1740 -200 {}
N 1740 -200 1760 -200 {}
N 1760 -200 1860 -200 {}
N 1860 -200 1880 -200 {}
N 1880 -200 2000 -200 {}
N 2000 -200 2020 -200 {}
N 2020 -200 2180 -200 {}
N 2180 -200 2320 -200 {}
N 2320 -200 2340 -200 {}
N 2340 -200 2480 -200 {}
N 2480 -200 2500 -200 {}
N 2500 -200 2720 -200 {}
N 2720 -200 2740 -200 {}
N 2740 -200 2940 -200 {}
N 2940 -200 3080 -200 {}
N 3080 -200 3100 -200 {}
N 3100 -200 3240 -200 {}
N 3240 -200 3260 -200 {}
N 3260 -200 3480 -200 {}
N 3480 -200 3500 -200 {}
N 3500 -200 3620 -200 {}
N -60 200 20 200 {}
N 20 200 40 200 {}
N 40 200 140 200 {}
N 140 200 160 200 {}
N 160 200 260 200 {}
N 260 200 280 200 {}
N 280 200 380 200 {}
N 380 200 400 200 {}
N 400 200 500 200 {}
N 500 200 520 200 {}
N 520 200 620 200 {}
N 620 200 640 200 {}
N 640 200 740 200 {}
N 740 200 760 200 {}
N 760 200 860 200 {}
N 860 200 880 200 {}
N 880 200 980 200 {}
N 980 200 1000 200 {}
N 1000 200 1100 200 {}
N 1100 200 1120 200 {}
N 1120 200 1220 200 {}
N 1220 200 1240 200 {}
N 1240 200 1340 200 {}
N 1340 200 1360 200 {}
N 1360 200 1460 200 {}
N 1460 200 1480 200 {}
N 1480 200 1580 200 {}
N 1580 200 1600 200 {}
N 1600 200 1740 200 {}
N 1740 200 1760 200 {}
N 1760 200 1860 200 {}
N 1860 200 1880 200 {}
N 1880 200 2000 200 {}
N 2000 200 2020 200 {}
N 2020 200 2180 200 {}
N 2180 200 2320 200 {}
N 2320 200 2340 200 {}
N 2340 200 2480 200 {}
N 2480 200 2500 200 {}
N 2500 200 2720 200 {}
N 2720 200 2740 200 {}
N 2740 200 2940 200 {}
N 2940 200 3080 200 {}
N 3080 200 3100 200 {}
N 3100 200 3240 200 {}
N 3240 200 3260 200 {}
N 3260 200 3480 200 {}
N 3480 200 3500 200 {}
N 3500 200 3620 200 {}
N 1740 -90 1740 -200 {}
N 1740 90 1740 200 {}
N 1740 -60 1760 -60 {}
N 1760 -60 1760 -200 {}
N 1740 60 1760 60 {}
N 1760 60 1760 200 {}
N 1700 -60 1700 0 {}
N 1700 0 1700 60 {}
N 1740 -30 1740 0 {}
N 1740 0 1740 30 {}
N 1580 0 1700 0 {}
N 1860 -90 1860 -200 {}
N 1860 90 1860 200 {}
N 1860 -60 1880 -60 {}
N 1880 -60 1880 -200 {}
N 1860 60 1880 60 {}
N 1880 60 1880 200 {}
N 1820 -60 1820 0 {}
N 1820 0 1820 60 {}
N 1860 -30 1860 0 {}
N 1860 0 1860 30 {}
N 1740 0 1820 0 {}
N 1860 0 1900 0 {}
N 2000 -90 2000 -200 {}
N 2000 90 2000 200 {}
N 2000 -60 2020 -60 {}
N 2020 -60 2020 -200 {}
N 2000 60 2020 60 {}
N 2020 60 2020 200 {}
N 1960 -60 1960 0 {}
N 1960 0 1960 60 {}
N 2000 -30 2000 0 {}
N 2000 0 2000 30 {}
N 1920 0 1960 0 {}
N 2160 -30 2160 0 {}
N 2160 0 2160 30 {}
N 2160 -90 2160 -110 {}
N 2160 -110 2090 -110 {}
N 2090 -110 2090 0 {}
N 2160 90 2160 110 {}
N 2160 110 2090 110 {}
N 2090 110 2090 0 {}
N 2160 -60 2180 -60 {}
N 2180 -60 2180 -200 {}
N 2160 60 2180 60 {}
N 2180 60 2180 200 {}
N 2000 0 2090 0 {}
N 2320 -90 2320 -200 {}
N 2320 90 2320 200 {}
N 2320 -60 2340 -60 {}
N 2340 -60 2340 -200 {}
N 2320 60 2340 60 {}
N 2340 60 2340 200 {}
N 2280 -60 2280 0 {}
N 2280 0 2280 60 {}
N 2320 -30 2320 0 {}
N 2320 0 2320 30 {}
N 2160 0 2280 0 {}
N 2480 -170 2480 -200 {}
N 2480 170 2480 200 {}
N 2480 -110 2480 -90 {}
N 2480 90 2480 110 {}
N 2480 -30 2480 0 {}
N 2480 0 2480 30 {}
N 2480 -140 2500 -140 {}
N 2500 -140 2500 -200 {}
N 2480 -60 2500 -60 {}
N 2500 -60 2500 -140 {}
N 2500 -140 2500 -200 {}
N 2480 60 2500 60 {}
N 2500 60 2500 140 {}
N 2500 140 2500 200 {}
N 2480 140 2500 140 {}
N 2500 140 2500 200 {}
N 2440 -60 2440 0 {}
N 2440 0 2440 60 {}
N 2320 0 2440 0 {}
N 2480 0 2520 0 {}
N 2720 -90 2720 -200 {}
N 2720 90 2720 200 {}
N 2720 -60 2740 -60 {}
N 2740 -60 2740 -200 {}
N 2720 60 2740 60 {}
N 2740 60 2740 200 {}
N 2680 -60 2680 0 {}
N 2680 0 2680 60 {}
N 2720 -30 2720 0 {}
N 2720 0 2720 30 {}
N 2640 0 2680 0 {}
N 2920 -30 2920 0 {}
N 2920 0 2920 30 {}
N 2920 -90 2920 -110 {}
N 2920 -110 2850 -110 {}
N 2850 -110 2850 0 {}
N 2920 90 2920 110 {}
N 2920 110 2850 110 {}
N 2850 110 2850 0 {}
N 2920 -60 2940 -60 {}
N 2940 -60 2940 -200 {}
N 2920 60 2940 60 {}
N 2940 60 2940 200 {}
N 2720 0 2850 0 {}
N 3080 -90 3080 -200 {}
N 3080 90 3080 200 {}
N 3080 -60 3100 -60 {}
N 3100 -60 3100 -200 {}
N 3080 60 3100 60 {}
N 3100 60 3100 200 {}
N 3040 -60 3040 0 {}
N 3040 0 3040 60 {}
N 3080 -30 3080 0 {}
N 3080 0 3080 30 {}
N 2920 0 3040 0 {}
N 3240 -170 3240 -200 {}
N 3240 170 3240 200 {}
N 3240 -110 3240 -90 {}
N 3240 90 3240 110 {}
N 3240 -30 3240 0 {}
N 3240 0 3240 30 {}
N 3240 -140 3260 -140 {}
N 3260 -140 3260 -200 {}
N 3240 -60 3260 -60 {}
N 3260 -60 3260 -140 {}
N 3260 -140 3260 -200 {}
N 3240 60 3260 60 {}
N 3260 60 3260 140 {}
N 3260 140 3260 200 {}
N 3240 140 3260 140 {}
N 3260 140 3260 200 {}
N 3200 -60 3200 0 {}
N 3200 0 3200 60 {}
N 3080 0 3200 0 {}
N 3240 0 3280 0 {}
N 3480 -90 3480 -200 {}
N 3480 90 3480 200 {}
N 3480 -60 3500 -60 {}
N 3500 -60 3500 -200 {}
N 3480 60 3500 60 {}
N 3500 60 3500 200 {}
N 3440 -60 3440 0 {}
N 3440 0 3440 60 {}
N 3480 -30 3480 0 {}
N 3480 0 3480 30 {}
N 3400 0 3440 0 {}
N 3480 0 3540 0 {}
N 20 610 20 500 {}
N 20 790 20 900 {}
N 20 640 40 640 {}
N 40 640 40 500 {}
N 20 760 40 760 {}
N 40 760 40 900 {}
N -20 640 -20 700 {}
N -20 700 -20 760 {}
N 20 670 20 700 {}
N 20 700 20 730 {}
N -60 700 -20 700 {}
N 140 610 140 500 {}
N 140 790 140 900 {}
N 140 640 160 640 {}
N 160 640 160 500 {}
N 140 760 160 760 {}
N 160 760 160 900 {}
N 100 640 100 700 {}
N 100 700 100 760 {}
N 140 670 140 700 {}
N 140 700 140 730 {}
N 20 700 100 700 {}
N 260 610 260 500 {}
N 260 790 260 900 {}
N 260 640 280 640 {}
N 280 640 280 500 {}
N 260 760 280 760 {}
N 280 760 280 900 {}
N 220 640 220 700 {}
N 220 700 220 760 {}
N 260 670 260 700 {}
N 260 700 260 730 {}
N 140 700 220 700 {}
N 380 610 380 500 {}
N 380 790 380 900 {}
N 380 640 400 640 {}
N 400 640 400 500 {}
N 380 760 400 760 {}
N 400 760 400 900 {}
N 340 640 340 700 {}
N 340 700 340 760 {}
N 380 670 380 700 {}
N 380 700 380 730 {}
N 260 700 340 700 {}
N 500 610 500 500 {}
N 500 790 500 900 {}
N 500 640 520 640 {}
N 520 640 520 500 {}
N 500 760 520 760 {}
N 520 760 520 900 {}
N 460 640 460 700 {}
N 460 700 460 760 {}
N 500 670 500 700 {}
N 500 700 500 730 {}
N 380 700 460 700 {}
N 620 610 620 500 {}
N 620 790 620 900 {}
N 620 640 640 640 {}
N 640 640 640 500 {}
N 620 760 640 760 {}
N 640 760 640 900 {}
N 580 640 580 700 {}
N 580 700 580 760 {}
N 620 670 620 700 {}
N 620 700 620 730 {}
N 500 700 580 700 {}
N 740 610 740 500 {}
N 740 790 740 900 {}
N 740 640 760 640 {}
N 760 640 760 500 {}
N 740 760 760 760 {}
N 760 760 760 900 {}
N 700 640 700 700 {}
N 700 700 700 760 {}
N 740 670 740 700 {}
N 740 700 740 730 {}
N 620 700 700 700 {}
N 860 610 860 500 {}
N 860 790 860 900 {}
N 860 640 880 640 {}
N 880 640 880 500 {}
N 860 760 880 760 {}
N 880 760 880 900 {}
N 820 640 820 700 {}
N 820 700 820 760 {}
N 860 670 860 700 {}
N 860 700 860 730 {}
N 740 700 820 700 {}
N 980 610 980 500 {}
N 980 790 980 900 {}
N 980 640 1000 640 {}
N 1000 640 1000 500 {}
N 980 760 1000 760 {}
N 1000 760 1000 900 {}
N 940 640 940 700 {}
N 940 700 940 760 {}
N 980 670 980 700 {}
N 980 700 980 730 {}
N 860 700 940 700 {}
N 1100 610 1100 500 {}
N 1100 790 1100 900 {}
N 1100 640 1120 640 {}
N 1120 640 1120 500 {}
N 1100 760 1120 760 {}
N 1120 760 1120 900 {}
N 1060 640 1060 700 {}
N 1060 700 1060 760 {}
N 1100 670 1100 700 {}
N 1100 700 1100 730 {}
N 980 700 1060 700 {}
N 1220 610 1220 500 {}
N 1220 790 1220 900 {}
N 1220 640 1240 640 {}
N 1240 640 1240 500 {}
N 1220 760 1240 760 {}
N 1240 760 1240 900 {}
N 1180 640 1180 700 {}
N 1180 700 1180 760 {}
N 1220 670 1220 700 {}
N 1220 700 1220 730 {}
N 1100 700 1180 700 {}
N 1340 610 1340 500 {}
N 1340 790 1340 900 {}
N 1340 640 1360 640 {}
N 1360 640 1360 500 {}
N 1340 760 1360 760 {}
N 1360 760 1360 900 {}
N 1300 640 1300 700 {}
N 1300 700 1300 760 {}
N 1340 670 1340 700 {}
N 1340 700 1340 730 {}
N 1220 700 1300 700 {}
N 1460 610 1460 500 {}
N 1460 790 1460 900 {}
N 1460 640 1480 640 {}
N 1480 640 1480 500 {}
N 1460 760 1480 760 {}
N 1480 760 1480 900 {}
N 1420 640 1420 700 {}
N 1420 700 1420 760 {}
N 1460 670 1460 700 {}
N 1460 700 1460 730 {}
N 1340 700 1420 700 {}
N 1580 610 1580 500 {}
N 1580 790 1580 900 {}
N 1580 640 1600 640 {}
N 1600 640 1600 500 {}
N 1580 760 1600 760 {}
N 1600 760 1600 900 {}
N 1540 640 1540 700 {}
N 1540 700 1540 760 {}
N 1580 670 1580 700 {}
N 1580 700 1580 730 {}
N 1460 700 1540 700 {}
N -60 500 20 500 {}
N 20 500 40 500 {}
N 40 500 140 500 {}
N 140 500 160 500 {}
N 160 500 260 500 {}
N 260 500 280 500 {}
N 280 500 380 500 {}
N 380 500 400 500 {}
N 400 500 500 500 {}
N 500 500 520 500 {}
N 520 500 620 500 {}
N 620 500 640 500 {}
N 640 500 740 500 {}
N 740 500 760 500 {}
N 760 500 860 500 {}
N 860 500 880 500 {}
N 880 500 980 500 {}
N 980 500 1000 500 {}
N 1000 500 1100 500 {}
N 1100 500 1120 500 {}
N 1120 500 1220 500 {}
N 1220 500 1240 500 {}
N 1240 500 1340 500 {}
N 1340 500 1360 500 {}
N 1360 500 1460 500 {}
N 1460 500 1480 500 {}
N 1480 500 1580 500 {}
N 1580 500 1600 500 {}
N 1600 500 1740 500 {}
N 1740 500 1760 500 {}
N 1760 500 1860 500 {}
N 1860 500 1880 500 {}
N 1880 500 2000 500 {}
N 2000 500 2020 500 {}
N 2020 500 2180 500 {}
N 2180 500 2320 500 {}
N 2320 500 2340 500 {}
N 2340 500 2480 500 {}
N 2480 500 2500 500 {}
N 2500 500 2720 500 {}
N 2720 500 2740 500 {}
N 2740 500 2940 500 {}
N 2940 500 3080 500 {}
N 3080 500 3100 500 {}
N 3100 500 3240 500 {}
N 3240 500 3260 500 {}
N 3260 500 3480 500 {}
N 3480 500 3500 500 {}
N 3500 500 3620 500 {}
N -60 900 20 900 {}
N 20 900 40 900 {}
N 40 900 140 900 {}
N 140 900 160 900 {}
N 160 900 260 900 {}
N 260 900 280 900 {}
N 280 900 380 900 {}
N 380 900 400 900 {}
N 400 900 500 900 {}
N 500 900 520 900 {}
N 520 900 620 900 {}
N 620 900 640 900 {}
N 640 900 740 900 {}
N 740 900 760 900 {}
N 760 900 860 900 {}
N 860 900 880 900 {}
N 880 900 980 900 {}
N 980 900 1000 900 {}
N 1000 900 1100 900 {}
N 1100 900 1120 900 {}
N 1120 900 1220 900 {}
N 1220 900 1240 900 {}
N 1240 900 1340 900 {}
N 1340 900 1360 900 {}
N 1360 900 1460 900 {}
N 1460 900 1480 900 {}
N 1480 900 1580 900 {}
N 1580 900 1600 900 {}
N 1600 900 1740 900 {}
N 1740 900 1760 900 {}
N 1760 900 1860 900 {}
N 1860 900 1880 900 {}
N 1880 900 2000 900 {}
N 2000 900 2020 900 {}
N 2020 900 2180 900 {}
N 2180 900 2320 900 {}
N 2320 900 2340 900 {}
N 2340 900 2480 900 {}
N 2480 900 2500 900 {}
N 2500 900 2720 900 {}
N 2720 900 2740 900 {}
N 2740 900 2940 900 {}
N 2940 900 3080 900 {}
N 3080 900 3100 900 {}
N 3100 900 3240 900 {}
N 3240 900 3260 900 {}
N 3260 900 3480 900 {}
N 3480 900 3500 900 {}
N 3500 900 3620 900 {}
N 1740 610 1740 500 {}
N 1740 790 1740 900 {}
N 1740 640 1760 640 {}
N 1760 640 1760 500 {}
N 1740 760 1760 760 {}
N 1760 760 1760 900 {}
N 1700 640 1700 700 {}
N 1700 700 1700 760 {}
N 1740 670 1740 700 {}
N 1740 700 1740 730 {}
N 1580 700 1700 700 {}
N 1860 610 1860 500 {}
N 1860 790 1860 900 {}
N 1860 640 1880 640 {}
N 1880 640 1880 500 {}
N 1860 760 1880 760 {}
N 1880 760 1880 900 {}
N 1820 640 1820 700 {}
N 1820 700 1820 760 {}
N 1860 670 1860 700 {}
N 1860 700 1860 730 {}
N 1740 700 1820 700 {}
N 1860 700 1900 700 {}
N 2000 610 2000 500 {}
N 2000 790 2000 900 {}
N 2000 640 2020 640 {}
N 2020 640 2020 500 {}
N 2000 760 2020 760 {}
N 2020 760 2020 900 {}
N 1960 640 1960 700 {}
N 1960 700 1960 760 {}
N 2000 670 2000 700 {}
N 2000 700 2000 730 {}
N 1920 700 1960 700 {}
N 2160 670 2160 700 {}
N 2160 700 2160 730 {}
N 2160 610 2160 590 {}
N 2160 590 2090 590 {}
N 2090 590 2090 700 {}
N 2160 790 2160 810 {}
N 2160 810 2090 810 {}
N 2090 810 2090 700 {}
N 2160 640 2180 640 {}
N 2180 640 2180 500 {}
N 2160 760 2180 760 {}
N 2180 760 2180 900 {}
N 2000 700 2090 700 {}
N 2320 610 2320 500 {}
N 2320 790 2320 900 {}
N 2320 640 2340 640 {}
N 2340 640 2340 500 {}
N 2320 760 2340 760 {}
N 2340 760 2340 900 {}
N 2280 640 2280 700 {}
N 2280 700 2280 760 {}
N 2320 670 2320 700 {}
N 2320 700 2320 730 {}
N 2160 700 2280 700 {}
N 2480 530 2480 500 {}
N 2480 870 2480 900 {}
N 2480 590 2480 610 {}
N 2480 790 2480 810 {}
N 2480 670 2480 700 {}
N 2480 700 2480 730 {}
N 2480 560 2500 560 {}
N 2500 560 2500 500 {}
N 2480 640 2500 640 {}
N 2500 640 2500 560 {}
N 2500 560 2500 500 {}
N 2480 760 2500 760 {}
N 2500 760 2500 840 {}
N 2500 840 2500 900 {}
N 2480 840 2500 840 {}
N 2500 840 2500 900 {}
N 2440 640 2440 700 {}
N 2440 700 2440 760 {}
N 2320 700 2440 700 {}
N 2480 700 2520 700 {}
N 2720 610 2720 500 {}
N 2720 790 2720 900 {}
N 2720 640 2740 640 {}
N 2740 640 2740 500 {}
N 2720 760 2740 760 {}
N 2740 760 2740 900 {}
N 2680 640 2680 700 {}
N 2680 700 2680 760 {}
N 2720 670 2720 700 {}
N 2720 700 2720 730 {}
N 2640 700 2680 700 {}
N 2920 670 2920 700 {}
N 2920 700 2920 730 {}
N 2920 610 2920 590 {}
N 2920 590 2850 590 {}
N 2850 590 2850 700 {}
N 2920 790 2920 810 {}
N 2920 810 2850 810 {}
N 2850 810 2850 700 {}
N 2920 640 2940 640 {}
N 2940 640 2940 500 {}
N 2920 760 2940 760 {}
N 2940 760 2940 900 {}
N 2720 700 2850 700 {}
N 3080 610 3080 500 {}
N 3080 790 3080 900 {}
N 3080 640 3100 640 {}
N 3100 640 3100 500 {}
N 3080 760 3100 760 {}
N 3100 760 3100 900 {}
N 3040 640 3040 700 {}
N 3040 700 3040 760 {}
N 3080 670 3080 700 {}
N 3080 700 3080 730 {}
N 2920 700 3040 700 {}
N 3240 530 3240 500 {}
N 3240 870 3240 900 {}
N 3240 590 3240 610 {}
N 3240 790 3240 810 {}
N 3240 670 3240 700 {}
N 3240 700 3240 730 {}
N 3240 560 3260 560 {}
N 3260 560 3260 500 {}
N 3240 640 3260 640 {}
N 3260 640 3260 560 {}
N 3260 560 3260 500 {}
N 3240 760 3260 760 {}
N 3260 760 3260 840 {}
N 3260 840 3260 900 {}
N 3240 840 3260 840 {}
N 3260 840 3260 900 {}
N 3200 640 3200 700 {}
N 3200 700 3200 760 {}
N 3080 700 3200 700 {}
N 3240 700 3280 700 {}
N 3480 610 3480 500 {}
N 3480 790 3480 900 {}
N 3480 640 3500 640 {}
N 3500 640 3500 500 {}
N 3480 760 3500 760 {}
N 3500 760 3500 900 {}
N 3440 640 3440 700 {}
N 3440 700 3440 760 {}
N 3480 670 3480 700 {}
N 3480 700 3480 730 {}
N 3400 700 3440 700 {}
N 3480 700 3540 700 {}
