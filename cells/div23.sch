v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=p}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=m}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=rst}
C {opin.sym} -300 -280 0 0 {name=p7 lab=fo}
C {opin.sym} -300 -260 0 0 {name=p8 lab=mo}
C {opin.sym} -300 -240 0 0 {name=p9 lab=mob}
T {count flop input} -40 -300 0 0 0.3 0.3 {}
T {x = not(q + mo p)} -40 -265 0 0 0.2 0.2 {}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_slvt l=20n nfin=2}
T {2 fins: three in series charge x in half a cycle} 30 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=pu1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {pfet.sym} 0 -40 0 0 {name=N2 model=pmos_slvt l=20n nfin=2}
T {2 fins: three in series charge x in half a cycle} 30 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=pu2}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=mo}
C {lab_pin.sym} 20 -10 0 0 {name=l7 lab=pu1}
C {lab_pin.sym} 20 -40 0 0 {name=l8 lab=vdd}
C {pfet.sym} 0 120 0 0 {name=N3 model=pmos_slvt l=20n nfin=2}
T {2 fins: matches the parallel device} 30 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=pu2}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=p}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=pu1}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=vdd}
C {pfet.sym} 0 280 0 0 {name=N4 model=pmos_slvt l=20n nfin=2}
T {2 fins: in series with the data devices, next to x} 30 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 250 0 0 {name=l13 lab=xq}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 310 0 0 {name=l15 lab=pu2}
C {lab_pin.sym} 20 280 0 0 {name=l16 lab=vdd}
C {nfet.sym} 0 440 0 0 {name=N5 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 30 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 410 0 0 {name=l17 lab=xq}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=q}
C {lab_pin.sym} 20 470 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l20 lab=vss}
C {nfet.sym} 0 600 0 0 {name=N6 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 30 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=xq}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=mo}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=pd1}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
C {nfet.sym} 0 760 0 0 {name=N7 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 30 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 730 0 0 {name=l25 lab=pd1}
C {lab_pin.sym} -20 760 0 0 {name=l26 lab=p}
C {lab_pin.sym} 20 790 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 760 0 0 {name=l28 lab=vss}
T {count flop output q} 360 -300 0 0 0.3 0.3 {}
C {pfet.sym} 400 -200 0 0 {name=N8 model=pmos_slvt l=20n nfin=2}
T {2 fins: precharge within half a cycle} 430 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -230 0 0 {name=l29 lab=yq}
C {lab_pin.sym} 380 -200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 420 -170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l32 lab=vdd}
C {nfet.sym} 400 -40 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
T {2 fins: evaluate early in the high phase} 430 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -70 0 0 {name=l33 lab=yq}
C {lab_pin.sym} 380 -40 0 0 {name=l34 lab=xq}
C {lab_pin.sym} 420 -10 0 0 {name=l35 lab=cq_e}
C {lab_pin.sym} 420 -40 0 0 {name=l36 lab=vss}
C {nfet.sym} 400 280 0 0 {name=N11 model=nmos_slvt l=20n nfin=2}
T {2 fins: evaluate early in the high phase} 430 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 250 0 0 {name=l41 lab=cq_e}
C {lab_pin.sym} 380 280 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 420 310 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 280 0 0 {name=l44 lab=vss}
C {pfet.sym} 400 440 0 0 {name=N12 model=pmos_slvt l=20n nfin=2}
T {2 fins: output rise sets the loop delay} 430 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 410 0 0 {name=l45 lab=q}
C {lab_pin.sym} 380 440 0 0 {name=l46 lab=yq}
C {lab_pin.sym} 420 470 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 420 440 0 0 {name=l48 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=N13 model=nmos_slvt l=20n nfin=2}
T {2 fins: output fall sets the loop delay} 430 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=q}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 420 630 0 0 {name=l51 lab=cq_o}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vss}
C {nfet.sym} 400 760 0 0 {name=N14 model=nmos_slvt l=20n nfin=2}
T {2 fins: output fall sets the loop delay} 430 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 730 0 0 {name=l53 lab=cq_o}
C {lab_pin.sym} 380 760 0 0 {name=l54 lab=yq}
C {lab_pin.sym} 420 790 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 760 0 0 {name=l56 lab=vss}
C {nfet.sym} 400 920 0 0 {name=N15 model=nmos_slvt l=20n nfin=1}
T {1 fin: clears the output while every clock is held low} 430 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 890 0 0 {name=l57 lab=q}
C {lab_pin.sym} 380 920 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 420 950 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l60 lab=vss}
T {modulus flop input} 760 -300 0 0 0.3 0.3 {}
T {x = not(q m)} 760 -265 0 0 0.2 0.2 {}
C {pfet.sym} 800 -200 0 0 {name=N16 model=pmos_slvt l=20n nfin=1}
T {1 fin: two in series charge x in half a cycle} 830 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 0 {name=l61 lab=pm1}
C {lab_pin.sym} 780 -200 0 0 {name=l62 lab=q}
C {lab_pin.sym} 820 -170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l64 lab=vdd}
C {pfet.sym} 800 -40 0 0 {name=N17 model=pmos_slvt l=20n nfin=1}
T {1 fin: two in series charge x in half a cycle} 830 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -70 0 0 {name=l65 lab=pm1}
C {lab_pin.sym} 780 -40 0 0 {name=l66 lab=m}
C {lab_pin.sym} 820 -10 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 820 -40 0 0 {name=l68 lab=vdd}
C {pfet.sym} 800 120 0 0 {name=N18 model=pmos_slvt l=20n nfin=1}
T {1 fin: in series with the data devices, next to x} 830 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 90 0 0 {name=l69 lab=xm}
C {lab_pin.sym} 780 120 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 820 150 0 0 {name=l71 lab=pm1}
C {lab_pin.sym} 820 120 0 0 {name=l72 lab=vdd}
C {nfet.sym} 800 280 0 0 {name=N19 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 830 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 250 0 0 {name=l73 lab=xm}
C {lab_pin.sym} 780 280 0 0 {name=l74 lab=q}
C {lab_pin.sym} 820 310 0 0 {name=l75 lab=pm2}
C {lab_pin.sym} 820 280 0 0 {name=l76 lab=vss}
C {nfet.sym} 800 440 0 0 {name=N20 model=nmos_slvt l=20n nfin=1}
T {1 fin: discharge runs a whole cycle} 830 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 410 0 0 {name=l77 lab=pm2}
C {lab_pin.sym} 780 440 0 0 {name=l78 lab=m}
C {lab_pin.sym} 820 470 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 440 0 0 {name=l80 lab=vss}
T {modulus flop output mob} 1160 -300 0 0 0.3 0.3 {}
C {pfet.sym} 1200 -200 0 0 {name=N21 model=pmos_slvt l=20n nfin=2}
T {2 fins: precharge within half a cycle} 1230 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l81 lab=ymo}
C {lab_pin.sym} 1180 -200 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 1220 -170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1200 -40 0 0 {name=N22 model=nmos_slvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1230 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -70 0 0 {name=l85 lab=ymo}
C {lab_pin.sym} 1180 -40 0 0 {name=l86 lab=xm}
C {lab_pin.sym} 1220 -10 0 0 {name=l87 lab=cm_e}
C {lab_pin.sym} 1220 -40 0 0 {name=l88 lab=vss}
C {nfet.sym} 1200 280 0 0 {name=N24 model=nmos_slvt l=20n nfin=2}
T {2 fins: y falls before the output stage pulls down} 1230 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 250 0 0 {name=l93 lab=cm_e}
C {lab_pin.sym} 1180 280 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 1220 310 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 280 0 0 {name=l96 lab=vss}
C {pfet.sym} 1200 440 0 0 {name=N25 model=pmos_slvt l=20n nfin=2}
T {2 fins: modulus reaches the count flop within a cycle} 1230 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 410 0 0 {name=l97 lab=mob}
C {lab_pin.sym} 1180 440 0 0 {name=l98 lab=ymo}
C {lab_pin.sym} 1220 470 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 440 0 0 {name=l100 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=N26 model=nmos_slvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 1230 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l101 lab=mob}
C {lab_pin.sym} 1180 600 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 1220 630 0 0 {name=l103 lab=cm_o}
C {lab_pin.sym} 1220 600 0 0 {name=l104 lab=vss}
C {nfet.sym} 1200 760 0 0 {name=N27 model=nmos_slvt l=20n nfin=1}
T {1 fin: a held high output dips less at each edge} 1230 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 730 0 0 {name=l105 lab=cm_o}
C {lab_pin.sym} 1180 760 0 0 {name=l106 lab=ymo}
C {lab_pin.sym} 1220 790 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 760 0 0 {name=l108 lab=vss}
C {nfet.sym} 1200 920 0 0 {name=N28 model=nmos_slvt l=20n nfin=1}
T {1 fin: clears the output while every clock is held low} 1230 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 890 0 0 {name=l109 lab=mob}
C {lab_pin.sym} 1180 920 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 1220 950 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 920 0 0 {name=l112 lab=vss}
T {buffers} 1560 -300 0 0 0.3 0.3 {}
C {pfet.sym} 1600 -200 0 0 {name=N29 model=pmos_slvt l=20n nfin=1}
T {1 fin: drives the count flop and the cell before} 1630 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -230 0 0 {name=l113 lab=mo}
C {lab_pin.sym} 1580 -200 0 0 {name=l114 lab=mob}
C {lab_pin.sym} 1620 -170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l116 lab=vdd}
C {nfet.sym} 1600 -40 0 0 {name=N30 model=nmos_slvt l=20n nfin=1}
T {1 fin: drives the count flop and the cell before} 1630 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -70 0 0 {name=l117 lab=mo}
C {lab_pin.sym} 1580 -40 0 0 {name=l118 lab=mob}
C {lab_pin.sym} 1620 -10 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 -40 0 0 {name=l120 lab=vss}
C {pfet.sym} 1600 120 0 0 {name=N31 model=pmos_slvt l=20n nfin=1}
T {1 fin: first stage of the clock buffer} 1630 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 90 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 1580 120 0 0 {name=l122 lab=q}
C {lab_pin.sym} 1620 150 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1620 120 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1600 280 0 0 {name=N32 model=nmos_slvt l=20n nfin=1}
T {1 fin: first stage of the clock buffer} 1630 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 250 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 1580 280 0 0 {name=l126 lab=q}
C {lab_pin.sym} 1620 310 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1620 280 0 0 {name=l128 lab=vss}
C {pfet.sym} 1600 440 0 0 {name=N33 model=pmos_slvt l=20n nfin=2}
T {2 fins: clocks two flops of the next cell} 1630 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 410 0 0 {name=l129 lab=fo}
C {lab_pin.sym} 1580 440 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 1620 470 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 440 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1600 600 0 0 {name=N34 model=nmos_slvt l=20n nfin=2}
T {2 fins: clocks two flops of the next cell} 1630 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l133 lab=fo}
C {lab_pin.sym} 1580 600 0 0 {name=l134 lab=qb}
C {lab_pin.sym} 1620 630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l136 lab=vss}
