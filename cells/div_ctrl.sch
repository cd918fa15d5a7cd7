v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=rst}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=n4}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=mo1}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=mo3}
C {opin.sym} -300 -260 0 0 {name=p8 lab=clk0}
C {opin.sym} -300 -240 0 0 {name=p9 lab=rs}
C {opin.sym} -300 -220 0 0 {name=p10 lab=rsb}
C {opin.sym} -300 -200 0 0 {name=p11 lab=mb2}
C {opin.sym} -300 -180 0 0 {name=p12 lab=fb}
T {clock gate} -40 -300 0 0 0.3 0.3 {}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
T {2 fins: sharp falling edge of the gated clock} 30 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=gate}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {pfet.sym} 0 -40 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
T {1 fin: static while running} 30 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=gate}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=run}
C {lab_pin.sym} 20 -10 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 120 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 30 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=gate}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=gn}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=vss}
C {nfet.sym} 0 280 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 30 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 250 0 0 {name=l13 lab=gn}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=run}
C {lab_pin.sym} 20 310 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l16 lab=vss}
C {pfet.sym} 0 440 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
T {4 fins: clocks both flops of the first cell} 30 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 410 0 0 {name=l17 lab=clk0}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 20 470 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l20 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
T {4 fins: clocks both flops of the first cell} 30 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=clk0}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
C {pfet.sym} 0 760 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
T {1 fin: clocks the restart flop only} 30 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 730 0 0 {name=l25 lab=clkb}
C {lab_pin.sym} -20 760 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 790 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 760 0 0 {name=l28 lab=vdd}
C {nfet.sym} 0 920 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
T {1 fin: clocks the restart flop only} 30 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 890 0 0 {name=l29 lab=clkb}
C {lab_pin.sym} -20 920 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 950 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 920 0 0 {name=l32 lab=vss}
T {restart flop} 360 -300 0 0 0.3 0.3 {}
T {samples rst on the falling clock edge} 360 -265 0 0 0.2 0.2 {}
C {pfet.sym} 400 -200 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
T {1 fin: asynchronous input} 430 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -230 0 0 {name=l33 lab=sx}
C {lab_pin.sym} 380 -200 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 420 -170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l36 lab=vdd}
C {pfet.sym} 400 -40 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
T {1 fin: in series with the data device, next to x} 430 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -70 0 0 {name=l37 lab=sxi}
C {lab_pin.sym} 380 -40 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 420 -10 0 0 {name=l39 lab=sx}
C {lab_pin.sym} 420 -40 0 0 {name=l40 lab=vdd}
C {nfet.sym} 400 120 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
T {1 fin: asynchronous input} 430 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 90 0 0 {name=l41 lab=sxi}
C {lab_pin.sym} 380 120 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 420 150 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l44 lab=vss}
C {pfet.sym} 400 280 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge within half a cycle} 430 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 250 0 0 {name=l45 lab=sy}
C {lab_pin.sym} 380 280 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 420 310 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 420 280 0 0 {name=l48 lab=vdd}
C {nfet.sym} 400 440 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 430 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 410 0 0 {name=l49 lab=sy}
C {lab_pin.sym} 380 440 0 0 {name=l50 lab=sxi}
C {lab_pin.sym} 420 470 0 0 {name=l51 lab=sye}
C {lab_pin.sym} 420 440 0 0 {name=l52 lab=vss}
C {nfet.sym} 400 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 430 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=sye}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
C {pfet.sym} 400 760 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
T {2 fins: opens the clock gate within half a cycle} 430 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 730 0 0 {name=l57 lab=run}
C {lab_pin.sym} 380 760 0 0 {name=l58 lab=sy}
C {lab_pin.sym} 420 790 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 760 0 0 {name=l60 lab=vdd}
C {nfet.sym} 400 920 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 430 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 890 0 0 {name=l61 lab=run}
C {lab_pin.sym} 380 920 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 420 950 0 0 {name=l63 lab=sro}
C {lab_pin.sym} 420 920 0 0 {name=l64 lab=vss}
C {nfet.sym} 400 1080 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 430 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1050 0 0 {name=l65 lab=sro}
C {lab_pin.sym} 380 1080 0 0 {name=l66 lab=sy}
C {lab_pin.sym} 420 1110 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 420 1080 0 0 {name=l68 lab=vss}
T {restart drivers} 760 -300 0 0 0.3 0.3 {}
C {pfet.sym} 800 -200 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
T {2 fins: eight stage-2 gates} 830 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 0 {name=l69 lab=rs}
C {lab_pin.sym} 780 -200 0 0 {name=l70 lab=run}
C {lab_pin.sym} 820 -170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l72 lab=vdd}
C {nfet.sym} 800 -40 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
T {2 fins: eight stage-2 gates} 830 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -70 0 0 {name=l73 lab=rs}
C {lab_pin.sym} 780 -40 0 0 {name=l74 lab=run}
C {lab_pin.sym} 820 -10 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 -40 0 0 {name=l76 lab=vss}
C {pfet.sym} 800 120 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
T {2 fins: eight set devices} 830 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 90 0 0 {name=l77 lab=rsb}
C {lab_pin.sym} 780 120 0 0 {name=l78 lab=rs}
C {lab_pin.sym} 820 150 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 820 120 0 0 {name=l80 lab=vdd}
C {nfet.sym} 800 280 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
T {2 fins: eight set devices} 830 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 250 0 0 {name=l81 lab=rsb}
C {lab_pin.sym} 780 280 0 0 {name=l82 lab=rs}
C {lab_pin.sym} 820 310 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 280 0 0 {name=l84 lab=vss}
T {range extension} 1160 -300 0 0 0.3 0.3 {}
T {mb2 = not(mo3 + not n4)} 1160 -265 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -200 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
T {1 fin: static ratio bit} 1230 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l85 lab=n4b}
C {lab_pin.sym} 1180 -200 0 0 {name=l86 lab=n4}
C {lab_pin.sym} 1220 -170 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1200 -40 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
T {1 fin: static ratio bit} 1230 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -70 0 0 {name=l89 lab=n4b}
C {lab_pin.sym} 1180 -40 0 0 {name=l90 lab=n4}
C {lab_pin.sym} 1220 -10 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 -40 0 0 {name=l92 lab=vss}
C {pfet.sym} 1200 120 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 1230 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 90 0 0 {name=l93 lab=ex}
C {lab_pin.sym} 1180 120 0 0 {name=l94 lab=mo3}
C {lab_pin.sym} 1220 150 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1220 120 0 0 {name=l96 lab=vdd}
C {pfet.sym} 1200 280 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 1230 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 250 0 0 {name=l97 lab=mb2}
C {lab_pin.sym} 1180 280 0 0 {name=l98 lab=n4b}
C {lab_pin.sym} 1220 310 0 0 {name=l99 lab=ex}
C {lab_pin.sym} 1220 280 0 0 {name=l100 lab=vdd}
C {nfet.sym} 1200 440 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 1230 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 410 0 0 {name=l101 lab=mb2}
C {lab_pin.sym} 1180 440 0 0 {name=l102 lab=mo3}
C {lab_pin.sym} 1220 470 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 440 0 0 {name=l104 lab=vss}
C {nfet.sym} 1200 600 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 1230 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l105 lab=mb2}
C {lab_pin.sym} 1180 600 0 0 {name=l106 lab=n4b}
C {lab_pin.sym} 1220 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l108 lab=vss}
T {output buffer} 1560 -300 0 0 0.3 0.3 {}
C {pfet.sym} 1600 -200 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
T {1 fin: keeps the modulus path light} 1630 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -230 0 0 {name=l109 lab=fbb}
C {lab_pin.sym} 1580 -200 0 0 {name=l110 lab=mo1}
C {lab_pin.sym} 1620 -170 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1600 -40 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
T {1 fin: keeps the modulus path light} 1630 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -70 0 0 {name=l113 lab=fbb}
C {lab_pin.sym} 1580 -40 0 0 {name=l114 lab=mo1}
C {lab_pin.sym} 1620 -10 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 -40 0 0 {name=l116 lab=vss}
C {pfet.sym} 1600 120 0 0 {name=N30 model=pmos_lvt l=20n nfin=3}
T {3 fins: 3 fF load with 20 ps edges} 1630 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 90 0 0 {name=l117 lab=fb}
C {lab_pin.sym} 1580 120 0 0 {name=l118 lab=fbb}
C {lab_pin.sym} 1620 150 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1620 120 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1600 280 0 0 {name=N31 model=nmos_lvt l=20n nfin=3}
T {3 fins: 3 fF load with 20 ps edges} 1630 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 250 0 0 {name=l121 lab=fb}
C {lab_pin.sym} 1580 280 0 0 {name=l122 lab=fbb}
C {lab_pin.sym} 1620 310 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1620 280 0 0 {name=l124 lab=vss}
