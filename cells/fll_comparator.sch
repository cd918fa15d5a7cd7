v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ifb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ref_gate}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=fb_gate}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=en}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=rst}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vmid}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vctrl}
C {opin.sym} -400 -200 0 0 {name=p11 lab=out}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference current turned into a sink} 90 -10 0 0 0.15 0.15 {}
C {nfet.sym} 420 0 0 0 {name=N2 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=ifb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {nfet.sym} 840 0 0 0 {name=N3 model=nmos_lvt l=60n nfin=32}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=pull_down}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ifb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {eight times the mirror: balances at the mirror's bias} 930 -10 0 0 0.15 0.15 {}
C {nfet.sym} 1260 0 0 0 {name=N4 model=nmos_lvt l=60n nfin=32}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=cascode_n}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=pull_down}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {cascodes raise the gain to hold the error near zero} 1350 -10 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N5 model=pmos_lvt l=60n nfin=64}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=cascode_p}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=pull_up}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {pfet.sym} 420 200 0 0 {name=N6 model=pmos_lvt l=60n nfin=64}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=pull_up}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=load}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=vdd}
T {eight times the reference converter's output} 510 190 0 0 0.15 0.15 {}
C {cap.sym} 840 200 0 0 {name=C1 value=300f}
C {lab_pin.sym} 840 170 0 1 {name=l25 lab=out}
C {lab_pin.sym} 840 230 0 1 {name=l26 lab=ifb}
T {integrating capacitor: sets the FLL time constant} 930 190 0 0 0.15 0.15 {}
C {pfet.sym} 1260 200 0 0 {name=N7 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1280 170 0 1 {name=l27 lab=cascode_n}
C {lab_pin.sym} 1240 200 0 0 {name=l28 lab=load}
C {lab_pin.sym} 1280 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1280 200 0 1 {name=l30 lab=vdd}
T {cascode bias, 5 uA} 1350 190 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=N8 model=nmos_lvt l=150n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l31 lab=cascode_n}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=cascode_n}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=vss}
T {long diode: 0.1 V above the input} 90 390 0 0 0.15 0.15 {}
C {nfet.sym} 420 400 0 0 {name=N9 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 440 370 0 1 {name=l35 lab=cascode_p}
C {lab_pin.sym} 400 400 0 0 {name=l36 lab=iref}
C {lab_pin.sym} 440 430 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 440 400 0 1 {name=l38 lab=vss}
T {cascode bias, 2.5 uA} 510 390 0 0 0.15 0.15 {}
C {pfet.sym} 840 400 0 0 {name=N10 model=pmos_lvt l=150n nfin=1}
C {lab_pin.sym} 860 370 0 1 {name=l39 lab=cascode_p}
C {lab_pin.sym} 820 400 0 0 {name=l40 lab=cascode_p}
C {lab_pin.sym} 860 430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 860 400 0 1 {name=l42 lab=vdd}
T {long diode: 0.1 V below the load gate} 930 390 0 0 0.15 0.15 {}
C {res.sym} 1260 400 0 0 {name=R1 value=100k}
C {lab_pin.sym} 1260 370 0 1 {name=l43 lab=ref_gate}
C {lab_pin.sym} 1260 430 0 1 {name=l44 lab=load}
T {filters the ripple of the reference gate} 1350 390 0 0 0.15 0.15 {}
C {cap.sym} 0 600 0 0 {name=C2 value=400f}
C {lab_pin.sym} 0 570 0 1 {name=l45 lab=load}
C {lab_pin.sym} 0 630 0 1 {name=l46 lab=vdd}
C {res.sym} 420 600 0 0 {name=R2 value=100k}
C {lab_pin.sym} 420 570 0 1 {name=l47 lab=fb_gate}
C {lab_pin.sym} 420 630 0 1 {name=l48 lab=dummy}
T {same load on the feedback gate keeps the converters equal} 510 590 0 0 0.15 0.15 {}
C {cap.sym} 840 600 0 0 {name=C3 value=400f}
C {lab_pin.sym} 840 570 0 1 {name=l49 lab=dummy}
C {lab_pin.sym} 840 630 0 1 {name=l50 lab=vdd}
C {pfet.sym} 1260 600 0 0 {name=N11 model=pmos_lvt l=60n nfin=16}
C {lab_pin.sym} 1280 570 0 1 {name=l51 lab=replica}
C {lab_pin.sym} 1240 600 0 0 {name=l52 lab=load}
C {lab_pin.sym} 1280 630 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1280 600 0 1 {name=l54 lab=vdd}
T {quarter-size replica of the output stage} 1350 590 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=N12 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 20 770 0 1 {name=l55 lab=replica}
C {lab_pin.sym} -20 800 0 0 {name=l56 lab=replica}
C {lab_pin.sym} 20 830 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l58 lab=vss}
C {nfet.sym} 420 800 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 770 0 1 {name=l59 lab=ifb}
C {lab_pin.sym} 400 800 0 0 {name=l60 lab=rst}
C {lab_pin.sym} 440 830 0 1 {name=l61 lab=replica}
C {lab_pin.sym} 440 800 0 1 {name=l62 lab=vss}
T {4 fins: moves the charge of C1 within one cycle} 510 790 0 0 0.15 0.15 {}
C {pfet.sym} 840 800 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 770 0 1 {name=l63 lab=ifb}
C {lab_pin.sym} 820 800 0 0 {name=l64 lab=rstb}
C {lab_pin.sym} 860 830 0 1 {name=l65 lab=replica}
C {lab_pin.sym} 860 800 0 1 {name=l66 lab=vdd}
C {nfet.sym} 1260 800 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 770 0 1 {name=l67 lab=out}
C {lab_pin.sym} 1240 800 0 0 {name=l68 lab=rst}
C {lab_pin.sym} 1280 830 0 1 {name=l69 lab=vmid}
C {lab_pin.sym} 1280 800 0 1 {name=l70 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=N16 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 970 0 1 {name=l71 lab=out}
C {lab_pin.sym} -20 1000 0 0 {name=l72 lab=rstb}
C {lab_pin.sym} 20 1030 0 1 {name=l73 lab=vmid}
C {lab_pin.sym} 20 1000 0 1 {name=l74 lab=vdd}
C {nfet.sym} 420 1000 0 0 {name=N17 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 440 970 0 1 {name=l75 lab=out}
C {lab_pin.sym} 400 1000 0 0 {name=l76 lab=en}
C {lab_pin.sym} 440 1030 0 1 {name=l77 lab=vctrl}
C {lab_pin.sym} 440 1000 0 1 {name=l78 lab=vss}
T {12 fins: under 30 mV while slewing the filter} 510 990 0 0 0.15 0.15 {}
C {pfet.sym} 840 1000 0 0 {name=N18 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 860 970 0 1 {name=l79 lab=out}
C {lab_pin.sym} 820 1000 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 860 1030 0 1 {name=l81 lab=vctrl}
C {lab_pin.sym} 860 1000 0 1 {name=l82 lab=vdd}
C {pfet.sym} 1260 1000 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 970 0 1 {name=l83 lab=rstb}
C {lab_pin.sym} 1240 1000 0 0 {name=l84 lab=rst}
C {lab_pin.sym} 1280 1030 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1280 1000 0 1 {name=l86 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l87 lab=rstb}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=rst}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l90 lab=vss}
C {pfet.sym} 420 1200 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1170 0 1 {name=l91 lab=enb}
C {lab_pin.sym} 400 1200 0 0 {name=l92 lab=en}
C {lab_pin.sym} 440 1230 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 440 1200 0 1 {name=l94 lab=vdd}
C {nfet.sym} 840 1200 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1170 0 1 {name=l95 lab=enb}
C {lab_pin.sym} 820 1200 0 0 {name=l96 lab=en}
C {lab_pin.sym} 860 1230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l98 lab=vss}
