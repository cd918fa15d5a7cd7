v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -760 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -760 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 170 0 0 {name=p3 lab=strobe}
C {ipin.sym} -760 40 0 0 {name=p4 lab=inp}
C {ipin.sym} -720 140 0 0 {name=p5 lab=sample}
C {opin.sym} 2320 -40 0 0 {name=p6 lab=sign}
C {nfet.sym} -620 140 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -570 140 0 1 {name=l7 lab=vss}
C {cap.sym} -600 240 0 0 {name=C1 value=250f}
C {lab_pin.sym} -520 190 0 1 {name=l8 lab=held}
C {pfet.sym} -120 -300 2 0 {name=N6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -170 -300 0 0 {name=l9 lab=vdd}
C {nfet.sym} -120 -120 0 1 {name=N4 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -170 -120 0 0 {name=l10 lab=vss}
C {pfet.sym} 120 -300 2 1 {name=N7 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 170 -300 0 1 {name=l11 lab=vdd}
C {nfet.sym} 120 -120 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 170 -120 0 1 {name=l12 lab=vss}
C {pfet.sym} -340 -300 2 1 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -290 -300 0 1 {name=l13 lab=vdd}
C {pfet.sym} 340 -300 2 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 290 -300 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -360 -300 0 0 {name=l15 lab=strobe}
C {lab_pin.sym} 360 -300 0 1 {name=l16 lab=strobe}
C {lab_pin.sym} -380 -230 0 0 {name=l17 lab=set}
C {lab_pin.sym} 380 -190 0 1 {name=l18 lab=reset}
C {nfet.sym} -160 40 0 0 {name=N2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} -110 40 0 1 {name=l19 lab=vss}
C {nfet.sym} 160 40 0 1 {name=N3 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 110 40 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 180 40 0 1 {name=l21 lab=held}
C {pfet.sym} -480 -40 2 1 {name=N10 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -430 -40 0 1 {name=l22 lab=vdd}
C {pfet.sym} 480 -40 2 0 {name=N11 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 430 -40 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -500 -40 0 0 {name=l24 lab=strobe}
C {lab_pin.sym} 500 -40 0 1 {name=l25 lab=strobe}
C {nfet.sym} -20 170 0 0 {name=N1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 30 170 0 1 {name=l26 lab=vss}
C {pfet.sym} 700 -100 2 1 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 750 -100 0 1 {name=l27 lab=vdd}
C {nfet.sym} 700 100 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 750 100 0 1 {name=l28 lab=vss}
C {pfet.sym} 940 -100 2 1 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 990 -100 0 1 {name=l29 lab=vdd}
C {nfet.sym} 940 100 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 990 100 0 1 {name=l30 lab=vss}
C {pfet.sym} 1180 -100 2 1 {name=N25 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1230 -100 0 1 {name=l31 lab=vdd}
C {nfet.sym} 1180 100 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1230 100 0 1 {name=l32 lab=vss}
C {pfet.sym} 1420 -100 2 1 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1470 -100 0 1 {name=l33 lab=vdd}
C {nfet.sym} 1420 100 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1470 100 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l35 lab=set}
C {lab_pin.sym} 1020 -30 0 1 {name=l36 lab=set_late}
C {lab_pin.sym} 1100 30 0 0 {name=l37 lab=reset}
C {pfet.sym} 1600 -100 2 1 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1650 -100 0 1 {name=l38 lab=vdd}
C {pfet.sym} 1800 -100 2 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1750 -100 0 0 {name=l39 lab=vdd}
C {nfet.sym} 1680 60 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1730 60 0 1 {name=l40 lab=vss}
C {nfet.sym} 1720 160 0 1 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1670 160 0 0 {name=l41 lab=vss}
C {pfet.sym} 2000 -100 2 1 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2050 -100 0 1 {name=l42 lab=vdd}
C {pfet.sym} 2200 -100 2 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2150 -100 0 0 {name=l43 lab=vdd}
C {nfet.sym} 2120 60 0 1 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2070 60 0 0 {name=l44 lab=vss}
C {nfet.sym} 2080 160 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2130 160 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2220 -100 0 1 {name=l46 lab=set_late}
C {lab_pin.sym} 2140 60 0 1 {name=l47 lab=set_late}
T {sample} -740 -60 0 0 0.3 0.3 {}
T {reference of the right input: the comparator output} -740 -20 0 0 0.12 0.12 {}
T {as the reset leaves it, held while the read integrates} -740 -8 0 0 0.12 0.12 {}
T {8 fins: tracks 250 fF within two} -740 60 0 0 0.12 0.12 {}
T {cycles of the reset at ss} -740 72 0 0 0.12 0.12 {}
T {250 fF: the switch leaves it} -545 228 0 0 0.12 0.12 {}
T {about 0.4 mV low when it opens} -545 240 0 0 0.12 0.12 {}
T {sense amplifier} -200 -480 0 0 0.3 0.3 {}
T {8 fins: a quarter of the pair, so its} -330 -100 0 0 0.12 0.12 {}
T {offset reaches the input divided} -330 -88 0 0 0.12 0.12 {}
T {by the pair's gain} -330 -76 0 0 0.12 0.12 {}
T {8 fins: as N4} -250 -282 0 0 0.12 0.12 {}
T {as N6} 175 -282 0 0 0.12 0.12 {}
T {as N4} 175 -102 0 0 0.12 0.12 {}
T {2 fins: precharges} -430 -360 0 0 0.12 0.12 {}
T {the latch} -430 -348 0 0 0.12 0.12 {}
T {as N8} 370 -360 0 0 0.12 0.12 {}
T {4 fins: precharges} -600 -120 0 0 0.12 0.12 {}
T {the pair's drains} -600 -108 0 0 0.12 0.12 {}
T {as N10} 520 -120 0 0 0.12 0.12 {}
T {32 fins a side: 4.9 mV sigma,} -380 70 0 0 0.12 0.12 {}
T {under 0.1% of lock error} -380 82 0 0 0.12 0.12 {}
T {over a trim read} -380 94 0 0 0.12 0.12 {}
T {as N2} 190 60 0 0 0.12 0.12 {}
T {16 fins: evaluates once on the strobe, with} 30 190 0 0 0.12 0.12 {}
T {the pair's 64 fins resolving in under 0.2 ns} 30 202 0 0 0.12 0.12 {}
T {buffers} 640 -480 0 0 0.3 0.3 {}
T {two inverters a side, 1 fin each: the NAND latch's swing kicks them rather than set and reset,} 640 -450 0 0 0.12 0.12 {}
T {where it favoured the last decision by more than 3 mV} 640 -438 0 0 0.12 0.12 {}
T {1 fin: takes the kick} 755 -86 0 0 0.12 0.12 {}
T {as N21} 755 114 0 0 0.12 0.12 {}
T {as N21} 995 -86 0 0 0.12 0.12 {}
T {as N21} 995 114 0 0 0.12 0.12 {}
T {as N21} 1235 -86 0 0 0.12 0.12 {}
T {as N21} 1235 114 0 0 0.12 0.12 {}
T {as N21} 1475 -86 0 0 0.12 0.12 {}
T {as N21} 1475 114 0 0 0.12 0.12 {}
T {NAND latch} 1600 -480 0 0 0.3 0.3 {}
T {1 fin: holds the sign} 1630 -160 0 0 0.12 0.12 {}
T {while precharged} 1630 -148 0 0 0.12 0.12 {}
T {as N16} 1830 -170 0 0 0.12 0.12 {}
T {as N16} 2030 -160 0 0 0.12 0.12 {}
T {as N16} 2230 -170 0 0 0.12 0.12 {}
T {2 fins, in series} 1590 90 0 0 0.12 0.12 {}
T {as N18} 1590 190 0 0 0.12 0.12 {}
T {as N18} 2130 90 0 0 0.12 0.12 {}
T {as N18} 2130 190 0 0 0.12 0.12 {}
N -760 -400 -460 -400 {}
N -460 -400 -320 -400 {}
N -320 -400 -140 -400 {}
N -140 -400 140 -400 {}
N 140 -400 320 -400 {}
N 320 -400 460 -400 {}
N 460 -400 720 -400 {}
N 720 -400 960 -400 {}
N 960 -400 1200 -400 {}
N 1200 -400 1440 -400 {}
N 1440 -400 1620 -400 {}
N 1620 -400 1780 -400 {}
N 1780 -400 2020 -400 {}
N 2020 -400 2180 -400 {}
N -760 300 -600 300 {}
N -600 300 0 300 {}
N 0 300 720 300 {}
N 720 300 960 300 {}
N 960 300 1200 300 {}
N 1200 300 1440 300 {}
N 1440 300 1700 300 {}
N 1700 300 2100 300 {}
N -600 140 -570 140 {}
N -760 40 -600 40 {}
N -600 40 -180 40 {}
N -600 40 -600 110 {}
N -720 140 -640 140 {}
N -600 170 -600 190 {}
N -600 190 -600 210 {}
N -600 190 -520 190 {}
N -600 270 -600 300 {}
N -140 -300 -170 -300 {}
N -140 -120 -170 -120 {}
N 140 -300 170 -300 {}
N 140 -120 170 -120 {}
N -140 -270 -140 -230 {}
N -140 -230 -140 -150 {}
N 140 -270 140 -190 {}
N 140 -190 140 -150 {}
N -100 -300 -80 -300 {}
N -80 -300 -80 -190 {}
N -80 -190 -80 -120 {}
N -80 -120 -100 -120 {}
N 100 -300 80 -300 {}
N 80 -300 80 -230 {}
N 80 -230 80 -120 {}
N 80 -120 100 -120 {}
N -140 -330 -140 -400 {}
N 140 -330 140 -400 {}
N -320 -300 -290 -300 {}
N 320 -300 290 -300 {}
N -320 -330 -320 -400 {}
N 320 -330 320 -400 {}
N -320 -270 -320 -230 {}
N -320 -230 -140 -230 {}
N -140 -230 80 -230 {}
N 320 -270 320 -190 {}
N 320 -190 140 -190 {}
N 140 -190 -80 -190 {}
N -320 -230 -380 -230 {}
N 320 -190 380 -190 {}
N -140 40 -110 40 {}
N 140 40 110 40 {}
N -140 -90 -140 -10 {}
N -140 -10 -140 10 {}
N 140 -90 140 -10 {}
N 140 -10 140 10 {}
N -460 -40 -430 -40 {}
N 460 -40 430 -40 {}
N -460 -70 -460 -400 {}
N 460 -70 460 -400 {}
N -460 -10 -140 -10 {}
N 460 -10 140 -10 {}
N 0 170 30 170 {}
N -140 70 -140 100 {}
N -140 100 0 100 {}
N 0 100 140 100 {}
N 140 100 140 70 {}
N 0 100 0 140 {}
N -300 170 -40 170 {}
N 0 200 0 300 {}
N 720 -100 750 -100 {}
N 720 100 750 100 {}
N 720 -70 720 0 {}
N 720 0 720 70 {}
N 680 -100 660 -100 {}
N 660 -100 660 0 {}
N 660 0 660 100 {}
N 660 100 680 100 {}
N 720 -130 720 -400 {}
N 720 130 720 300 {}
N 960 -100 990 -100 {}
N 960 100 990 100 {}
N 960 -70 960 -30 {}
N 960 -30 960 70 {}
N 920 -100 900 -100 {}
N 900 -100 900 0 {}
N 900 0 900 100 {}
N 900 100 920 100 {}
N 960 -130 960 -400 {}
N 960 130 960 300 {}
N 1200 -100 1230 -100 {}
N 1200 100 1230 100 {}
N 1200 -70 1200 0 {}
N 1200 0 1200 70 {}
N 1160 -100 1140 -100 {}
N 1140 -100 1140 30 {}
N 1140 30 1140 100 {}
N 1140 100 1160 100 {}
N 1200 -130 1200 -400 {}
N 1200 130 1200 300 {}
N 1440 -100 1470 -100 {}
N 1440 100 1470 100 {}
N 1440 -70 1440 -60 {}
N 1440 -60 1440 70 {}
N 1400 -100 1380 -100 {}
N 1380 -100 1380 0 {}
N 1380 0 1380 100 {}
N 1380 100 1400 100 {}
N 1440 -130 1440 -400 {}
N 1440 130 1440 300 {}
N 620 0 660 0 {}
N 720 0 900 0 {}
N 960 -30 1020 -30 {}
N 1100 30 1140 30 {}
N 1200 0 1380 0 {}
N 1620 -100 1650 -100 {}
N 1780 -100 1750 -100 {}
N 1700 60 1730 60 {}
N 1700 160 1670 160 {}
N 1620 -130 1620 -400 {}
N 1780 -130 1780 -400 {}
N 1620 -70 1620 -40 {}
N 1620 -40 1700 -40 {}
N 1700 -40 1780 -40 {}
N 1780 -40 1780 -70 {}
N 1700 -40 1700 -20 {}
N 1700 -20 1700 30 {}
N 1700 90 1700 130 {}
N 1700 190 1700 300 {}
N 1580 -100 1560 -100 {}
N 1560 -100 1560 -60 {}
N 1560 -60 1560 60 {}
N 1560 60 1660 60 {}
N 1440 -60 1560 -60 {}
N 1820 -100 1840 -100 {}
N 1840 -100 1840 10 {}
N 1840 10 1840 160 {}
N 1840 160 1740 160 {}
N 1700 -20 1960 -20 {}
N 2020 -100 2050 -100 {}
N 2180 -100 2150 -100 {}
N 2100 60 2070 60 {}
N 2100 160 2130 160 {}
N 2020 -130 2020 -400 {}
N 2180 -130 2180 -400 {}
N 2020 -70 2020 -40 {}
N 2020 -40 2100 -40 {}
N 2100 -40 2180 -40 {}
N 2180 -40 2180 -70 {}
N 2100 -40 2100 10 {}
N 2100 10 2100 30 {}
N 2100 90 2100 130 {}
N 2100 190 2100 300 {}
N 1980 -100 1960 -100 {}
N 1960 -100 1960 -20 {}
N 1960 -20 1960 160 {}
N 1960 160 2060 160 {}
N 2100 10 1840 10 {}
N 2180 -40 2320 -40 {}
