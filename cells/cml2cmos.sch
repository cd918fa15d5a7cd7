v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
T {4 fins: light load on the ring} 30 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=first_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
T {3 fins: trip point near mid-supply} 430 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=first_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
T {as N1} 830 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=first_p}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
T {as N2} 1230 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=first_p}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {pfet.sym} 1600 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
T {1 fin: weak cross-coupling} 1630 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=first_n}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=first_p}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
C {nfet.sym} 2000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
T {1 fin: weak cross-coupling} 2030 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=first_n}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=first_p}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
T {as N5} 30 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=first_p}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=first_n}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
T {as N6} 430 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=first_p}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=first_n}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
C {pfet.sym} 800 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=12}
T {12 fins: drives the divider and corrector} 830 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=first_n}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=10}
T {10 fins: rise matches fall} 1230 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=first_n}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
C {pfet.sym} 1600 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=12}
T {as N9} 1630 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=first_p}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vdd}
C {nfet.sym} 2000 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=10}
T {as N10} 2030 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=first_p}
C {lab_pin.sym} 2020 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vss}
C {pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=3}
T {3 fins: pulls the edges into line} 30 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
T {3 fins: pulls the edges into line} 430 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
C {pfet.sym} 800 400 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
T {as N13} 830 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 820 430 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=vdd}
C {nfet.sym} 1200 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
T {as N14} 1230 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vss}
