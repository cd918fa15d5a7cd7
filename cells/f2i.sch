v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 300 0 0 {name=p2 lab=vss}
C {ipin.sym} -540 -60 0 0 {name=p3 lab=phi1}
C {ipin.sym} -280 -60 2 0 {name=p4 lab=phi1b}
C {ipin.sym} -540 150 0 0 {name=p5 lab=phi2}
C {ipin.sym} -280 150 2 0 {name=p6 lab=phi2b}
C {ipin.sym} 340 20 2 0 {name=p7 lab=vbias}
C {opin.sym} 800 -100 0 0 {name=p8 lab=iout}
C {opin.sym} 700 80 0 0 {name=p9 lab=gate}
C {iopin.sym} -660 0 0 0 {name=p10 lab=cap}
C {nfet.sym} -460 -60 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {pfet.sym} -360 -60 2 0 {name=N2 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} -460 150 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {pfet.sym} -360 150 2 0 {name=N4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -440 -60 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -380 -60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -440 150 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -380 150 0 0 {name=l4 lab=vdd}
C {cap.sym} -600 60 0 0 {name=C1 value=277f}
T {4 fins: Cs settles in 10 time constants} -520 -130 0 0 0.15 0.15 {}
T {277 fF and half the trim bank, 124 fF: Cs of 400 fF, 10 uA at 125 MHz and 0.2 V} -760 100 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 -160 0 1 {name=l5 lab=hold}
C {cap.sym} -200 -100 0 0 {name=C2 value=1p}
T {1 pF: ripple about 60 mV, and a pole fast enough for the op-amp} -190 -60 0 0 0.15 0.15 {}
C {res.sym} 170 -250 0 0 {name=R1 value=18k}
C {pfet.sym} 80 20 2 1 {name=N8 model=pmos_rvt l=20n nfin=48}
C {pfet.sym} 260 20 2 0 {name=N9 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 100 20 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 240 20 0 0 {name=l7 lab=vdd}
C {res.sym} 100 150 0 0 {name=R4 value=34k}
C {res.sym} 240 150 0 0 {name=R5 value=34k}
T {48 fins, rvt: 4 mV sigma, 2% of 0.2 V, with room above the loads at ss} -60 -10 0 0 0.15 0.15 {}
T {18k: tail of 13 uA with no mirror to mismatch} 190 -280 0 0 0.15 0.15 {}
T {34k: gain near 5, so the hold loop stays stable} 120 210 0 0 0.15 0.15 {}
C {res.sym} 540 -310 0 0 {name=R2 value=18k}
C {res.sym} 720 -310 0 0 {name=R3 value=18k}
C {pfet.sym} 560 -220 2 0 {name=N5 model=pmos_lvt l=40n nfin=40}
C {pfet.sym} 700 -220 2 1 {name=N6 model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 540 -220 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 720 -220 0 1 {name=l9 lab=vdd}
T {40 fins, 18k: gm Rs near 5, 2% sigma between source and copy} 760 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 170 -40 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 100 90 0 0 {name=l11 lab=load}
C {lab_pin.sym} 540 -265 0 0 {name=l12 lab=source_hold}
C {lab_pin.sym} 720 -265 0 1 {name=l13 lab=source_out}
C {res.sym} 660 -130 1 0 {name=R6 value=100k}
C {cap.sym} 690 -70 0 0 {name=C3 value=40f}
C {lab_pin.sym} 690 -40 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 690 -160 0 1 {name=l15 lab=gate_copy}
T {100k and 40 fF: a 40 MHz pole on the copy alone, so the converter's ripple reaches the comparator about three times weaker} 560 -20 0 0 0.15 0.15 {}
N -700 -400 800 -400 {}
N -700 300 800 300 {}
N -440 -90 -380 -90 {}
N -440 -30 -380 -30 {}
N -440 120 -380 120 {}
N -440 180 -380 180 {}
N -540 -60 -480 -60 {}
N -280 -60 -340 -60 {}
N -540 150 -480 150 {}
N -280 150 -340 150 {}
N -410 -90 -410 -160 {}
N -410 -30 -410 120 {}
N -410 180 -410 300 {}
N -410 0 -600 0 {}
N -600 0 -600 30 {}
N -660 0 -600 0 {}
N -600 90 -600 300 {}
N -410 -160 540 -160 {}
N -200 -160 -200 -130 {}
N -200 -70 -200 300 {}
N 170 -400 170 -280 {}
N 170 -220 170 -40 {}
N 100 -10 100 -40 {}
N 100 -40 240 -40 {}
N 240 -40 240 -10 {}
N 60 20 40 20 {}
N 40 20 40 -160 {}
N 340 20 280 20 {}
N 100 50 100 120 {}
N 100 180 100 300 {}
N 240 50 240 120 {}
N 240 180 240 300 {}
N 540 -400 540 -340 {}
N 540 -280 540 -250 {}
N 720 -400 720 -340 {}
N 720 -280 720 -250 {}
N 580 -220 630 -220 {}
N 540 -190 540 -160 {}
N 720 -190 720 -100 {}
N 720 -100 800 -100 {}
N 240 80 630 80 {}
N 630 80 630 -130 {}
N 630 -130 630 -220 {}
N 690 -130 690 -220 {}
N 690 -220 680 -220 {}
N 690 -130 690 -100 {}
N 630 80 700 80 {}
