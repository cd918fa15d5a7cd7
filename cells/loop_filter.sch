v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -260 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 300 0 1 {name=p2 lab=vss}
C {iopin.sym} 1900 -100 0 0 {name=p3 lab=vctrl}
C {iopin.sym} 760 60 0 1 {name=p4 lab=c1}
C {iopin.sym} 760 -400 0 1 {name=p5 lab=vmid}
C {ipin.sym} -160 -250 0 0 {name=p6 lab=hold}
C {ipin.sym} 340 -250 0 0 {name=p7 lab=fll_en}
C {pfet.sym} 0 -300 2 1 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 50 -300 0 1 {name=l8 lab=vdd}
C {nfet.sym} 0 -200 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 50 -200 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 100 -250 0 1 {name=l10 lab=hold_b}
C {pfet.sym} 500 -300 2 1 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 550 -300 0 1 {name=l11 lab=vdd}
C {nfet.sym} 500 -200 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 550 -200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 600 -250 0 1 {name=l13 lab=fll_en_b}
C {nfet.sym} 900 -300 0 0 {name=N5 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 950 -300 0 1 {name=l14 lab=vss}
C {pfet.sym} 1120 -300 0 1 {name=N6 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1070 -300 0 0 {name=l15 lab=vdd}
C {nfet.sym} 1500 -300 0 0 {name=N7 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1550 -300 0 1 {name=l16 lab=vss}
C {pfet.sym} 1720 -300 0 1 {name=N8 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1670 -300 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 1140 -300 0 1 {name=l19 lab=hold_b}
C {lab_pin.sym} 1480 -300 0 0 {name=l20 lab=hold}
C {lab_pin.sym} 1740 -300 0 1 {name=l21 lab=hold_b}
C {res.sym} 1150 -100 1 0 {name=R1 value=9k}
C {cap.sym} 1010 200 0 0 {name=C1 value=22p}
C {cap.sym} 1610 200 0 0 {name=C2 value=0.9p}
C {nfet.sym} 1230 60 0 0 {name=N9 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1280 60 0 1 {name=l22 lab=vss}
C {pfet.sym} 1450 60 0 1 {name=N10 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1400 60 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1210 60 0 0 {name=l24 lab=fll_en}
C {lab_pin.sym} 1470 60 0 1 {name=l25 lab=fll_en_b}
T {2 fins: local logic load} 110 -315 0 0 0.15 0.15 {}
T {2 fins: local logic load} 110 -215 0 0 0.15 0.15 {}
T {2 fins: local logic load} 610 -315 0 0 0.15 0.15 {}
T {2 fins: local logic load} 610 -215 0 0 0.15 0.15 {}
T {64 fins: C1 settles} 770 -230 0 0 0.15 0.15 {}
T {in 50 ns} 770 -210 0 0 0.15 0.15 {}
T {as N5} 1160 -230 0 0 0.15 0.15 {}
T {8 fins: C2 settles} 1370 -230 0 0 0.15 0.15 {}
T {with C1} 1370 -210 0 0 0.15 0.15 {}
T {as N7} 1760 -230 0 0 0.15 0.15 {}
T {zero at 0.8 MHz} 1100 -145 0 0 0.15 0.15 {}
T {C1/C2 = 24} 1040 215 0 0 0.15 0.15 {}
T {pole at 20 MHz} 1640 215 0 0 0.15 0.15 {}
T {8 fins: 0.7 kOhm against 9 kOhm} 1090 140 0 0 0.15 0.15 {}
T {as N9} 1510 140 0 0 0.15 0.15 {}
N -260 -460 20 -460 {}
N 20 -460 520 -460 {}
N 20 -300 50 -300 {}
N 20 -200 50 -200 {}
N 20 -270 20 -250 {}
N 20 -250 20 -230 {}
N -20 -300 -40 -300 {}
N -40 -300 -40 -250 {}
N -40 -250 -40 -200 {}
N -40 -200 -20 -200 {}
N 20 -330 20 -460 {}
N 20 -170 20 300 {}
N -160 -250 -40 -250 {}
N 20 -250 100 -250 {}
N 520 -300 550 -300 {}
N 520 -200 550 -200 {}
N 520 -270 520 -250 {}
N 520 -250 520 -230 {}
N 480 -300 460 -300 {}
N 460 -300 460 -250 {}
N 460 -250 460 -200 {}
N 460 -200 480 -200 {}
N 520 -330 520 -460 {}
N 520 -170 520 300 {}
N 340 -250 460 -250 {}
N 520 -250 600 -250 {}
N 920 -300 950 -300 {}
N 1100 -300 1070 -300 {}
N 920 -330 920 -360 {}
N 920 -360 1010 -360 {}
N 1010 -360 1100 -360 {}
N 1100 -360 1100 -330 {}
N 920 -270 920 -240 {}
N 920 -240 1010 -240 {}
N 1010 -240 1100 -240 {}
N 1100 -240 1100 -270 {}
N 1520 -300 1550 -300 {}
N 1700 -300 1670 -300 {}
N 1520 -330 1520 -360 {}
N 1520 -360 1610 -360 {}
N 1610 -360 1700 -360 {}
N 1700 -360 1700 -330 {}
N 1520 -270 1520 -240 {}
N 1520 -240 1610 -240 {}
N 1610 -240 1700 -240 {}
N 1700 -240 1700 -270 {}
N 760 -400 1010 -400 {}
N 1010 -400 1610 -400 {}
N 1010 -360 1010 -400 {}
N 1610 -360 1610 -400 {}
N 1010 -240 1010 -100 {}
N 1010 -100 1010 60 {}
N 1010 60 1010 120 {}
N 1010 120 1010 170 {}
N 1610 -240 1610 -100 {}
N 1610 -100 1610 170 {}
N 760 60 1010 60 {}
N 1010 -100 1120 -100 {}
N 1180 -100 1340 -100 {}
N 1340 -100 1610 -100 {}
N 1610 -100 1900 -100 {}
N 1010 230 1010 300 {}
N 1610 230 1610 300 {}
N 1250 60 1280 60 {}
N 1430 60 1400 60 {}
N 1250 30 1250 0 {}
N 1250 0 1340 0 {}
N 1340 0 1430 0 {}
N 1430 0 1430 30 {}
N 1250 90 1250 120 {}
N 1250 120 1430 120 {}
N 1430 120 1430 90 {}
N 1340 0 1340 -100 {}
N 1010 120 1250 120 {}
N -260 300 20 300 {}
N 20 300 520 300 {}
N 520 300 1010 300 {}
N 1010 300 1610 300 {}
