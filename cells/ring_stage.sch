v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 200 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} 200 320 0 1 {name=p2 lab=vss}
C {ipin.sym} 180 -260 0 0 {name=p17 lab=vbp}
C {ipin.sym} 180 260 0 0 {name=p19 lab=vbn}
C {ipin.sym} 460 -260 0 1 {name=p18 lab=vtp}
C {ipin.sym} 460 260 0 1 {name=p20 lab=vtn}
C {ipin.sym} -80 -100 0 0 {name=p7 lab=inp}
C {ipin.sym} 720 -100 0 1 {name=p8 lab=inn}
C {opin.sym} 720 0 0 0 {name=p6 lab=outp}
C {opin.sym} -80 0 0 1 {name=p5 lab=outn}
C {iopin.sym} 860 -220 0 0 {name=p21 lab=top_common}
C {iopin.sym} 860 220 0 0 {name=p22 lab=bottom_common}
C {pfet.sym} 260 -260 2 1 {name=N1 model=pmos_lvt l=40n nfin=112}
C {pfet.sym} 380 -260 2 0 {name=N11 model=pmos_lvt l=40n nfin=24}
C {pfet.sym} 0 -100 2 1 {name=N3 model=pmos_slvt l=20n nfin=128}
C {nfet.sym} 0 100 0 0 {name=N4 model=nmos_slvt l=20n nfin=128}
C {pfet.sym} 200 -100 2 1 {name=N7 model=pmos_slvt l=20n nfin=32}
C {nfet.sym} 200 100 0 0 {name=N8 model=nmos_slvt l=20n nfin=32}
C {pfet.sym} 440 -100 2 0 {name=N9 model=pmos_slvt l=20n nfin=32}
C {nfet.sym} 440 100 0 1 {name=N10 model=nmos_slvt l=20n nfin=32}
C {pfet.sym} 640 -100 2 0 {name=N5 model=pmos_slvt l=20n nfin=128}
C {nfet.sym} 640 100 0 1 {name=N6 model=nmos_slvt l=20n nfin=128}
C {nfet.sym} 260 260 0 0 {name=N2 model=nmos_lvt l=40n nfin=112}
C {nfet.sym} 380 260 0 1 {name=N12 model=nmos_lvt l=40n nfin=24}
C {res.sym} 780 -190 0 0 {name=R1 value=10e3}
C {res.sym} 780 190 0 0 {name=R2 value=10e3}
C {lab_pin.sym} 620 -160 0 1 {name=l3 lab=top}
C {lab_pin.sym} 620 160 0 1 {name=l4 lab=bottom}
C {lab_pin.sym} 50 -100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 250 -100 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 390 -100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 590 -100 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 50 100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 250 100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 390 100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 590 100 0 0 {name=l16 lab=vss}
T {112 fins at 40n: band current, 8x the band diode over four stages} 288 -252 0 0 0.12 0.12 {}
T {24 fins: tuning current, 3:2 against the tuning diode over four stages} 220 -252 0 0 0.12 0.12 {}
T {128 fins slvt: sets the ring's power and noise} 28 -92 0 0 0.12 0.12 {}
T {128 fins slvt, min L: keeps the ss ring off its speed limit} 28 108 0 0 0.12 0.12 {}
T {a quarter of N3: holds outp and outn apart} 228 -92 0 0 0.12 0.12 {}
T {a quarter of N4} 228 108 0 0 0.12 0.12 {}
T {as N7} 280 -92 0 0 0.12 0.12 {}
T {as N8} 280 108 0 0 0.12 0.12 {}
T {as N3} 480 -92 0 0 0.12 0.12 {}
T {as N4} 480 108 0 0 0.12 0.12 {}
T {112 fins at 40n: band current, 2L for flicker} 288 268 0 0 0.12 0.12 {}
T {24 fins: tuning current} 220 268 0 0 0.12 0.12 {}
T {joins the stages' tops at DC, so an offset between a header and its footer can't latch the ring's common mode} 800 -200 0 0 0.12 0.12 {}
T {as R1} 800 180 0 0 0.12 0.12 {}
C {pfet.sym} 1000 -60 2 1 {name=N13 model=pmos_rvt l=20n nfin=1}
C {nfet.sym} 1000 60 0 0 {name=N14 model=nmos_rvt l=20n nfin=1}
C {pfet.sym} 1200 -60 2 0 {name=N15 model=pmos_rvt l=20n nfin=1}
C {nfet.sym} 1200 60 0 1 {name=N16 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 -120 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 120 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1180 -120 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 120 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 960 60 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 1240 60 0 1 {name=l28 lab=outn}
T {1 fin rvt on the rails: a stage whose outputs sit together splits, so the ring's common mode can't latch} 1040 -52 0 0 0.12 0.12 {}
T {as N13} 1040 68 0 0 0.12 0.12 {}
T {as N13} 1100 -52 0 0 0.12 0.12 {}
T {as N13} 1100 68 0 0 0.12 0.12 {}
N 280 -320 300 -320 {lab=vdd}
N 300 -320 340 -320 {lab=vdd}
N 340 -320 360 -320 {lab=vdd}
N 280 -290 280 -320 {lab=vdd}
N 360 -290 360 -320 {lab=vdd}
N 280 -260 300 -260 {lab=vdd}
N 300 -260 300 -320 {lab=vdd}
N 360 -260 340 -260 {lab=vdd}
N 340 -260 340 -320 {lab=vdd}
N 200 -320 280 -320 {lab=vdd}
N 280 320 300 320 {lab=vss}
N 300 320 340 320 {lab=vss}
N 340 320 360 320 {lab=vss}
N 280 290 280 320 {lab=vss}
N 360 290 360 320 {lab=vss}
N 280 260 300 260 {lab=vss}
N 300 260 300 320 {lab=vss}
N 360 260 340 260 {lab=vss}
N 340 260 340 320 {lab=vss}
N 200 320 280 320 {lab=vss}
N 20 -160 220 -160 {lab=top}
N 220 -160 280 -160 {lab=top}
N 280 -160 360 -160 {lab=top}
N 360 -160 420 -160 {lab=top}
N 420 -160 620 -160 {lab=top}
N 280 -230 280 -160 {lab=top}
N 360 -230 360 -160 {lab=top}
N 20 -130 20 -160 {lab=top}
N 220 -130 220 -160 {lab=top}
N 420 -130 420 -160 {lab=top}
N 620 -130 620 -160 {lab=top}
N 20 160 220 160 {lab=bottom}
N 220 160 280 160 {lab=bottom}
N 280 160 360 160 {lab=bottom}
N 360 160 420 160 {lab=bottom}
N 420 160 620 160 {lab=bottom}
N 280 230 280 160 {lab=bottom}
N 360 230 360 160 {lab=bottom}
N 20 130 20 160 {lab=bottom}
N 220 130 220 160 {lab=bottom}
N 420 130 420 160 {lab=bottom}
N 620 130 620 160 {lab=bottom}
N 620 -160 780 -160 {lab=top}
N 780 -220 860 -220 {lab=top_common}
N 620 160 780 160 {lab=bottom}
N 780 220 860 220 {lab=bottom_common}
N 20 -70 20 0 {lab=outn}
N 20 0 20 70 {lab=outn}
N 220 -70 220 0 {lab=outn}
N 220 0 220 20 {lab=outn}
N 220 20 220 70 {lab=outn}
N 20 0 220 0 {lab=outn}
N 420 -70 420 -20 {lab=outp}
N 420 -20 420 0 {lab=outp}
N 420 0 420 70 {lab=outp}
N 620 -70 620 0 {lab=outp}
N 620 0 620 70 {lab=outp}
N 420 0 620 0 {lab=outp}
N 20 0 -80 0 {lab=outn}
N 620 0 720 0 {lab=outp}
N -20 -100 -40 -100 {lab=inp}
N -40 -100 -40 100 {lab=inp}
N -40 100 -20 100 {lab=inp}
N -40 -100 -80 -100 {lab=inp}
N 660 -100 680 -100 {lab=inn}
N 680 -100 680 100 {lab=inn}
N 680 100 660 100 {lab=inn}
N 680 -100 720 -100 {lab=inn}
N 180 -100 160 -100 {lab=outp}
N 160 -100 160 -20 {lab=outp}
N 160 -20 160 100 {lab=outp}
N 160 100 180 100 {lab=outp}
N 160 -20 420 -20 {lab=outp}
N 460 -100 480 -100 {lab=outn}
N 480 -100 480 20 {lab=outn}
N 480 20 480 100 {lab=outn}
N 480 100 460 100 {lab=outn}
N 480 20 220 20 {lab=outn}
N 20 -100 50 -100 {lab=vdd}
N 220 -100 250 -100 {lab=vdd}
N 420 -100 390 -100 {lab=vdd}
N 620 -100 590 -100 {lab=vdd}
N 20 100 50 100 {lab=vss}
N 220 100 250 100 {lab=vss}
N 420 100 390 100 {lab=vss}
N 620 100 590 100 {lab=vss}
N 240 -260 180 -260 {lab=vbp}
N 400 -260 460 -260 {lab=vtp}
N 240 260 180 260 {lab=vbn}
N 400 260 460 260 {lab=vtn}
N 1020 -30 1020 30 {lab=outn}
N 1180 -30 1180 30 {lab=outp}
N 980 -60 960 -60 {lab=outp}
N 960 -60 960 60 {lab=outp}
N 960 60 980 60 {lab=outp}
N 1220 -60 1240 -60 {lab=outn}
N 1240 -60 1240 60 {lab=outn}
N 1240 60 1220 60 {lab=outn}
N 1020 -10 1240 -10 {lab=outn}
N 1180 10 960 10 {lab=outp}
N 1020 -90 1020 -120 {lab=vdd}
N 1020 -60 1050 -60 {lab=vdd}
N 1050 -60 1050 -120 {lab=vdd}
N 1050 -120 1020 -120 {lab=vdd}
N 1020 90 1020 120 {lab=vss}
N 1020 60 1050 60 {lab=vss}
N 1050 60 1050 120 {lab=vss}
N 1050 120 1020 120 {lab=vss}
N 1180 -90 1180 -120 {lab=vdd}
N 1180 -60 1150 -60 {lab=vdd}
N 1150 -60 1150 -120 {lab=vdd}
N 1150 -120 1180 -120 {lab=vdd}
N 1180 90 1180 120 {lab=vss}
N 1180 60 1150 60 {lab=vss}
N 1150 60 1150 120 {lab=vss}
N 1150 120 1180 120 {lab=vss}
