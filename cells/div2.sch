v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=rst}
C {opin.sym} -400 -320 0 0 {name=p5 lab=q}
C {opin.sym} -400 -300 0 0 {name=p6 lab=qb}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {minimum: 250 MHz clock} 90 -10 0 0 0.15 0.15 {}
C {nfet.sym} 420 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 840 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=clki}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 1260 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=clki}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=qb}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=master}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {pfet.sym} 420 200 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=qb}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=clki}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=master}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=vdd}
C {pfet.sym} 840 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 170 0 1 {name=l25 lab=master_out_stack}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=master}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=vdd}
T {reset forces q low} 930 190 0 0 0.15 0.15 {}
C {pfet.sym} 1260 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 170 0 1 {name=l29 lab=master_out}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=master_out_stack}
C {lab_pin.sym} 1280 200 0 1 {name=l32 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=master_out}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=master}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
C {nfet.sym} 420 400 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 370 0 1 {name=l37 lab=master_out}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 440 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=vss}
C {pfet.sym} 840 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 370 0 1 {name=l41 lab=master_hold}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=master_out}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=vdd}
C {nfet.sym} 1260 400 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 370 0 1 {name=l45 lab=master_hold}
C {lab_pin.sym} 1240 400 0 0 {name=l46 lab=master_out}
C {lab_pin.sym} 1280 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=vss}
C {nfet.sym} 0 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=master_hold}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clki}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=master}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
C {pfet.sym} 420 600 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 570 0 1 {name=l53 lab=master_hold}
C {lab_pin.sym} 400 600 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 440 630 0 1 {name=l55 lab=master}
C {lab_pin.sym} 440 600 0 1 {name=l56 lab=vdd}
C {nfet.sym} 840 600 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 570 0 1 {name=l57 lab=master_out}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=clki}
C {lab_pin.sym} 860 630 0 1 {name=l59 lab=slave}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=vss}
C {pfet.sym} 1260 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 570 0 1 {name=l61 lab=master_out}
C {lab_pin.sym} 1240 600 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1280 630 0 1 {name=l63 lab=slave}
C {lab_pin.sym} 1280 600 0 1 {name=l64 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=q_stack}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=slave}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
C {pfet.sym} 420 800 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 770 0 1 {name=l69 lab=q}
C {lab_pin.sym} 400 800 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 440 830 0 1 {name=l71 lab=q_stack}
C {lab_pin.sym} 440 800 0 1 {name=l72 lab=vdd}
C {nfet.sym} 840 800 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 770 0 1 {name=l73 lab=q}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=slave}
C {lab_pin.sym} 860 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l76 lab=vss}
C {nfet.sym} 1260 800 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 770 0 1 {name=l77 lab=q}
C {lab_pin.sym} 1240 800 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 1280 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1280 800 0 1 {name=l80 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=slave_hold}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=q}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vdd}
C {nfet.sym} 420 1000 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 970 0 1 {name=l85 lab=slave_hold}
C {lab_pin.sym} 400 1000 0 0 {name=l86 lab=q}
C {lab_pin.sym} 440 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 440 1000 0 1 {name=l88 lab=vss}
C {nfet.sym} 840 1000 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 970 0 1 {name=l89 lab=slave_hold}
C {lab_pin.sym} 820 1000 0 0 {name=l90 lab=clkb}
C {lab_pin.sym} 860 1030 0 1 {name=l91 lab=slave}
C {lab_pin.sym} 860 1000 0 1 {name=l92 lab=vss}
C {pfet.sym} 1260 1000 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 970 0 1 {name=l93 lab=slave_hold}
C {lab_pin.sym} 1240 1000 0 0 {name=l94 lab=clki}
C {lab_pin.sym} 1280 1030 0 1 {name=l95 lab=slave}
C {lab_pin.sym} 1280 1000 0 1 {name=l96 lab=vdd}
C {pfet.sym} 0 1200 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=qb}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vdd}
T {2 fins: drives the phase generator} 90 1190 0 0 0.15 0.15 {}
C {nfet.sym} 420 1200 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1170 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 400 1200 0 0 {name=l102 lab=q}
C {lab_pin.sym} 440 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l104 lab=vss}
