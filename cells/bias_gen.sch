v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -760 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -760 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -760 -200 0 0 {name=p3 lab=en}
C {opin.sym} 800 -150 0 0 {name=p4 lab=ibias}
C {opin.sym} 1200 235 0 0 {name=p5 lab=vbias}
C {opin.sym} 2460 0 0 0 {name=p6 lab=vmid}
C {opin.sym} 1200 125 0 0 {name=p7 lab=vlo}
C {opin.sym} 1200 -95 0 0 {name=p8 lab=vhi}
C {pfet.sym} -600 -250 2 1 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -550 -250 0 1 {name=l9 lab=vdd}
C {nfet.sym} -600 -150 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -550 -150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -500 -200 0 1 {name=l11 lab=en_b}
C {pfet.sym} 0 -250 2 0 {name=N3 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} -50 -250 0 0 {name=l12 lab=vdd}
C {pfet.sym} 200 -250 2 1 {name=N4 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 250 -250 0 1 {name=l13 lab=vdd}
C {nfet.sym} 0 150 0 1 {name=N5 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} -50 150 0 0 {name=l14 lab=vss}
C {nfet.sym} 200 150 0 0 {name=N6 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 250 150 0 1 {name=l15 lab=vss}
C {res.sym} 220 240 0 0 {name=R1 value=35k}
C {lab_pin.sym} -20 -100 0 0 {name=l16 lab=core_n}
C {lab_pin.sym} 220 -100 0 1 {name=l17 lab=core_p}
C {pfet.sym} 380 -250 2 1 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 430 -250 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 360 -250 0 0 {name=l19 lab=en}
C {nfet.sym} -220 150 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -170 150 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -240 150 0 0 {name=l21 lab=en_b}
C {nfet.sym} 360 0 0 1 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 310 0 0 0 {name=l22 lab=vss}
C {nfet.sym} 360 100 0 1 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 310 100 0 0 {name=l23 lab=vss}
C {nfet.sym} 500 100 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 550 100 0 1 {name=l24 lab=vss}
C {res.sym} 520 -100 0 0 {name=R2 value=500k}
C {lab_pin.sym} 380 100 0 1 {name=l25 lab=en}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=core_n}
C {pfet.sym} 700 -250 2 1 {name=N21 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 750 -250 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 680 -250 0 0 {name=l28 lab=core_p}
C {pfet.sym} 1000 -250 2 1 {name=N12 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1050 -250 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 980 -250 0 0 {name=l30 lab=en_b}
C {res.sym} 1020 -150 0 0 {name=R3 value=28k}
C {res.sym} 1020 -40 0 0 {name=R4 value=7k}
C {res.sym} 1020 70 0 0 {name=R5 value=7k}
C {res.sym} 1020 180 0 0 {name=R6 value=8k}
C {res.sym} 1020 290 0 0 {name=R7 value=20k}
C {cap.sym} 950 -95 1 0 {name=C3 value=0.2p}
C {cap.sym} 950 15 1 0 {name=C4 value=0.5p}
C {cap.sym} 950 125 1 0 {name=C2 value=0.2p}
C {cap.sym} 950 235 1 0 {name=C1 value=1p}
C {lab_pin.sym} 1200 15 0 1 {name=l31 lab=divider_mid}
C {nfet.sym} 1400 -250 0 0 {name=N16 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1450 -250 0 1 {name=l32 lab=vss}
C {nfet.sym} 1400 250 0 0 {name=N15 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1450 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1380 250 0 0 {name=l34 lab=core_n}
C {pfet.sym} 1560 -250 2 1 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1610 -250 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1540 -250 0 0 {name=l36 lab=en}
C {cap.sym} 1540 250 0 0 {name=C6 value=0.1p}
C {pfet.sym} 1800 -250 2 1 {name=N13 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1850 -250 0 1 {name=l37 lab=vdd}
C {pfet.sym} 1800 250 2 1 {name=N14 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1850 250 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1780 -250 0 0 {name=l39 lab=core_p}
C {lab_pin.sym} 1780 250 0 0 {name=l40 lab=divider_mid}
C {nfet.sym} 1980 250 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2030 250 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1960 250 0 0 {name=l42 lab=en_b}
C {cap.sym} 2120 250 0 0 {name=C5 value=0.1p}
C {nfet.sym} 2300 -100 0 0 {name=N17 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 2350 -100 0 1 {name=l43 lab=vss}
C {pfet.sym} 2300 100 2 1 {name=N18 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 2350 100 0 1 {name=l44 lab=vdd}
T {2 fins: local logic load} -505 -265 0 0 0.12 0.12 {}
T {2 fins: local logic load} -505 -165 0 0 0.12 0.12 {}
T {enable} -640 -480 0 0 0.3 0.3 {}
T {core} -40 -480 0 0 0.3 0.3 {}
T {2 fins: 2 uA} -120 -290 0 0 0.12 0.12 {}
T {2 fins: 2 uA} 260 -290 0 0 0.12 0.12 {}
T {2 fins: unit side} -110 170 0 0 0.12 0.12 {}
T {16 fins: eight} 235 170 0 0 0.12 0.12 {}
T {times the unit} 235 182 0 0 0.12 0.12 {}
T {about 2 uA at 25 C} 235 260 0 0 0.12 0.12 {}
T {1 fin: off when disabled} 440 -290 0 0 0.12 0.12 {}
T {1 fin: off when disabled} -300 190 0 0 0.12 0.12 {}
T {start-up} 300 -480 0 0 0.3 0.3 {}
T {1.3 uA while running} 540 -90 0 0 0.12 0.12 {}
T {2 fins: kicks} 230 -20 0 0 0.12 0.12 {}
T {the core on} 230 -8 0 0 0.12 0.12 {}
T {2 fins: start-up} 395 114 0 0 0.12 0.12 {}
T {only when enabled} 395 126 0 0 0.12 0.12 {}
T {4 fins: pulls start} 545 120 0 0 0.12 0.12 {}
T {low once running} 545 132 0 0 0.12 0.12 {}
T {2 fins: 2 uA} 735 -290 0 0 0.12 0.12 {}
T {8 fins: 9 mV drop at 10 uA} 1035 -290 0 0 0.12 0.12 {}
T {divider} 880 -480 0 0 0.3 0.3 {}
T {0.4 VDD} 1065 -160 0 0 0.12 0.12 {}
T {0.1 VDD} 1065 -50 0 0 0.12 0.12 {}
T {0.1 VDD} 1065 60 0 0 0.12 0.12 {}
T {0.114 VDD} 1065 170 0 0 0.12 0.12 {}
T {0.286 VDD, 0.2 V at 0.7 V} 1065 280 0 0 0.12 0.12 {}
T {quiet against comparator kicks} 790 -89 0 0 0.12 0.12 {}
T {quiet input to the buffer} 790 21 0 0 0.12 0.12 {}
T {quiet against comparator kicks} 790 131 0 0 0.12 0.12 {}
T {quiet against converter kicks} 790 241 0 0 0.12 0.12 {}
T {mid-supply buffer} 1300 -480 0 0 0.3 0.3 {}
T {sets the output} 1430 -205 0 0 0.12 0.12 {}
T {quiescent current} 1430 -193 0 0 0.12 0.12 {}
T {2 fins: 2 uA} 1300 300 0 0 0.12 0.12 {}
T {1 fin: off when disabled} 1600 -290 0 0 0.12 0.12 {}
T {holds the gate} 1560 270 0 0 0.12 0.12 {}
T {while slewing} 1560 282 0 0 0.12 0.12 {}
T {2 fins: 2 uA} 1835 -290 0 0 0.12 0.12 {}
T {sets the output} 1835 290 0 0 0.12 0.12 {}
T {quiescent current} 1835 302 0 0 0.12 0.12 {}
T {1 fin: off when} 2015 290 0 0 0.12 0.12 {}
T {disabled} 2015 302 0 0 0.12 0.12 {}
T {holds the gate} 2140 270 0 0 0.12 0.12 {}
T {while slewing} 2140 282 0 0 0.12 0.12 {}
T {40 fins: settles} 2335 -140 0 0 0.12 0.12 {}
T {22 pF in 50 ns} 2335 -128 0 0 0.12 0.12 {}
T {as N17} 2335 120 0 0 0.12 0.12 {}
N -760 -400 -580 -400 {}
N -580 -400 -20 -400 {}
N -20 -400 220 -400 {}
N 220 -400 400 -400 {}
N 400 -400 520 -400 {}
N 520 -400 720 -400 {}
N 720 -400 1020 -400 {}
N 1020 -400 1420 -400 {}
N 1420 -400 1580 -400 {}
N 1580 -400 1820 -400 {}
N 1820 -400 2320 -400 {}
N -760 400 -580 400 {}
N -580 400 -200 400 {}
N -200 400 -20 400 {}
N -20 400 220 400 {}
N 220 400 340 400 {}
N 340 400 520 400 {}
N 520 400 920 400 {}
N 920 400 1020 400 {}
N 1020 400 1420 400 {}
N 1420 400 1540 400 {}
N 1540 400 1820 400 {}
N 1820 400 2000 400 {}
N 2000 400 2120 400 {}
N 2120 400 2320 400 {}
N -580 -250 -550 -250 {}
N -580 -150 -550 -150 {}
N -580 -220 -580 -200 {}
N -580 -200 -580 -180 {}
N -620 -250 -640 -250 {}
N -640 -250 -640 -200 {}
N -640 -200 -640 -150 {}
N -640 -150 -620 -150 {}
N -580 -280 -580 -400 {}
N -580 -120 -580 400 {}
N -760 -200 -640 -200 {}
N -580 -200 -500 -200 {}
N -20 -250 -50 -250 {}
N 220 -250 250 -250 {}
N -20 150 -50 150 {}
N 220 150 250 150 {}
N -20 -280 -20 -400 {}
N 220 -280 220 -400 {}
N 20 -250 140 -250 {}
N 140 -250 180 -250 {}
N 140 -250 140 -190 {}
N 140 -190 220 -190 {}
N -20 -220 -20 -100 {}
N -20 -100 -20 60 {}
N -20 60 -20 90 {}
N -20 90 -20 120 {}
N 220 -220 220 -190 {}
N 220 -190 220 -150 {}
N 220 -150 220 -100 {}
N 220 -100 220 -60 {}
N 220 -60 220 120 {}
N 20 150 60 150 {}
N 60 150 180 150 {}
N 60 150 60 90 {}
N 60 90 -20 90 {}
N -20 180 -20 400 {}
N 220 180 220 210 {}
N 220 270 220 400 {}
N 400 -250 430 -250 {}
N 400 -280 400 -400 {}
N 400 -220 400 -150 {}
N 400 -150 220 -150 {}
N -200 150 -170 150 {}
N -200 120 -200 60 {}
N -200 60 -20 60 {}
N -200 180 -200 400 {}
N 340 0 310 0 {}
N 340 100 310 100 {}
N 520 100 550 100 {}
N 340 -30 340 -60 {}
N 340 -60 220 -60 {}
N 340 30 340 70 {}
N 340 130 340 400 {}
N 520 -130 520 -400 {}
N 520 -70 520 0 {}
N 520 0 520 70 {}
N 520 0 380 0 {}
N 520 130 520 400 {}
N 720 -250 750 -250 {}
N 720 -280 720 -400 {}
N 720 -220 720 -150 {}
N 720 -150 800 -150 {}
N 1020 -250 1050 -250 {}
N 1020 -280 1020 -400 {}
N 1020 -220 1020 -180 {}
N 1020 -120 1020 -95 {}
N 1020 -95 1020 -70 {}
N 1020 -10 1020 15 {}
N 1020 15 1020 40 {}
N 1020 100 1020 125 {}
N 1020 125 1020 150 {}
N 1020 210 1020 235 {}
N 1020 235 1020 260 {}
N 1020 320 1020 400 {}
N 1020 -95 980 -95 {}
N 1020 15 980 15 {}
N 1020 125 980 125 {}
N 1020 235 980 235 {}
N 920 -95 920 15 {}
N 920 15 920 125 {}
N 920 125 920 235 {}
N 920 235 920 400 {}
N 1020 -95 1200 -95 {}
N 1020 125 1200 125 {}
N 1020 235 1200 235 {}
N 1020 15 1200 15 {}
N 1200 15 1340 15 {}
N 1340 15 1340 -250 {}
N 1420 -250 1450 -250 {}
N 1420 250 1450 250 {}
N 1340 -250 1380 -250 {}
N 1420 -280 1420 -400 {}
N 1420 -220 1420 -160 {}
N 1420 -160 1420 100 {}
N 1420 100 1420 160 {}
N 1420 160 1420 220 {}
N 1420 280 1420 400 {}
N 1580 -250 1610 -250 {}
N 1580 -280 1580 -400 {}
N 1580 -220 1580 -160 {}
N 1580 -160 1420 -160 {}
N 1420 160 1540 160 {}
N 1540 160 1540 220 {}
N 1540 280 1540 400 {}
N 1820 -250 1850 -250 {}
N 1820 250 1850 250 {}
N 1820 -280 1820 -400 {}
N 1820 -220 1820 -100 {}
N 1820 -100 1820 160 {}
N 1820 160 1820 220 {}
N 1820 280 1820 400 {}
N 2000 250 2030 250 {}
N 1820 160 2000 160 {}
N 2000 160 2000 220 {}
N 2000 280 2000 400 {}
N 2000 160 2120 160 {}
N 2120 160 2120 220 {}
N 2120 280 2120 400 {}
N 2320 -100 2350 -100 {}
N 2320 100 2350 100 {}
N 2320 -130 2320 -400 {}
N 2320 130 2320 400 {}
N 2320 -70 2320 0 {}
N 2320 0 2320 70 {}
N 2320 0 2460 0 {}
N 1820 -100 2280 -100 {}
N 1420 100 2280 100 {}
