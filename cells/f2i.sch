v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=phi1}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=phi1b}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=phi2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=phi2b}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vbias}
C {opin.sym} -400 -260 0 0 {name=p8 lab=iout}
C {opin.sym} -400 -240 0 0 {name=p9 lab=gate}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=hold}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=phi1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=top}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {4 fins: Cs settles in 10 time constants} 90 -10 0 0 0.15 0.15 {}
C {pfet.sym} 420 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=phi1b}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=top}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
C {nfet.sym} 840 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=top}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=phi2}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {pfet.sym} 1260 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=top}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=phi2b}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {cap.sym} 0 200 0 0 {name=C1 value=400f}
C {lab_pin.sym} 0 170 0 1 {name=l17 lab=top}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=vss}
T {switched capacitor: 10 uA at 125 MHz and 0.2 V} 90 190 0 0 0.15 0.15 {}
C {cap.sym} 420 200 0 0 {name=C2 value=2p}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 420 230 0 1 {name=l20 lab=vss}
T {bypass: ripple under 20 mV} 510 190 0 0 0.15 0.15 {}
C {pfet.sym} 840 200 0 0 {name=N5 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 860 170 0 1 {name=l21 lab=hold}
C {lab_pin.sym} 820 200 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 860 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=l24 lab=vdd}
T {8 fins, 60 nm: 10 uA at 0.35 V with room to 20} 930 190 0 0 0.15 0.15 {}
C {pfet.sym} 1260 200 0 0 {name=N6 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1280 170 0 1 {name=l25 lab=iout}
C {lab_pin.sym} 1240 200 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 1280 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1280 200 0 1 {name=l28 lab=vdd}
T {output copy, same size} 1350 190 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=vdd}
T {op-amp tail, 10 uA} 90 390 0 0 0.15 0.15 {}
C {pfet.sym} 420 400 0 0 {name=N8 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 440 370 0 1 {name=l33 lab=load}
C {lab_pin.sym} 400 400 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 440 430 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 440 400 0 1 {name=l36 lab=vdd}
T {pmos pair for a 0.2 V input} 510 390 0 0 0.15 0.15 {}
C {pfet.sym} 840 400 0 0 {name=N9 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 860 370 0 1 {name=l37 lab=gate}
C {lab_pin.sym} 820 400 0 0 {name=l38 lab=vbias}
C {lab_pin.sym} 860 430 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 860 400 0 1 {name=l40 lab=vdd}
C {nfet.sym} 1260 400 0 0 {name=N10 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1280 370 0 1 {name=l41 lab=load}
C {lab_pin.sym} 1240 400 0 0 {name=l42 lab=load}
C {lab_pin.sym} 1280 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1280 400 0 1 {name=l44 lab=vss}
T {mirror load} 1350 390 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N11 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=gate}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=load}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vss}
C {res.sym} 420 600 0 0 {name=R1 value=60k}
C {lab_pin.sym} 420 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l50 lab=nbias}
T {sets 5 uA of bias} 510 590 0 0 0.15 0.15 {}
C {nfet.sym} 840 600 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 570 0 1 {name=l51 lab=nbias}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 860 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l54 lab=vss}
C {nfet.sym} 1260 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 570 0 1 {name=l55 lab=pbias}
C {lab_pin.sym} 1240 600 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 1280 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l58 lab=vss}
C {pfet.sym} 0 800 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l59 lab=pbias}
C {lab_pin.sym} -20 800 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 20 830 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l62 lab=vdd}
