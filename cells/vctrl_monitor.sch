v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -920 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -880 0 0 {name=p4 lab=c1}
C {ipin.sym} -300 -840 0 0 {name=p5 lab=vlo}
C {ipin.sym} -300 -800 0 0 {name=p6 lab=vmid}
C {ipin.sym} -300 -760 0 0 {name=p7 lab=vhi}
C {opin.sym} -160 -1000 0 1 {name=p8 lab=win0}
C {opin.sym} -160 -960 0 1 {name=p9 lab=win1}
C {opin.sym} -160 -920 0 1 {name=p10 lab=win2}
C {pfet.sym} 0 -60 2 1 {name=N1 model=pmos_lvt l=20n nfin=2}
T {2 fins: a small load on ref} 28 -76 0 0 0.12 0.12 {}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
T {2 fins} 28 68 0 0 0.12 0.12 {}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=ref}
C {pfet.sym} 120 -60 2 1 {name=N3 model=pmos_lvt l=20n nfin=4}
T {4 fins: drives three tails and twelve reset devices} 148 -76 0 0 0.12 0.12 {}
C {nfet.sym} 120 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
T {4 fins} 148 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=clock}
C {nfet.sym} 460 240 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
T {4 fins: tail, decides within the high half of ref at ss} 488 248 0 0 0.12 0.12 {}
C {lab_pin.sym} 440 240 0 0 {name=l3 lab=clock}
C {nfet.sym} 380 140 0 0 {name=N6 model=nmos_slvt l=20n nfin=2}
T {2 fins slvt: decides at 0.40 VDD of 0.665 V, and a decision puts about 0.2 fC on c1} 408 148 0 0 0.12 0.12 {}
C {lab_pin.sym} 360 140 0 0 {name=l4 lab=vlo}
C {nfet.sym} 540 140 0 0 {name=N7 model=nmos_slvt l=20n nfin=2}
T {as the other half of the pair} 568 148 0 0 0.12 0.12 {}
C {lab_pin.sym} 520 140 0 0 {name=l5 lab=c1}
C {nfet.sym} 380 40 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
T {2 fins: latch} 408 48 0 0 0.12 0.12 {}
C {lab_pin.sym} 360 40 0 0 {name=l6 lab=low_out_m}
C {nfet.sym} 540 40 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
T {as its pair} 568 48 0 0 0.12 0.12 {}
C {lab_pin.sym} 520 40 0 0 {name=l7 lab=low_out_p}
C {pfet.sym} 380 -60 2 1 {name=N10 model=pmos_lvt l=20n nfin=2}
T {2 fins: pulls the winning side high} 408 -76 0 0 0.12 0.12 {}
C {lab_pin.sym} 360 -60 0 0 {name=l8 lab=low_out_m}
C {pfet.sym} 540 -60 2 1 {name=N11 model=pmos_lvt l=20n nfin=2}
T {as its pair} 568 -76 0 0 0.12 0.12 {}
C {lab_pin.sym} 520 -60 0 0 {name=l9 lab=low_out_p}
C {lab_pin.sym} 400 -30 0 1 {name=l10 lab=low_out_p}
C {lab_pin.sym} 560 -30 0 1 {name=l11 lab=low_out_m}
C {lab_pin.sym} 400 110 0 1 {name=l12 lab=low_drain_p}
C {lab_pin.sym} 560 110 0 1 {name=l13 lab=low_drain_m}
C {pfet.sym} 720 -140 2 1 {name=N12 model=pmos_lvt l=20n nfin=2}
T {2 fins: resets its node within the low half of ref} 748 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 740 -110 0 1 {name=l14 lab=low_out_p}
C {lab_pin.sym} 700 -140 0 0 {name=l15 lab=clock}
C {pfet.sym} 840 -140 2 1 {name=N13 model=pmos_lvt l=20n nfin=2}
T {as the first reset} 868 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 860 -110 0 1 {name=l16 lab=low_out_m}
C {lab_pin.sym} 820 -140 0 0 {name=l17 lab=clock}
C {pfet.sym} 960 -140 2 1 {name=N14 model=pmos_lvt l=20n nfin=2}
T {as the first reset} 988 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 980 -110 0 1 {name=l18 lab=low_drain_p}
C {lab_pin.sym} 940 -140 0 0 {name=l19 lab=clock}
C {pfet.sym} 1080 -140 2 1 {name=N15 model=pmos_lvt l=20n nfin=2}
T {as the first reset} 1108 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 1100 -110 0 1 {name=l20 lab=low_drain_m}
C {lab_pin.sym} 1060 -140 0 0 {name=l21 lab=clock}
C {pfet.sym} 1220 -60 2 1 {name=N16 model=pmos_lvt l=20n nfin=1}
T {1 fin: the same load on both outputs whatever the latch holds, which removed 3 to 9 mV of hysteresis} 1248 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1220 60 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
T {1 fin} 1248 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 1200 0 0 0 {name=l22 lab=low_out_p}
C {lab_pin.sym} 1240 0 0 1 {name=l23 lab=low_set}
C {pfet.sym} 1340 -60 2 1 {name=N18 model=pmos_lvt l=20n nfin=1}
T {as the other buffer} 1368 -76 0 0 0.12 0.12 {}
C {nfet.sym} 1340 60 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
T {as the other buffer} 1368 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=low_out_m}
C {lab_pin.sym} 1360 0 0 1 {name=l25 lab=low_reset}
C {pfet.sym} 1520 -140 2 1 {name=N20 model=pmos_lvt l=20n nfin=2}
T {2 fins: two in series against one nmos} 1548 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 1500 -140 0 0 {name=l26 lab=low_reset}
C {pfet.sym} 1520 -40 2 1 {name=N21 model=pmos_lvt l=20n nfin=2}
T {2 fins} 1548 -56 0 0 0.12 0.12 {}
C {lab_pin.sym} 1500 -40 0 0 {name=l27 lab=low_hold_b}
C {nfet.sym} 1520 80 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
T {1 fin} 1548 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 1500 80 0 0 {name=l28 lab=low_reset}
C {nfet.sym} 1640 80 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
T {1 fin} 1668 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 1620 80 0 0 {name=l29 lab=low_hold_b}
C {lab_pin.sym} 1540 20 0 1 {name=l30 lab=low_hold}
C {pfet.sym} 1760 -140 2 1 {name=N24 model=pmos_lvt l=20n nfin=2}
T {as in the other gate} 1788 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 1740 -140 0 0 {name=l31 lab=low_set}
C {pfet.sym} 1760 -40 2 1 {name=N25 model=pmos_lvt l=20n nfin=2}
T {as in the other gate} 1788 -56 0 0 0.12 0.12 {}
C {lab_pin.sym} 1740 -40 0 0 {name=l32 lab=low_hold}
C {nfet.sym} 1760 80 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
T {as in the other gate} 1788 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 1740 80 0 0 {name=l33 lab=low_set}
C {nfet.sym} 1880 80 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
T {as in the other gate} 1908 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 1860 80 0 0 {name=l34 lab=low_hold}
C {lab_pin.sym} 1780 20 0 1 {name=l35 lab=low_hold_b}
C {pfet.sym} 2060 -60 2 1 {name=N28 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives the logic's synchroniser} 2088 -76 0 0 0.12 0.12 {}
C {nfet.sym} 2060 60 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
T {2 fins} 2088 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 2040 0 0 0 {name=l36 lab=low_hold_b}
C {lab_pin.sym} 2140 0 0 1 {name=l37 lab=win0}
C {nfet.sym} 2460 240 0 0 {name=N30 model=nmos_lvt l=20n nfin=4}
T {as N5} 2488 248 0 0 0.12 0.12 {}
C {lab_pin.sym} 2440 240 0 0 {name=l38 lab=clock}
C {nfet.sym} 2380 140 0 0 {name=N31 model=nmos_slvt l=20n nfin=2}
T {as N6} 2408 148 0 0 0.12 0.12 {}
C {lab_pin.sym} 2360 140 0 0 {name=l39 lab=c1}
C {nfet.sym} 2540 140 0 0 {name=N32 model=nmos_slvt l=20n nfin=2}
T {as N7} 2568 148 0 0 0.12 0.12 {}
C {lab_pin.sym} 2520 140 0 0 {name=l40 lab=vmid}
C {nfet.sym} 2380 40 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
T {as N8} 2408 48 0 0 0.12 0.12 {}
C {lab_pin.sym} 2360 40 0 0 {name=l41 lab=mid_out_m}
C {nfet.sym} 2540 40 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
T {as N9} 2568 48 0 0 0.12 0.12 {}
C {lab_pin.sym} 2520 40 0 0 {name=l42 lab=mid_out_p}
C {pfet.sym} 2380 -60 2 1 {name=N35 model=pmos_lvt l=20n nfin=2}
T {as N10} 2408 -76 0 0 0.12 0.12 {}
C {lab_pin.sym} 2360 -60 0 0 {name=l43 lab=mid_out_m}
C {pfet.sym} 2540 -60 2 1 {name=N36 model=pmos_lvt l=20n nfin=2}
T {as N11} 2568 -76 0 0 0.12 0.12 {}
C {lab_pin.sym} 2520 -60 0 0 {name=l44 lab=mid_out_p}
C {lab_pin.sym} 2400 -30 0 1 {name=l45 lab=mid_out_p}
C {lab_pin.sym} 2560 -30 0 1 {name=l46 lab=mid_out_m}
C {lab_pin.sym} 2400 110 0 1 {name=l47 lab=mid_drain_p}
C {lab_pin.sym} 2560 110 0 1 {name=l48 lab=mid_drain_m}
C {pfet.sym} 2720 -140 2 1 {name=N37 model=pmos_lvt l=20n nfin=2}
T {as N12} 2748 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 2740 -110 0 1 {name=l49 lab=mid_out_p}
C {lab_pin.sym} 2700 -140 0 0 {name=l50 lab=clock}
C {pfet.sym} 2840 -140 2 1 {name=N38 model=pmos_lvt l=20n nfin=2}
T {as N13} 2868 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 2860 -110 0 1 {name=l51 lab=mid_out_m}
C {lab_pin.sym} 2820 -140 0 0 {name=l52 lab=clock}
C {pfet.sym} 2960 -140 2 1 {name=N39 model=pmos_lvt l=20n nfin=2}
T {as N14} 2988 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 2980 -110 0 1 {name=l53 lab=mid_drain_p}
C {lab_pin.sym} 2940 -140 0 0 {name=l54 lab=clock}
C {pfet.sym} 3080 -140 2 1 {name=N40 model=pmos_lvt l=20n nfin=2}
T {as N15} 3108 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 3100 -110 0 1 {name=l55 lab=mid_drain_m}
C {lab_pin.sym} 3060 -140 0 0 {name=l56 lab=clock}
C {pfet.sym} 3220 -60 2 1 {name=N41 model=pmos_lvt l=20n nfin=1}
T {as N16} 3248 -76 0 0 0.12 0.12 {}
C {nfet.sym} 3220 60 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
T {as N17} 3248 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 3200 0 0 0 {name=l57 lab=mid_out_p}
C {lab_pin.sym} 3240 0 0 1 {name=l58 lab=mid_set}
C {pfet.sym} 3340 -60 2 1 {name=N43 model=pmos_lvt l=20n nfin=1}
T {as N18} 3368 -76 0 0 0.12 0.12 {}
C {nfet.sym} 3340 60 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
T {as N19} 3368 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 3320 0 0 0 {name=l59 lab=mid_out_m}
C {lab_pin.sym} 3360 0 0 1 {name=l60 lab=mid_reset}
C {pfet.sym} 3520 -140 2 1 {name=N45 model=pmos_lvt l=20n nfin=2}
T {as N20} 3548 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 3500 -140 0 0 {name=l61 lab=mid_reset}
C {pfet.sym} 3520 -40 2 1 {name=N46 model=pmos_lvt l=20n nfin=2}
T {as N21} 3548 -56 0 0 0.12 0.12 {}
C {lab_pin.sym} 3500 -40 0 0 {name=l62 lab=mid_hold_b}
C {nfet.sym} 3520 80 0 0 {name=N47 model=nmos_lvt l=20n nfin=1}
T {as N22} 3548 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 3500 80 0 0 {name=l63 lab=mid_reset}
C {nfet.sym} 3640 80 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
T {as N23} 3668 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 3620 80 0 0 {name=l64 lab=mid_hold_b}
C {lab_pin.sym} 3540 20 0 1 {name=l65 lab=mid_hold}
C {pfet.sym} 3760 -140 2 1 {name=N49 model=pmos_lvt l=20n nfin=2}
T {as N24} 3788 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 3740 -140 0 0 {name=l66 lab=mid_set}
C {pfet.sym} 3760 -40 2 1 {name=N50 model=pmos_lvt l=20n nfin=2}
T {as N25} 3788 -56 0 0 0.12 0.12 {}
C {lab_pin.sym} 3740 -40 0 0 {name=l67 lab=mid_hold}
C {nfet.sym} 3760 80 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
T {as N26} 3788 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 3740 80 0 0 {name=l68 lab=mid_set}
C {nfet.sym} 3880 80 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
T {as N27} 3908 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 3860 80 0 0 {name=l69 lab=mid_hold}
C {lab_pin.sym} 3780 20 0 1 {name=l70 lab=mid_hold_b}
C {pfet.sym} 4060 -60 2 1 {name=N53 model=pmos_lvt l=20n nfin=2}
T {as N28} 4088 -76 0 0 0.12 0.12 {}
C {nfet.sym} 4060 60 0 0 {name=N54 model=nmos_lvt l=20n nfin=2}
T {as N29} 4088 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 4040 0 0 0 {name=l71 lab=mid_hold_b}
C {lab_pin.sym} 4140 0 0 1 {name=l72 lab=win1}
C {nfet.sym} 4460 240 0 0 {name=N55 model=nmos_lvt l=20n nfin=4}
T {as N5} 4488 248 0 0 0.12 0.12 {}
C {lab_pin.sym} 4440 240 0 0 {name=l73 lab=clock}
C {nfet.sym} 4380 140 0 0 {name=N56 model=nmos_slvt l=20n nfin=2}
T {as N6} 4408 148 0 0 0.12 0.12 {}
C {lab_pin.sym} 4360 140 0 0 {name=l74 lab=c1}
C {nfet.sym} 4540 140 0 0 {name=N57 model=nmos_slvt l=20n nfin=2}
T {as N7} 4568 148 0 0 0.12 0.12 {}
C {lab_pin.sym} 4520 140 0 0 {name=l75 lab=vhi}
C {nfet.sym} 4380 40 0 0 {name=N58 model=nmos_lvt l=20n nfin=2}
T {as N8} 4408 48 0 0 0.12 0.12 {}
C {lab_pin.sym} 4360 40 0 0 {name=l76 lab=high_out_m}
C {nfet.sym} 4540 40 0 0 {name=N59 model=nmos_lvt l=20n nfin=2}
T {as N9} 4568 48 0 0 0.12 0.12 {}
C {lab_pin.sym} 4520 40 0 0 {name=l77 lab=high_out_p}
C {pfet.sym} 4380 -60 2 1 {name=N60 model=pmos_lvt l=20n nfin=2}
T {as N10} 4408 -76 0 0 0.12 0.12 {}
C {lab_pin.sym} 4360 -60 0 0 {name=l78 lab=high_out_m}
C {pfet.sym} 4540 -60 2 1 {name=N61 model=pmos_lvt l=20n nfin=2}
T {as N11} 4568 -76 0 0 0.12 0.12 {}
C {lab_pin.sym} 4520 -60 0 0 {name=l79 lab=high_out_p}
C {lab_pin.sym} 4400 -30 0 1 {name=l80 lab=high_out_p}
C {lab_pin.sym} 4560 -30 0 1 {name=l81 lab=high_out_m}
C {lab_pin.sym} 4400 110 0 1 {name=l82 lab=high_drain_p}
C {lab_pin.sym} 4560 110 0 1 {name=l83 lab=high_drain_m}
C {pfet.sym} 4720 -140 2 1 {name=N62 model=pmos_lvt l=20n nfin=2}
T {as N12} 4748 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 4740 -110 0 1 {name=l84 lab=high_out_p}
C {lab_pin.sym} 4700 -140 0 0 {name=l85 lab=clock}
C {pfet.sym} 4840 -140 2 1 {name=N63 model=pmos_lvt l=20n nfin=2}
T {as N13} 4868 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 4860 -110 0 1 {name=l86 lab=high_out_m}
C {lab_pin.sym} 4820 -140 0 0 {name=l87 lab=clock}
C {pfet.sym} 4960 -140 2 1 {name=N64 model=pmos_lvt l=20n nfin=2}
T {as N14} 4988 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 4980 -110 0 1 {name=l88 lab=high_drain_p}
C {lab_pin.sym} 4940 -140 0 0 {name=l89 lab=clock}
C {pfet.sym} 5080 -140 2 1 {name=N65 model=pmos_lvt l=20n nfin=2}
T {as N15} 5108 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 5100 -110 0 1 {name=l90 lab=high_drain_m}
C {lab_pin.sym} 5060 -140 0 0 {name=l91 lab=clock}
C {pfet.sym} 5220 -60 2 1 {name=N66 model=pmos_lvt l=20n nfin=1}
T {as N16} 5248 -76 0 0 0.12 0.12 {}
C {nfet.sym} 5220 60 0 0 {name=N67 model=nmos_lvt l=20n nfin=1}
T {as N17} 5248 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 5200 0 0 0 {name=l92 lab=high_out_p}
C {lab_pin.sym} 5240 0 0 1 {name=l93 lab=high_set}
C {pfet.sym} 5340 -60 2 1 {name=N68 model=pmos_lvt l=20n nfin=1}
T {as N18} 5368 -76 0 0 0.12 0.12 {}
C {nfet.sym} 5340 60 0 0 {name=N69 model=nmos_lvt l=20n nfin=1}
T {as N19} 5368 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 5320 0 0 0 {name=l94 lab=high_out_m}
C {lab_pin.sym} 5360 0 0 1 {name=l95 lab=high_reset}
C {pfet.sym} 5520 -140 2 1 {name=N70 model=pmos_lvt l=20n nfin=2}
T {as N20} 5548 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 5500 -140 0 0 {name=l96 lab=high_reset}
C {pfet.sym} 5520 -40 2 1 {name=N71 model=pmos_lvt l=20n nfin=2}
T {as N21} 5548 -56 0 0 0.12 0.12 {}
C {lab_pin.sym} 5500 -40 0 0 {name=l97 lab=high_hold_b}
C {nfet.sym} 5520 80 0 0 {name=N72 model=nmos_lvt l=20n nfin=1}
T {as N22} 5548 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 5500 80 0 0 {name=l98 lab=high_reset}
C {nfet.sym} 5640 80 0 0 {name=N73 model=nmos_lvt l=20n nfin=1}
T {as N23} 5668 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 5620 80 0 0 {name=l99 lab=high_hold_b}
C {lab_pin.sym} 5540 20 0 1 {name=l100 lab=high_hold}
C {pfet.sym} 5760 -140 2 1 {name=N74 model=pmos_lvt l=20n nfin=2}
T {as N24} 5788 -156 0 0 0.12 0.12 {}
C {lab_pin.sym} 5740 -140 0 0 {name=l101 lab=high_set}
C {pfet.sym} 5760 -40 2 1 {name=N75 model=pmos_lvt l=20n nfin=2}
T {as N25} 5788 -56 0 0 0.12 0.12 {}
C {lab_pin.sym} 5740 -40 0 0 {name=l102 lab=high_hold}
C {nfet.sym} 5760 80 0 0 {name=N76 model=nmos_lvt l=20n nfin=1}
T {as N26} 5788 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 5740 80 0 0 {name=l103 lab=high_set}
C {nfet.sym} 5880 80 0 0 {name=N77 model=nmos_lvt l=20n nfin=1}
T {as N27} 5908 88 0 0 0.12 0.12 {}
C {lab_pin.sym} 5860 80 0 0 {name=l104 lab=high_hold}
C {lab_pin.sym} 5780 20 0 1 {name=l105 lab=high_hold_b}
C {pfet.sym} 6060 -60 2 1 {name=N78 model=pmos_lvt l=20n nfin=2}
T {as N28} 6088 -76 0 0 0.12 0.12 {}
C {nfet.sym} 6060 60 0 0 {name=N79 model=nmos_lvt l=20n nfin=2}
T {as N29} 6088 68 0 0 0.12 0.12 {}
C {lab_pin.sym} 6040 0 0 0 {name=l106 lab=high_hold_b}
C {lab_pin.sym} 6140 0 0 1 {name=l107 lab=win2}
C {lab_pin.sym} -60 -300 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} -60 300 0 0 {name=l109 lab=vss}
N 20 -90 20 -300 {}
N 20 90 20 300 {}
N 20 -60 40 -60 {}
N 40 -60 40 -300 {}
N 20 60 40 60 {}
N 40 60 40 300 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -60 0 -20 0 {}
N 140 -90 140 -300 {}
N 140 90 140 300 {}
N 140 -60 160 -60 {}
N 160 -60 160 -300 {}
N 140 60 160 60 {}
N 160 60 160 300 {}
N 100 -60 100 0 {}
N 100 0 100 60 {}
N 140 -30 140 0 {}
N 140 0 140 30 {}
N 20 0 100 0 {}
N 140 0 180 0 {}
N 480 240 500 240 {}
N 500 240 500 300 {}
N 480 270 480 300 {}
N 400 140 420 140 {}
N 420 140 420 300 {}
N 560 140 580 140 {}
N 580 140 580 300 {}
N 400 170 400 190 {}
N 400 190 480 190 {}
N 480 190 560 190 {}
N 560 190 560 170 {}
N 480 210 480 190 {}
N 400 40 420 40 {}
N 420 40 420 140 {}
N 420 140 420 300 {}
N 560 40 580 40 {}
N 580 40 580 140 {}
N 580 140 580 300 {}
N 400 -60 420 -60 {}
N 420 -60 420 -300 {}
N 400 -90 400 -300 {}
N 560 -60 580 -60 {}
N 580 -60 580 -300 {}
N 560 -90 560 -300 {}
N 400 70 400 110 {}
N 560 70 560 110 {}
N 400 -30 400 10 {}
N 560 -30 560 10 {}
N 740 -140 760 -140 {}
N 760 -140 760 -300 {}
N 740 -170 740 -300 {}
N 860 -140 880 -140 {}
N 880 -140 880 -300 {}
N 860 -170 860 -300 {}
N 980 -140 1000 -140 {}
N 1000 -140 1000 -300 {}
N 980 -170 980 -300 {}
N 1100 -140 1120 -140 {}
N 1120 -140 1120 -300 {}
N 1100 -170 1100 -300 {}
N 1240 -90 1240 -300 {}
N 1240 90 1240 300 {}
N 1240 -60 1260 -60 {}
N 1260 -60 1260 -300 {}
N 1240 60 1260 60 {}
N 1260 60 1260 300 {}
N 1200 -60 1200 0 {}
N 1200 0 1200 60 {}
N 1240 -30 1240 0 {}
N 1240 0 1240 30 {}
N 1360 -90 1360 -300 {}
N 1360 90 1360 300 {}
N 1360 -60 1380 -60 {}
N 1380 -60 1380 -300 {}
N 1360 60 1380 60 {}
N 1380 60 1380 300 {}
N 1320 -60 1320 0 {}
N 1320 0 1320 60 {}
N 1360 -30 1360 0 {}
N 1360 0 1360 30 {}
N 1540 -140 1560 -140 {}
N 1560 -140 1560 -300 {}
N 1540 -170 1540 -300 {}
N 1540 -40 1560 -40 {}
N 1560 -40 1560 -140 {}
N 1560 -140 1560 -300 {}
N 1540 80 1560 80 {}
N 1560 80 1560 300 {}
N 1540 110 1540 300 {}
N 1660 80 1680 80 {}
N 1680 80 1680 300 {}
N 1660 110 1660 300 {}
N 1540 -110 1540 -70 {}
N 1540 -10 1540 20 {}
N 1540 20 1540 50 {}
N 1540 20 1660 20 {}
N 1660 20 1660 50 {}
N 1780 -140 1800 -140 {}
N 1800 -140 1800 -300 {}
N 1780 -170 1780 -300 {}
N 1780 -40 1800 -40 {}
N 1800 -40 1800 -140 {}
N 1800 -140 1800 -300 {}
N 1780 80 1800 80 {}
N 1800 80 1800 300 {}
N 1780 110 1780 300 {}
N 1900 80 1920 80 {}
N 1920 80 1920 300 {}
N 1900 110 1900 300 {}
N 1780 -110 1780 -70 {}
N 1780 -10 1780 20 {}
N 1780 20 1780 50 {}
N 1780 20 1900 20 {}
N 1900 20 1900 50 {}
N 2080 -90 2080 -300 {}
N 2080 90 2080 300 {}
N 2080 -60 2100 -60 {}
N 2100 -60 2100 -300 {}
N 2080 60 2100 60 {}
N 2100 60 2100 300 {}
N 2040 -60 2040 0 {}
N 2040 0 2040 60 {}
N 2080 -30 2080 0 {}
N 2080 0 2080 30 {}
N 2080 0 2140 0 {}
N 2480 240 2500 240 {}
N 2500 240 2500 300 {}
N 2480 270 2480 300 {}
N 2400 140 2420 140 {}
N 2420 140 2420 300 {}
N 2560 140 2580 140 {}
N 2580 140 2580 300 {}
N 2400 170 2400 190 {}
N 2400 190 2480 190 {}
N 2480 190 2560 190 {}
N 2560 190 2560 170 {}
N 2480 210 2480 190 {}
N 2400 40 2420 40 {}
N 2420 40 2420 140 {}
N 2420 140 2420 300 {}
N 2560 40 2580 40 {}
N 2580 40 2580 140 {}
N 2580 140 2580 300 {}
N 2400 -60 2420 -60 {}
N 2420 -60 2420 -300 {}
N 2400 -90 2400 -300 {}
N 2560 -60 2580 -60 {}
N 2580 -60 2580 -300 {}
N 2560 -90 2560 -300 {}
N 2400 70 2400 110 {}
N 2560 70 2560 110 {}
N 2400 -30 2400 10 {}
N 2560 -30 2560 10 {}
N 2740 -140 2760 -140 {}
N 2760 -140 2760 -300 {}
N 2740 -170 2740 -300 {}
N 2860 -140 2880 -140 {}
N 2880 -140 2880 -300 {}
N 2860 -170 2860 -300 {}
N 2980 -140 3000 -140 {}
N 3000 -140 3000 -300 {}
N 2980 -170 2980 -300 {}
N 3100 -140 3120 -140 {}
N 3120 -140 3120 -300 {}
N 3100 -170 3100 -300 {}
N 3240 -90 3240 -300 {}
N 3240 90 3240 300 {}
N 3240 -60 3260 -60 {}
N 3260 -60 3260 -300 {}
N 3240 60 3260 60 {}
N 3260 60 3260 300 {}
N 3200 -60 3200 0 {}
N 3200 0 3200 60 {}
N 3240 -30 3240 0 {}
N 3240 0 3240 30 {}
N 3360 -90 3360 -300 {}
N 3360 90 3360 300 {}
N 3360 -60 3380 -60 {}
N 3380 -60 3380 -300 {}
N 3360 60 3380 60 {}
N 3380 60 3380 300 {}
N 3320 -60 3320 0 {}
N 3320 0 3320 60 {}
N 3360 -30 3360 0 {}
N 3360 0 3360 30 {}
N 3540 -140 3560 -140 {}
N 3560 -140 3560 -300 {}
N 3540 -170 3540 -300 {}
N 3540 -40 3560 -40 {}
N 3560 -40 3560 -140 {}
N 3560 -140 3560 -300 {}
N 3540 80 3560 80 {}
N 3560 80 3560 300 {}
N 3540 110 3540 300 {}
N 3660 80 3680 80 {}
N 3680 80 3680 300 {}
N 3660 110 3660 300 {}
N 3540 -110 3540 -70 {}
N 3540 -10 3540 20 {}
N 3540 20 3540 50 {}
N 3540 20 3660 20 {}
N 3660 20 3660 50 {}
N 3780 -140 3800 -140 {}
N 3800 -140 3800 -300 {}
N 3780 -170 3780 -300 {}
N 3780 -40 3800 -40 {}
N 3800 -40 3800 -140 {}
N 3800 -140 3800 -300 {}
N 3780 80 3800 80 {}
N 3800 80 3800 300 {}
N 3780 110 3780 300 {}
N 3900 80 3920 80 {}
N 3920 80 3920 300 {}
N 3900 110 3900 300 {}
N 3780 -110 3780 -70 {}
N 3780 -10 3780 20 {}
N 3780 20 3780 50 {}
N 3780 20 3900 20 {}
N 3900 20 3900 50 {}
N 4080 -90 4080 -300 {}
N 4080 90 4080 300 {}
N 4080 -60 4100 -60 {}
N 4100 -60 4100 -300 {}
N 4080 60 4100 60 {}
N 4100 60 4100 300 {}
N 4040 -60 4040 0 {}
N 4040 0 4040 60 {}
N 4080 -30 4080 0 {}
N 4080 0 4080 30 {}
N 4080 0 4140 0 {}
N 4480 240 4500 240 {}
N 4500 240 4500 300 {}
N 4480 270 4480 300 {}
N 4400 140 4420 140 {}
N 4420 140 4420 300 {}
N 4560 140 4580 140 {}
N 4580 140 4580 300 {}
N 4400 170 4400 190 {}
N 4400 190 4480 190 {}
N 4480 190 4560 190 {}
N 4560 190 4560 170 {}
N 4480 210 4480 190 {}
N 4400 40 4420 40 {}
N 4420 40 4420 140 {}
N 4420 140 4420 300 {}
N 4560 40 4580 40 {}
N 4580 40 4580 140 {}
N 4580 140 4580 300 {}
N 4400 -60 4420 -60 {}
N 4420 -60 4420 -300 {}
N 4400 -90 4400 -300 {}
N 4560 -60 4580 -60 {}
N 4580 -60 4580 -300 {}
N 4560 -90 4560 -300 {}
N 4400 70 4400 110 {}
N 4560 70 4560 110 {}
N 4400 -30 4400 10 {}
N 4560 -30 4560 10 {}
N 4740 -140 4760 -140 {}
N 4760 -140 4760 -300 {}
N 4740 -170 4740 -300 {}
N 4860 -140 4880 -140 {}
N 4880 -140 4880 -300 {}
N 4860 -170 4860 -300 {}
N 4980 -140 5000 -140 {}
N 5000 -140 5000 -300 {}
N 4980 -170 4980 -300 {}
N 5100 -140 5120 -140 {}
N 5120 -140 5120 -300 {}
N 5100 -170 5100 -300 {}
N 5240 -90 5240 -300 {}
N 5240 90 5240 300 {}
N 5240 -60 5260 -60 {}
N 5260 -60 5260 -300 {}
N 5240 60 5260 60 {}
N 5260 60 5260 300 {}
N 5200 -60 5200 0 {}
N 5200 0 5200 60 {}
N 5240 -30 5240 0 {}
N 5240 0 5240 30 {}
N 5360 -90 5360 -300 {}
N 5360 90 5360 300 {}
N 5360 -60 5380 -60 {}
N 5380 -60 5380 -300 {}
N 5360 60 5380 60 {}
N 5380 60 5380 300 {}
N 5320 -60 5320 0 {}
N 5320 0 5320 60 {}
N 5360 -30 5360 0 {}
N 5360 0 5360 30 {}
N 5540 -140 5560 -140 {}
N 5560 -140 5560 -300 {}
N 5540 -170 5540 -300 {}
N 5540 -40 5560 -40 {}
N 5560 -40 5560 -140 {}
N 5560 -140 5560 -300 {}
N 5540 80 5560 80 {}
N 5560 80 5560 300 {}
N 5540 110 5540 300 {}
N 5660 80 5680 80 {}
N 5680 80 5680 300 {}
N 5660 110 5660 300 {}
N 5540 -110 5540 -70 {}
N 5540 -10 5540 20 {}
N 5540 20 5540 50 {}
N 5540 20 5660 20 {}
N 5660 20 5660 50 {}
N 5780 -140 5800 -140 {}
N 5800 -140 5800 -300 {}
N 5780 -170 5780 -300 {}
N 5780 -40 5800 -40 {}
N 5800 -40 5800 -140 {}
N 5800 -140 5800 -300 {}
N 5780 80 5800 80 {}
N 5800 80 5800 300 {}
N 5780 110 5780 300 {}
N 5900 80 5920 80 {}
N 5920 80 5920 300 {}
N 5900 110 5900 300 {}
N 5780 -110 5780 -70 {}
N 5780 -10 5780 20 {}
N 5780 20 5780 50 {}
N 5780 20 5900 20 {}
N 5900 20 5900 50 {}
N 6080 -90 6080 -300 {}
N 6080 90 6080 300 {}
N 6080 -60 6100 -60 {}
N 6100 -60 6100 -300 {}
N 6080 60 6100 60 {}
N 6100 60 6100 300 {}
N 6040 -60 6040 0 {}
N 6040 0 6040 60 {}
N 6080 -30 6080 0 {}
N 6080 0 6080 30 {}
N 6080 0 6140 0 {}
N -60 -300 20 -300 {}
N 20 -300 40 -300 {}
N 40 -300 140 -300 {}
N 140 -300 160 -300 {}
N 160 -300 400 -300 {}
N 400 -300 420 -300 {}
N 420 -300 560 -300 {}
N 560 -300 580 -300 {}
N 580 -300 740 -300 {}
N 740 -300 760 -300 {}
N 760 -300 860 -300 {}
N 860 -300 880 -300 {}
N 880 -300 980 -300 {}
N 980 -300 1000 -300 {}
N 1000 -300 1100 -300 {}
N 1100 -300 1120 -300 {}
N 1120 -300 1240 -300 {}
N 1240 -300 1260 -300 {}
N 1260 -300 1360 -300 {}
N 1360 -300 1380 -300 {}
N 1380 -300 1540 -300 {}
N 1540 -300 1560 -300 {}
N 1560 -300 1780 -300 {}
N 1780 -300 1800 -300 {}
N 1800 -300 2080 -300 {}
N 2080 -300 2100 -300 {}
N 2100 -300 2400 -300 {}
N 2400 -300 2420 -300 {}
N 2420 -300 2560 -300 {}
N 2560 -300 2580 -300 {}
N 2580 -300 2740 -300 {}
N 2740 -300 2760 -300 {}
N 2760 -300 2860 -300 {}
N 2860 -300 2880 -300 {}
N 2880 -300 2980 -300 {}
N 2980 -300 3000 -300 {}
N 3000 -300 3100 -300 {}
N 3100 -300 3120 -300 {}
N 3120 -300 3240 -300 {}
N 3240 -300 3260 -300 {}
N 3260 -300 3360 -300 {}
N 3360 -300 3380 -300 {}
N 3380 -300 3540 -300 {}
N 3540 -300 3560 -300 {}
N 3560 -300 3780 -300 {}
N 3780 -300 3800 -300 {}
N 3800 -300 4080 -300 {}
N 4080 -300 4100 -300 {}
N 4100 -300 4400 -300 {}
N 4400 -300 4420 -300 {}
N 4420 -300 4560 -300 {}
N 4560 -300 4580 -300 {}
N 4580 -300 4740 -300 {}
N 4740 -300 4760 -300 {}
N 4760 -300 4860 -300 {}
N 4860 -300 4880 -300 {}
N 4880 -300 4980 -300 {}
N 4980 -300 5000 -300 {}
N 5000 -300 5100 -300 {}
N 5100 -300 5120 -300 {}
N 5120 -300 5240 -300 {}
N 5240 -300 5260 -300 {}
N 5260 -300 5360 -300 {}
N 5360 -300 5380 -300 {}
N 5380 -300 5540 -300 {}
N 5540 -300 5560 -300 {}
N 5560 -300 5780 -300 {}
N 5780 -300 5800 -300 {}
N 5800 -300 6080 -300 {}
N 6080 -300 6100 -300 {}
N 6100 -300 6300 -300 {}
N -60 300 20 300 {}
N 20 300 40 300 {}
N 40 300 140 300 {}
N 140 300 160 300 {}
N 160 300 420 300 {}
N 420 300 480 300 {}
N 480 300 500 300 {}
N 500 300 580 300 {}
N 580 300 1240 300 {}
N 1240 300 1260 300 {}
N 1260 300 1360 300 {}
N 1360 300 1380 300 {}
N 1380 300 1540 300 {}
N 1540 300 1560 300 {}
N 1560 300 1660 300 {}
N 1660 300 1680 300 {}
N 1680 300 1780 300 {}
N 1780 300 1800 300 {}
N 1800 300 1900 300 {}
N 1900 300 1920 300 {}
N 1920 300 2080 300 {}
N 2080 300 2100 300 {}
N 2100 300 2420 300 {}
N 2420 300 2480 300 {}
N 2480 300 2500 300 {}
N 2500 300 2580 300 {}
N 2580 300 3240 300 {}
N 3240 300 3260 300 {}
N 3260 300 3360 300 {}
N 3360 300 3380 300 {}
N 3380 300 3540 300 {}
N 3540 300 3560 300 {}
N 3560 300 3660 300 {}
N 3660 300 3680 300 {}
N 3680 300 3780 300 {}
N 3780 300 3800 300 {}
N 3800 300 3900 300 {}
N 3900 300 3920 300 {}
N 3920 300 4080 300 {}
N 4080 300 4100 300 {}
N 4100 300 4420 300 {}
N 4420 300 4480 300 {}
N 4480 300 4500 300 {}
N 4500 300 4580 300 {}
N 4580 300 5240 300 {}
N 5240 300 5260 300 {}
N 5260 300 5360 300 {}
N 5360 300 5380 300 {}
N 5380 300 5540 300 {}
N 5540 300 5560 300 {}
N 5560 300 5660 300 {}
N 5660 300 5680 300 {}
N 5680 300 5780 300 {}
N 5780 300 5800 300 {}
N 5800 300 5900 300 {}
N 5900 300 5920 300 {}
N 5920 300 6080 300 {}
N 6080 300 6100 300 {}
N 6100 300 6300 300 {}
