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
C {ipin.sym} -300 -280 0 0 {name=p7 lab=mob1}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=mo3}
C {opin.sym} -300 -240 0 0 {name=p9 lab=clk0}
C {opin.sym} -300 -220 0 0 {name=p10 lab=rs}
C {opin.sym} -300 -200 0 0 {name=p11 lab=rsb}
C {opin.sym} -300 -180 0 0 {name=p12 lab=mb2}
C {opin.sym} -300 -160 0 0 {name=p13 lab=fb}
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
T {sampling clock} 360 -300 0 0 0.3 0.3 {}
T {the falling clock edge, delayed} 360 -265 0 0 0.2 0.2 {}
C {pfet.sym} 400 -200 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
T {1 fin: one more gate load on clk} 430 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -230 0 0 {name=l33 lab=delay1}
C {lab_pin.sym} 380 -200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 420 -170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l36 lab=vdd}
C {nfet.sym} 400 -40 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
T {1 fin: one more gate load on clk} 430 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -70 0 0 {name=l37 lab=delay1}
C {lab_pin.sym} 380 -40 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 420 -10 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 -40 0 0 {name=l40 lab=vss}
C {pfet.sym} 400 120 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 430 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 90 0 0 {name=l41 lab=delay2}
C {lab_pin.sym} 380 120 0 0 {name=l42 lab=delay1}
C {lab_pin.sym} 420 150 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 120 0 0 {name=l44 lab=vdd}
C {nfet.sym} 400 280 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 430 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 250 0 0 {name=l45 lab=delay2}
C {lab_pin.sym} 380 280 0 0 {name=l46 lab=delay1}
C {lab_pin.sym} 420 310 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 280 0 0 {name=l48 lab=vss}
C {pfet.sym} 400 440 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 430 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 410 0 0 {name=l49 lab=delay3}
C {lab_pin.sym} 380 440 0 0 {name=l50 lab=delay2}
C {lab_pin.sym} 420 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 440 0 0 {name=l52 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 430 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=delay3}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=delay2}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
C {pfet.sym} 400 760 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 430 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 730 0 0 {name=l57 lab=delay4}
C {lab_pin.sym} 380 760 0 0 {name=l58 lab=delay3}
C {lab_pin.sym} 420 790 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 760 0 0 {name=l60 lab=vdd}
C {nfet.sym} 400 920 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 430 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 890 0 0 {name=l61 lab=delay4}
C {lab_pin.sym} 380 920 0 0 {name=l62 lab=delay3}
C {lab_pin.sym} 420 950 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l64 lab=vss}
T {sampling clock} 760 -300 0 0 0.3 0.3 {}
C {pfet.sym} 800 -200 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 830 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 0 {name=l65 lab=delay5}
C {lab_pin.sym} 780 -200 0 0 {name=l66 lab=delay4}
C {lab_pin.sym} 820 -170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l68 lab=vdd}
C {nfet.sym} 800 -40 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 830 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -70 0 0 {name=l69 lab=delay5}
C {lab_pin.sym} 780 -40 0 0 {name=l70 lab=delay4}
C {lab_pin.sym} 820 -10 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 -40 0 0 {name=l72 lab=vss}
C {pfet.sym} 800 120 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 830 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 90 0 0 {name=l73 lab=delay6}
C {lab_pin.sym} 780 120 0 0 {name=l74 lab=delay5}
C {lab_pin.sym} 820 150 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 820 120 0 0 {name=l76 lab=vdd}
C {nfet.sym} 800 280 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 830 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 250 0 0 {name=l77 lab=delay6}
C {lab_pin.sym} 780 280 0 0 {name=l78 lab=delay5}
C {lab_pin.sym} 820 310 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 280 0 0 {name=l80 lab=vss}
C {pfet.sym} 800 440 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 830 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 410 0 0 {name=l81 lab=delay7}
C {lab_pin.sym} 780 440 0 0 {name=l82 lab=delay6}
C {lab_pin.sym} 820 470 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 440 0 0 {name=l84 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 830 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l85 lab=delay7}
C {lab_pin.sym} 780 600 0 0 {name=l86 lab=delay6}
C {lab_pin.sym} 820 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l88 lab=vss}
C {pfet.sym} 800 760 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 830 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 730 0 0 {name=l89 lab=delay8}
C {lab_pin.sym} 780 760 0 0 {name=l90 lab=delay7}
C {lab_pin.sym} 820 790 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 820 760 0 0 {name=l92 lab=vdd}
C {nfet.sym} 800 920 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 830 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 890 0 0 {name=l93 lab=delay8}
C {lab_pin.sym} 780 920 0 0 {name=l94 lab=delay7}
C {lab_pin.sym} 820 950 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 820 920 0 0 {name=l96 lab=vss}
C {pfet.sym} 800 1080 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
T {1 fin: clocks the restart sampler only} 830 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1050 0 0 {name=l97 lab=late}
C {lab_pin.sym} 780 1080 0 0 {name=l98 lab=delay10}
C {lab_pin.sym} 820 1110 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 820 1080 0 0 {name=l100 lab=vdd}
C {nfet.sym} 800 1240 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
T {1 fin: clocks the restart sampler only} 830 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1210 0 0 {name=l101 lab=late}
C {lab_pin.sym} 780 1240 0 0 {name=l102 lab=delay10}
C {lab_pin.sym} 820 1270 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 820 1240 0 0 {name=l104 lab=vss}
T {restart sampler} 1160 -300 0 0 0.3 0.3 {}
T {samples rst on the delayed edge} 1160 -265 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -200 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
T {1 fin: asynchronous input} 1230 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l105 lab=xa_p}
C {lab_pin.sym} 1180 -200 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 1220 -170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l108 lab=vdd}
C {pfet.sym} 1200 -40 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
T {1 fin: in series with the data device, next to x} 1230 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -70 0 0 {name=l109 lab=xa}
C {lab_pin.sym} 1180 -40 0 0 {name=l110 lab=late}
C {lab_pin.sym} 1220 -10 0 0 {name=l111 lab=xa_p}
C {lab_pin.sym} 1220 -40 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1200 120 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
T {1 fin: asynchronous input} 1230 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 90 0 0 {name=l113 lab=xa}
C {lab_pin.sym} 1180 120 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 1220 150 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 120 0 0 {name=l116 lab=vss}
C {pfet.sym} 1200 280 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge within half a cycle} 1230 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 250 0 0 {name=l117 lab=ya}
C {lab_pin.sym} 1180 280 0 0 {name=l118 lab=late}
C {lab_pin.sym} 1220 310 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1220 280 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1200 440 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1230 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 410 0 0 {name=l121 lab=ya}
C {lab_pin.sym} 1180 440 0 0 {name=l122 lab=xa}
C {lab_pin.sym} 1220 470 0 0 {name=l123 lab=ya_e}
C {lab_pin.sym} 1220 440 0 0 {name=l124 lab=vss}
C {nfet.sym} 1200 600 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1230 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l125 lab=ya_e}
C {lab_pin.sym} 1180 600 0 0 {name=l126 lab=late}
C {lab_pin.sym} 1220 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l128 lab=vss}
C {pfet.sym} 1200 760 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
T {2 fins: go rises well inside the next cycle} 1230 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 730 0 0 {name=l129 lab=go}
C {lab_pin.sym} 1180 760 0 0 {name=l130 lab=ya}
C {lab_pin.sym} 1220 790 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 760 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1200 920 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 1230 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 890 0 0 {name=l133 lab=go}
C {lab_pin.sym} 1180 920 0 0 {name=l134 lab=late}
C {lab_pin.sym} 1220 950 0 0 {name=l135 lab=a_o}
C {lab_pin.sym} 1220 920 0 0 {name=l136 lab=vss}
C {nfet.sym} 1200 1080 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 1230 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1050 0 0 {name=l137 lab=a_o}
C {lab_pin.sym} 1180 1080 0 0 {name=l138 lab=ya}
C {lab_pin.sym} 1220 1110 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1220 1080 0 0 {name=l140 lab=vss}
T {restart flop} 1560 -300 0 0 0.3 0.3 {}
T {retimes go on the next falling edge} 1560 -265 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -200 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
T {1 fin: sampled a whole cycle after go settles} 1630 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -230 0 0 {name=l141 lab=xb_p}
C {lab_pin.sym} 1580 -200 0 0 {name=l142 lab=go}
C {lab_pin.sym} 1620 -170 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l144 lab=vdd}
C {pfet.sym} 1600 -40 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
T {1 fin: in series with the data device, next to x} 1630 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -70 0 0 {name=l145 lab=xb}
C {lab_pin.sym} 1580 -40 0 0 {name=l146 lab=clkb}
C {lab_pin.sym} 1620 -10 0 0 {name=l147 lab=xb_p}
C {lab_pin.sym} 1620 -40 0 0 {name=l148 lab=vdd}
C {nfet.sym} 1600 120 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
T {1 fin: sampled a whole cycle after go settles} 1630 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 90 0 0 {name=l149 lab=xb}
C {lab_pin.sym} 1580 120 0 0 {name=l150 lab=go}
C {lab_pin.sym} 1620 150 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1620 120 0 0 {name=l152 lab=vss}
C {pfet.sym} 1600 280 0 0 {name=N39 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge within half a cycle} 1630 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 250 0 0 {name=l153 lab=yb}
C {lab_pin.sym} 1580 280 0 0 {name=l154 lab=clkb}
C {lab_pin.sym} 1620 310 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1620 280 0 0 {name=l156 lab=vdd}
C {nfet.sym} 1600 440 0 0 {name=N40 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1630 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 410 0 0 {name=l157 lab=yb}
C {lab_pin.sym} 1580 440 0 0 {name=l158 lab=xb}
C {lab_pin.sym} 1620 470 0 0 {name=l159 lab=yb_e}
C {lab_pin.sym} 1620 440 0 0 {name=l160 lab=vss}
C {nfet.sym} 1600 600 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1630 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l161 lab=yb_e}
C {lab_pin.sym} 1580 600 0 0 {name=l162 lab=clkb}
C {lab_pin.sym} 1620 630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l164 lab=vss}
C {pfet.sym} 1600 760 0 0 {name=N42 model=pmos_lvt l=20n nfin=2}
T {2 fins: opens the clock gate within half a cycle} 1630 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 730 0 0 {name=l165 lab=hold}
C {lab_pin.sym} 1580 760 0 0 {name=l166 lab=yb}
C {lab_pin.sym} 1620 790 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1620 760 0 0 {name=l168 lab=vdd}
C {nfet.sym} 1600 920 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 1630 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 890 0 0 {name=l169 lab=hold}
C {lab_pin.sym} 1580 920 0 0 {name=l170 lab=clkb}
C {lab_pin.sym} 1620 950 0 0 {name=l171 lab=b_o}
C {lab_pin.sym} 1620 920 0 0 {name=l172 lab=vss}
C {nfet.sym} 1600 1080 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 1630 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1050 0 0 {name=l173 lab=b_o}
C {lab_pin.sym} 1580 1080 0 0 {name=l174 lab=yb}
C {lab_pin.sym} 1620 1110 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1620 1080 0 0 {name=l176 lab=vss}
T {restart drivers} 1960 -300 0 0 0.3 0.3 {}
C {pfet.sym} 2000 -200 0 0 {name=N45 model=pmos_lvt l=20n nfin=2}
T {2 fins: clock gate, arming latch and rs driver} 2030 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -230 0 0 {name=l177 lab=run}
C {lab_pin.sym} 1980 -200 0 0 {name=l178 lab=hold}
C {lab_pin.sym} 2020 -170 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2020 -200 0 0 {name=l180 lab=vdd}
C {nfet.sym} 2000 -40 0 0 {name=N46 model=nmos_lvt l=20n nfin=2}
T {2 fins: clock gate, arming latch and rs driver} 2030 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -70 0 0 {name=l181 lab=run}
C {lab_pin.sym} 1980 -40 0 0 {name=l182 lab=hold}
C {lab_pin.sym} 2020 -10 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2020 -40 0 0 {name=l184 lab=vss}
C {pfet.sym} 2000 120 0 0 {name=N47 model=pmos_lvt l=20n nfin=2}
T {2 fins: four clear devices, four stage-2 gates and the latch} 2030 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 90 0 0 {name=l185 lab=rs}
C {lab_pin.sym} 1980 120 0 0 {name=l186 lab=run}
C {lab_pin.sym} 2020 150 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2020 120 0 0 {name=l188 lab=vdd}
C {nfet.sym} 2000 280 0 0 {name=N48 model=nmos_lvt l=20n nfin=2}
T {2 fins: four clear devices, four stage-2 gates and the latch} 2030 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 250 0 0 {name=l189 lab=rs}
C {lab_pin.sym} 1980 280 0 0 {name=l190 lab=run}
C {lab_pin.sym} 2020 310 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2020 280 0 0 {name=l192 lab=vss}
C {pfet.sym} 2000 440 0 0 {name=N49 model=pmos_lvt l=20n nfin=2}
T {2 fins: four set devices} 2030 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 410 0 0 {name=l193 lab=rsb}
C {lab_pin.sym} 1980 440 0 0 {name=l194 lab=rs}
C {lab_pin.sym} 2020 470 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 2020 440 0 0 {name=l196 lab=vdd}
C {nfet.sym} 2000 600 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
T {2 fins: four set devices} 2030 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 570 0 0 {name=l197 lab=rsb}
C {lab_pin.sym} 1980 600 0 0 {name=l198 lab=rs}
C {lab_pin.sym} 2020 630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l200 lab=vss}
T {range extension} 2360 -300 0 0 0.3 0.3 {}
T {mb2 = not(mo3 + not n4)} 2360 -265 0 0 0.2 0.2 {}
C {pfet.sym} 2400 -200 0 0 {name=N51 model=pmos_lvt l=20n nfin=1}
T {1 fin: static ratio bit} 2430 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -230 0 0 {name=l201 lab=n4b}
C {lab_pin.sym} 2380 -200 0 0 {name=l202 lab=n4}
C {lab_pin.sym} 2420 -170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 2420 -200 0 0 {name=l204 lab=vdd}
C {nfet.sym} 2400 -40 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
T {1 fin: static ratio bit} 2430 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -70 0 0 {name=l205 lab=n4b}
C {lab_pin.sym} 2380 -40 0 0 {name=l206 lab=n4}
C {lab_pin.sym} 2420 -10 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2420 -40 0 0 {name=l208 lab=vss}
C {pfet.sym} 2400 120 0 0 {name=N53 model=pmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 2430 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 90 0 0 {name=l209 lab=ex}
C {lab_pin.sym} 2380 120 0 0 {name=l210 lab=mo3}
C {lab_pin.sym} 2420 150 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2420 120 0 0 {name=l212 lab=vdd}
C {pfet.sym} 2400 280 0 0 {name=N54 model=pmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 2430 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 250 0 0 {name=l213 lab=mb2}
C {lab_pin.sym} 2380 280 0 0 {name=l214 lab=n4b}
C {lab_pin.sym} 2420 310 0 0 {name=l215 lab=ex}
C {lab_pin.sym} 2420 280 0 0 {name=l216 lab=vdd}
C {nfet.sym} 2400 440 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 2430 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 410 0 0 {name=l217 lab=mb2}
C {lab_pin.sym} 2380 440 0 0 {name=l218 lab=mo3}
C {lab_pin.sym} 2420 470 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 2420 440 0 0 {name=l220 lab=vss}
C {nfet.sym} 2400 600 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
T {1 fin: an eighth of the clock rate} 2430 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 570 0 0 {name=l221 lab=mb2}
C {lab_pin.sym} 2380 600 0 0 {name=l222 lab=n4b}
C {lab_pin.sym} 2420 630 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l224 lab=vss}
T {feedback arming} 2760 -300 0 0 0.3 0.3 {}
T {set once mo1 falls after a restart} 2760 -265 0 0 0.2 0.2 {}
C {pfet.sym} 2800 -200 0 0 {name=N57 model=pmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2830 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -230 0 0 {name=l225 lab=set_p}
C {lab_pin.sym} 2780 -200 0 0 {name=l226 lab=mob1}
C {lab_pin.sym} 2820 -170 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2820 -200 0 0 {name=l228 lab=vdd}
C {pfet.sym} 2800 -40 0 0 {name=N58 model=pmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2830 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -70 0 0 {name=l229 lab=armed_b}
C {lab_pin.sym} 2780 -40 0 0 {name=l230 lab=armed}
C {lab_pin.sym} 2820 -10 0 0 {name=l231 lab=set_p}
C {lab_pin.sym} 2820 -40 0 0 {name=l232 lab=vdd}
C {nfet.sym} 2800 120 0 0 {name=N59 model=nmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2830 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 90 0 0 {name=l233 lab=armed_b}
C {lab_pin.sym} 2780 120 0 0 {name=l234 lab=mob1}
C {lab_pin.sym} 2820 150 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2820 120 0 0 {name=l236 lab=vss}
C {nfet.sym} 2800 280 0 0 {name=N60 model=nmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2830 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 250 0 0 {name=l237 lab=armed_b}
C {lab_pin.sym} 2780 280 0 0 {name=l238 lab=armed}
C {lab_pin.sym} 2820 310 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2820 280 0 0 {name=l240 lab=vss}
C {pfet.sym} 2800 440 0 0 {name=N61 model=pmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2830 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 410 0 0 {name=l241 lab=clear_p}
C {lab_pin.sym} 2780 440 0 0 {name=l242 lab=rs}
C {lab_pin.sym} 2820 470 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2820 440 0 0 {name=l244 lab=vdd}
C {pfet.sym} 2800 600 0 0 {name=N62 model=pmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2830 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 570 0 0 {name=l245 lab=armed}
C {lab_pin.sym} 2780 600 0 0 {name=l246 lab=armed_b}
C {lab_pin.sym} 2820 630 0 0 {name=l247 lab=clear_p}
C {lab_pin.sym} 2820 600 0 0 {name=l248 lab=vdd}
C {nfet.sym} 2800 760 0 0 {name=N63 model=nmos_lvt l=20n nfin=1}
T {1 fin: clears before the cells set mo1} 2830 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 730 0 0 {name=l249 lab=armed}
C {lab_pin.sym} 2780 760 0 0 {name=l250 lab=rs}
C {lab_pin.sym} 2820 790 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2820 760 0 0 {name=l252 lab=vss}
C {nfet.sym} 2800 920 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
T {1 fin: changes once a restart} 2830 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 890 0 0 {name=l253 lab=armed}
C {lab_pin.sym} 2780 920 0 0 {name=l254 lab=armed_b}
C {lab_pin.sym} 2820 950 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2820 920 0 0 {name=l256 lab=vss}
T {feedback flop} 3160 -300 0 0 0.3 0.3 {}
T {fb = mo1 armed, on the ungated clock} 3160 -265 0 0 0.2 0.2 {}
C {pfet.sym} 3200 -200 0 0 {name=N65 model=pmos_lvt l=20n nfin=2}
T {2 fins: x charges within the low phase} 3230 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -230 0 0 {name=l257 lab=xf_p}
C {lab_pin.sym} 3180 -200 0 0 {name=l258 lab=clk}
C {lab_pin.sym} 3220 -170 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 3220 -200 0 0 {name=l260 lab=vdd}
C {pfet.sym} 3200 -40 0 0 {name=N66 model=pmos_lvt l=20n nfin=2}
T {2 fins: x charges within the low phase} 3230 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -70 0 0 {name=l261 lab=xf}
C {lab_pin.sym} 3180 -40 0 0 {name=l262 lab=mo1}
C {lab_pin.sym} 3220 -10 0 0 {name=l263 lab=xf_p}
C {lab_pin.sym} 3220 -40 0 0 {name=l264 lab=vdd}
C {pfet.sym} 3200 120 0 0 {name=N67 model=pmos_lvt l=20n nfin=2}
T {2 fins: x charges within the low phase} 3230 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 90 0 0 {name=l265 lab=xf}
C {lab_pin.sym} 3180 120 0 0 {name=l266 lab=armed}
C {lab_pin.sym} 3220 150 0 0 {name=l267 lab=xf_p}
C {lab_pin.sym} 3220 120 0 0 {name=l268 lab=vdd}
C {nfet.sym} 3200 280 0 0 {name=N68 model=nmos_lvt l=20n nfin=1}
T {1 fin: x falls a cycle before it is sampled} 3230 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 250 0 0 {name=l269 lab=xf}
C {lab_pin.sym} 3180 280 0 0 {name=l270 lab=mo1}
C {lab_pin.sym} 3220 310 0 0 {name=l271 lab=xf_n}
C {lab_pin.sym} 3220 280 0 0 {name=l272 lab=vss}
C {nfet.sym} 3200 440 0 0 {name=N69 model=nmos_lvt l=20n nfin=1}
T {1 fin: x falls a cycle before it is sampled} 3230 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 410 0 0 {name=l273 lab=xf_n}
C {lab_pin.sym} 3180 440 0 0 {name=l274 lab=armed}
C {lab_pin.sym} 3220 470 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 3220 440 0 0 {name=l276 lab=vss}
C {pfet.sym} 3200 600 0 0 {name=N70 model=pmos_lvt l=20n nfin=2}
T {2 fins: precharge within half a cycle} 3230 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 570 0 0 {name=l277 lab=yf}
C {lab_pin.sym} 3180 600 0 0 {name=l278 lab=clk}
C {lab_pin.sym} 3220 630 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 3220 600 0 0 {name=l280 lab=vdd}
C {nfet.sym} 3200 760 0 0 {name=N71 model=nmos_lvt l=20n nfin=2}
T {2 fins: evaluate early in the high phase} 3230 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 730 0 0 {name=l281 lab=yf}
C {lab_pin.sym} 3180 760 0 0 {name=l282 lab=xf}
C {lab_pin.sym} 3220 790 0 0 {name=l283 lab=yf_e}
C {lab_pin.sym} 3220 760 0 0 {name=l284 lab=vss}
C {nfet.sym} 3200 920 0 0 {name=N72 model=nmos_lvt l=20n nfin=2}
T {2 fins: evaluate early in the high phase} 3230 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 890 0 0 {name=l285 lab=yf_e}
C {lab_pin.sym} 3180 920 0 0 {name=l286 lab=clk}
C {lab_pin.sym} 3220 950 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 3220 920 0 0 {name=l288 lab=vss}
C {pfet.sym} 3200 1080 0 0 {name=N73 model=pmos_lvt l=20n nfin=2}
T {2 fins: the pulse ends within a cycle} 3230 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 1050 0 0 {name=l289 lab=fbq}
C {lab_pin.sym} 3180 1080 0 0 {name=l290 lab=yf}
C {lab_pin.sym} 3220 1110 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 3220 1080 0 0 {name=l292 lab=vdd}
C {nfet.sym} 3200 1240 0 0 {name=N74 model=nmos_lvt l=20n nfin=2}
T {2 fins: the clock edge itself starts fb} 3230 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 1210 0 0 {name=l293 lab=fbq}
C {lab_pin.sym} 3180 1240 0 0 {name=l294 lab=clk}
C {lab_pin.sym} 3220 1270 0 0 {name=l295 lab=fbq_o}
C {lab_pin.sym} 3220 1240 0 0 {name=l296 lab=vss}
C {nfet.sym} 3200 1400 0 0 {name=N75 model=nmos_lvt l=20n nfin=2}
T {2 fins: the clock edge itself starts fb} 3230 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 1370 0 0 {name=l297 lab=fbq_o}
C {lab_pin.sym} 3180 1400 0 0 {name=l298 lab=yf}
C {lab_pin.sym} 3220 1430 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 3220 1400 0 0 {name=l300 lab=vss}
C {pfet.sym} 3200 1560 0 0 {name=N76 model=pmos_lvt l=20n nfin=3}
T {3 fins: 2 fF and the next stage with 20 ps edges} 3230 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 1530 0 0 {name=l301 lab=fb}
C {lab_pin.sym} 3180 1560 0 0 {name=l302 lab=fbq}
C {lab_pin.sym} 3220 1590 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 3220 1560 0 0 {name=l304 lab=vdd}
C {nfet.sym} 3200 1720 0 0 {name=N77 model=nmos_lvt l=20n nfin=3}
T {3 fins: 2 fF and the next stage with 20 ps edges} 3230 1710 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 1690 0 0 {name=l305 lab=fb}
C {lab_pin.sym} 3180 1720 0 0 {name=l306 lab=fbq}
C {lab_pin.sym} 3220 1750 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 3220 1720 0 0 {name=l308 lab=vss}
C {pfet.sym} 3600 0 0 0 {name=N78 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3630 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -30 0 0 {name=l309 lab=delay9}
C {lab_pin.sym} 3580 0 0 0 {name=l310 lab=delay8}
C {lab_pin.sym} 3620 30 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l312 lab=vdd}
C {nfet.sym} 3600 160 0 0 {name=N79 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3630 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 130 0 0 {name=l313 lab=delay9}
C {lab_pin.sym} 3580 160 0 0 {name=l314 lab=delay8}
C {lab_pin.sym} 3620 190 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 3620 160 0 0 {name=l316 lab=vss}
C {pfet.sym} 3600 320 0 0 {name=N80 model=pmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3630 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 290 0 0 {name=l317 lab=delay10}
C {lab_pin.sym} 3580 320 0 0 {name=l318 lab=delay9}
C {lab_pin.sym} 3620 350 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 3620 320 0 0 {name=l320 lab=vdd}
C {nfet.sym} 3600 480 0 0 {name=N81 model=nmos_lvt l=20n nfin=1}
T {1 fin: about 7 ps a stage at tt} 3630 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 450 0 0 {name=l321 lab=delay10}
C {lab_pin.sym} 3580 480 0 0 {name=l322 lab=delay9}
C {lab_pin.sym} 3620 510 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 3620 480 0 0 {name=l324 lab=vss}
