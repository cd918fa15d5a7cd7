v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=in}
C {opin.sym} -200 -140 0 0 {name=p4 lab=out}
C {pfet.sym} 100 -100 0 0 {name=N2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=mid}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 100 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l8 lab=vss}
C {capacitor_nokit.sym} 300 0 0 0 {name=C1 value=2f}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=out}
C {res.sym} 400 0 0 0 {name=R1 value=1k}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=vss}
