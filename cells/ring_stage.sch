v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=inn}
C {opin.sym} -400 -280 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -260 0 0 {name=p8 lab=outn}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=128}
T {128 fins at 40n: 16x the vbp diode, 2L for flicker} 30 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=128}
T {128 fins at 40n: 16x the vbn diode, 2L for flicker} 430 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=bottom}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=128}
T {128 fins slvt: sets the ring's power and noise} 830 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=top}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=128}
T {128 fins slvt, min L: keeps the ss ring off its speed limit} 1230 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=bottom}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {pfet.sym} 1600 0 0 0 {name=N5 model=pmos_slvt l=20n nfin=128}
T {as N3} 1630 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=top}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
C {nfet.sym} 2000 0 0 0 {name=N6 model=nmos_slvt l=20n nfin=128}
T {as N4} 2030 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=bottom}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_slvt l=20n nfin=32}
T {a quarter of N3: holds outp and outn apart} 30 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=top}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=N8 model=nmos_slvt l=20n nfin=32}
T {a quarter of N4} 430 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=bottom}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
C {pfet.sym} 800 200 0 0 {name=N9 model=pmos_slvt l=20n nfin=32}
T {as N7} 830 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=top}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=N10 model=nmos_slvt l=20n nfin=32}
T {as N8} 1230 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=bottom}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
