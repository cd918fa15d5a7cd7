v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -1340 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1340 500 0 0 {name=p2 lab=vss}
C {ipin.sym} -860 120 0 0 {name=p3 lab=iref}
C {ipin.sym} -620 40 0 0 {name=p4 lab=ifb}
C {ipin.sym} 440 300 0 0 {name=p5 lab=en}
C {ipin.sym} 360 -10 0 0 {name=p6 lab=rst}
C {iopin.sym} 210 280 0 0 {name=p7 lab=vmid}
C {iopin.sym} 670 160 0 0 {name=p8 lab=vctrl}
C {opin.sym} -200 -80 0 0 {name=p9 lab=out}
C {nfet.sym} -1180 250 0 0 {name=N9 model=nmos_slvt l=40n nfin=16}
C {res.sym} -1160 330 0 0 {name=R3 value=48k}
C {lab_pin.sym} -1200 250 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -1160 250 0 1 {name=l2 lab=vss}
C {pfet.sym} -1140 -200 2 0 {name=N10 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} -1160 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -1100 -140 0 1 {name=l4 lab=load}
T {16 fins, 48k: a quarter of the reference current} -1330 180 0 0 0.15 0.15 {}
T {4 fins: load diode, the output stage runs at 32 times} -1330 -280 0 0 0.15 0.15 {}
C {nfet.sym} -760 200 0 1 {name=N1 model=nmos_slvt l=40n nfin=64}
C {nfet.sym} -640 200 0 0 {name=N2 model=nmos_slvt l=40n nfin=64}
C {res.sym} -780 320 0 0 {name=R1 value=12k}
C {res.sym} -620 320 0 0 {name=R2 value=12k}
C {lab_pin.sym} -780 200 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -620 200 0 1 {name=l6 lab=vss}
T {64 fins, 12k: gm Rs near 3, 2.2% sigma between the two sides} -900 420 0 0 0.15 0.15 {}
C {nfet.sym} -320 200 0 0 {name=N3 model=nmos_slvt l=60n nfin=48}
C {pfet.sym} -320 -200 2 1 {name=N6 model=pmos_lvt l=40n nfin=128}
C {lab_pin.sym} -300 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -300 -200 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -340 -200 0 0 {name=l9 lab=load}
C {cap.sym} -440 -10 0 0 {name=C1 value=150f}
T {48 fins at 60 nm: balances near the mirror voltage with 80 uA, gain near 10 down to 0.15 V} -260 230 0 0 0.15 0.15 {}
T {128 fins: 80 uA from the load diode, slews 22.9 pF at 3.5 V/us} -260 -230 0 0 0.15 0.15 {}
T {150 fF: integrates the current difference, sized for 300 ns from a band step on the split-bias ring} -600 -40 0 0 0.15 0.15 {}
C {pfet.sym} 20 -200 2 1 {name=N11 model=pmos_lvt l=40n nfin=32}
C {nfet.sym} 20 100 0 0 {name=N12 model=nmos_slvt l=60n nfin=12}
C {lab_pin.sym} 40 -200 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 0 -200 0 0 {name=l11 lab=load}
C {lab_pin.sym} 40 100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 40 -100 0 1 {name=l13 lab=replica}
T {a quarter-size copy of the output stage} -20 -280 0 0 0.15 0.15 {}
C {nfet.sym} 160 -40 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {pfet.sym} 260 -40 2 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 210 -110 0 1 {name=l14 lab=ifb}
C {lab_pin.sym} 140 -40 0 0 {name=l15 lab=rst}
C {lab_pin.sym} 280 -40 0 1 {name=l16 lab=rstb}
C {lab_pin.sym} 180 -40 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 240 -40 0 0 {name=l18 lab=vdd}
C {nfet.sym} 160 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {pfet.sym} 260 200 2 0 {name=N16 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 210 130 0 1 {name=l19 lab=out}
C {lab_pin.sym} 140 200 0 0 {name=l20 lab=rst}
C {lab_pin.sym} 280 200 0 1 {name=l21 lab=rstb}
C {lab_pin.sym} 180 200 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 240 200 0 0 {name=l23 lab=vdd}
T {4 fins: moves the 150 fF within a reference cycle} 120 -150 0 0 0.15 0.15 {}
C {pfet.sym} 420 -60 2 1 {name=N28 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 420 40 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 -90 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 440 -60 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 440 70 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 440 40 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 500 -10 0 1 {name=l28 lab=rstb}
C {pfet.sym} 500 250 2 1 {name=N30 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 500 350 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 520 250 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 520 380 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l33 lab=enb}
C {nfet.sym} 620 -100 0 0 {name=N17 model=nmos_lvt l=20n nfin=24}
C {pfet.sym} 720 -100 2 0 {name=N18 model=pmos_lvt l=20n nfin=24}
C {nfet.sym} 620 60 0 0 {name=N19 model=nmos_lvt l=20n nfin=24}
C {pfet.sym} 720 60 2 0 {name=N20 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 600 -100 0 0 {name=l34 lab=en}
C {lab_pin.sym} 740 -100 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 640 -100 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 700 -100 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l38 lab=en}
C {lab_pin.sym} 740 60 0 1 {name=l39 lab=enb}
C {lab_pin.sym} 640 60 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 700 60 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 670 -170 0 1 {name=l42 lab=out}
C {lab_pin.sym} 670 0 0 1 {name=l43 lab=tee}
C {nfet.sym} 900 60 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1000 60 2 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 880 60 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1020 60 0 1 {name=l45 lab=en}
C {lab_pin.sym} 920 60 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 980 60 0 0 {name=l47 lab=vdd}
T {24 fins: about 0.4 kOhm, so the two in series keep their pole with 22.9 pF near 9 MHz} 560 -200 0 0 0.15 0.15 {}
T {24 fins: sees only the follower offset while off} 560 130 0 0 0.15 0.15 {}
T {2 fins: the follower carries the leakage of the first switch} 860 150 0 0 0.15 0.15 {}
C {pfet.sym} 1140 60 2 0 {name=N26 model=pmos_lvt l=60n nfin=8}
C {pfet.sym} 1200 60 2 1 {name=N27 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1120 30 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1120 60 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 60 0 1 {name=l51 lab=vdd}
C {nfet.sym} 1100 200 0 0 {name=N24 model=nmos_slvt l=40n nfin=16}
C {nfet.sym} 1240 200 0 1 {name=N25 model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1080 200 0 0 {name=l52 lab=vctrl}
C {lab_pin.sym} 1120 200 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1300 -10 0 1 {name=l55 lab=follower}
C {nfet.sym} 1150 330 0 0 {name=N23 model=nmos_slvt l=40n nfin=16}
C {res.sym} 1170 420 0 0 {name=R11 value=48k}
C {lab_pin.sym} 1130 330 0 0 {name=l56 lab=iref}
C {lab_pin.sym} 1170 330 0 1 {name=l57 lab=vss}
T {16 fins at 40 nm: about 5 mV sigma, so under 2 mV across the second switch} 1000 230 0 0 0.15 0.15 {}
T {8 fins at 60 nm: loads with little systematic offset} 1240 40 0 0 0.15 0.15 {}
T {2.5 uA from the reference current} 1190 320 0 0 0.15 0.15 {}
C {lab_pin.sym} -1160 290 0 1 {name=l58 lab=load_source}
C {lab_pin.sym} -780 240 0 0 {name=l59 lab=iref_source}
C {lab_pin.sym} -620 240 0 1 {name=l60 lab=ifb_source}
C {lab_pin.sym} 1120 150 0 0 {name=l61 lab=follower_mirror}
C {lab_pin.sym} 1170 280 0 1 {name=l62 lab=follower_tail}
C {lab_pin.sym} 1170 375 0 1 {name=l63 lab=follower_tail_source}
N -1340 -400 1400 -400 {}
N -1340 500 1400 500 {}
N -1160 280 -1160 300 {}
N -1160 360 -1160 500 {}
N -1160 -230 -1160 -400 {}
N -1160 -170 -1160 220 {}
N -1120 -200 -1100 -200 {}
N -1100 -200 -1100 -140 {}
N -1100 -140 -1160 -140 {}
N -740 200 -660 200 {}
N -780 170 -780 120 {}
N -780 120 -700 120 {}
N -700 120 -700 200 {}
N -860 120 -780 120 {}
N -780 230 -780 290 {}
N -780 350 -780 500 {}
N -620 230 -620 290 {}
N -620 350 -620 500 {}
N -620 170 -620 140 {}
N -620 140 -360 140 {}
N -360 140 -360 200 {}
N -620 40 -620 140 {}
N -360 200 -340 200 {}
N -300 230 -300 500 {}
N -300 -230 -300 -400 {}
N -300 -170 -300 170 {}
N -440 -40 -440 -80 {}
N -440 -80 -300 -80 {}
N -440 20 -440 140 {}
N -300 -80 -200 -80 {}
N 40 -230 40 -400 {}
N 40 -170 40 70 {}
N 40 130 40 500 {}
N 0 100 0 40 {}
N 0 40 40 40 {}
N 180 -70 240 -70 {}
N 180 -10 240 -10 {}
N 210 -70 210 -110 {}
N 210 -10 210 20 {}
N 210 20 40 20 {}
N 180 170 240 170 {}
N 180 230 240 230 {}
N 210 170 210 130 {}
N 210 230 210 280 {}
N 440 -30 440 10 {}
N 400 -60 400 40 {}
N 360 -10 400 -10 {}
N 440 -10 500 -10 {}
N 520 280 520 320 {}
N 480 250 480 350 {}
N 440 300 480 300 {}
N 520 300 580 300 {}
N 640 -130 700 -130 {}
N 640 -70 700 -70 {}
N 640 30 700 30 {}
N 640 90 700 90 {}
N 670 -130 670 -170 {}
N 670 -70 670 30 {}
N 670 90 670 160 {}
N 920 30 980 30 {}
N 920 90 980 90 {}
N 950 90 950 120 {}
N 950 120 800 120 {}
N 800 120 800 0 {}
N 800 0 670 0 {}
N 1160 60 1180 60 {}
N 1170 60 1170 120 {}
N 1170 120 1120 120 {}
N 1120 90 1120 170 {}
N 1220 90 1220 170 {}
N 1260 200 1280 200 {}
N 1280 200 1280 130 {}
N 1280 130 1220 130 {}
N 950 30 950 -10 {}
N 950 -10 1300 -10 {}
N 1300 -10 1300 130 {}
N 1300 130 1280 130 {}
N 1120 230 1120 260 {}
N 1120 260 1220 260 {}
N 1220 260 1220 230 {}
N 1170 300 1170 260 {}
N 1170 360 1170 390 {}
N 1170 450 1170 500 {}
