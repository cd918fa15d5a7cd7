v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -400 -350 0 0 {name=p7 lab=c1}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=fll_en}
C {res.sym} 0 0 0 0 {name=R1 value=9k}
T {zero at 0.8 MHz} 30 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=c1}
C {cap.sym} 300 0 0 0 {name=C1 value=22p}
T {C1/C2 = 24} 330 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
C {cap.sym} 600 0 0 0 {name=C2 value=0.9p}
T {pole at 20 MHz} 630 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
C {pfet.sym} 900 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 930 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l7 lab=hold_b}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=hold}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1230 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=hold_b}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=hold}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
C {pfet.sym} 1500 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 1530 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=fll_en_b}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=fll_en}
C {lab_pin.sym} 1520 30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l18 lab=vdd}
C {nfet.sym} 0 240 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 30 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 210 0 0 {name=l19 lab=fll_en_b}
C {lab_pin.sym} -20 240 0 0 {name=l20 lab=fll_en}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l22 lab=vss}
C {nfet.sym} 300 240 0 0 {name=N5 model=nmos_slvt l=20n nfin=64}
T {64 fins: C1 settles in 50 ns} 330 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 210 0 0 {name=l23 lab=vmid}
C {lab_pin.sym} 280 240 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 320 270 0 0 {name=l25 lab=c1}
C {lab_pin.sym} 320 240 0 0 {name=l26 lab=vss}
C {pfet.sym} 600 240 0 0 {name=N6 model=pmos_slvt l=20n nfin=64}
T {64 fins: C1 settles in 50 ns} 630 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 210 0 0 {name=l27 lab=vmid}
C {lab_pin.sym} 580 240 0 0 {name=l28 lab=hold_b}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=c1}
C {lab_pin.sym} 620 240 0 0 {name=l30 lab=vdd}
C {nfet.sym} 900 240 0 0 {name=N7 model=nmos_slvt l=20n nfin=8}
T {8 fins: C2 settles with C1} 930 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 210 0 0 {name=l31 lab=vmid}
C {lab_pin.sym} 880 240 0 0 {name=l32 lab=hold}
C {lab_pin.sym} 920 270 0 0 {name=l33 lab=vctrl}
C {lab_pin.sym} 920 240 0 0 {name=l34 lab=vss}
C {pfet.sym} 1200 240 0 0 {name=N8 model=pmos_slvt l=20n nfin=8}
T {8 fins: C2 settles with C1} 1230 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 210 0 0 {name=l35 lab=vmid}
C {lab_pin.sym} 1180 240 0 0 {name=l36 lab=hold_b}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 1220 240 0 0 {name=l38 lab=vdd}
C {nfet.sym} 1500 240 0 0 {name=N9 model=nmos_slvt l=20n nfin=8}
T {8 fins: 0.7 kOhm against 9 kOhm} 1530 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 210 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 1480 240 0 0 {name=l40 lab=fll_en}
C {lab_pin.sym} 1520 270 0 0 {name=l41 lab=c1}
C {lab_pin.sym} 1520 240 0 0 {name=l42 lab=vss}
C {pfet.sym} 0 480 0 0 {name=N10 model=pmos_slvt l=20n nfin=8}
T {8 fins: 0.7 kOhm against 9 kOhm} 30 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 450 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} -20 480 0 0 {name=l44 lab=fll_en_b}
C {lab_pin.sym} 20 510 0 0 {name=l45 lab=c1}
C {lab_pin.sym} 20 480 0 0 {name=l46 lab=vdd}
