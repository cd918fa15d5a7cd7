v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vbias}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vmid}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vlo}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vhi}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 30 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
T {2 fins: local logic load} 330 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=2}
T {2 fins: 2 uA} 630 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=core_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=core_p}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=40n nfin=2}
T {2 fins: 2 uA} 930 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=core_p}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=core_p}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=40n nfin=2}
T {2 fins: unit side} 1230 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=core_n}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=core_n}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=40n nfin=16}
T {16 fins: eight times the unit} 1530 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=core_p}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=core_n}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=degenerate}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {res.sym} 0 240 0 0 {name=R1 value=35k}
T {about 2 uA at 25 C} 30 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 210 0 0 {name=l25 lab=degenerate}
C {lab_pin.sym} 0 270 0 0 {name=l26 lab=vss}
C {pfet.sym} 300 240 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
T {1 fin: off when disabled} 330 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 210 0 0 {name=l27 lab=core_p}
C {lab_pin.sym} 280 240 0 0 {name=l28 lab=en}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 320 240 0 0 {name=l30 lab=vdd}
C {nfet.sym} 600 240 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
T {1 fin: off when disabled} 630 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 210 0 0 {name=l31 lab=core_n}
C {lab_pin.sym} 580 240 0 0 {name=l32 lab=en_b}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l34 lab=vss}
C {res.sym} 900 240 0 0 {name=R2 value=500k}
T {1.3 uA while running} 930 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 900 270 0 0 {name=l36 lab=start}
C {nfet.sym} 1200 240 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
T {4 fins: pulls start low once running} 1230 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 210 0 0 {name=l37 lab=start}
C {lab_pin.sym} 1180 240 0 0 {name=l38 lab=core_n}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l40 lab=vss}
C {nfet.sym} 1500 240 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
T {2 fins: kicks the core on} 1530 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 210 0 0 {name=l41 lab=core_p}
C {lab_pin.sym} 1480 240 0 0 {name=l42 lab=start}
C {lab_pin.sym} 1520 270 0 0 {name=l43 lab=start_stack}
C {lab_pin.sym} 1520 240 0 0 {name=l44 lab=vss}
C {nfet.sym} 0 480 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
T {2 fins: start-up only when enabled} 30 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 450 0 0 {name=l45 lab=start_stack}
C {lab_pin.sym} -20 480 0 0 {name=l46 lab=en}
C {lab_pin.sym} 20 510 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l48 lab=vss}
C {pfet.sym} 300 480 0 0 {name=N12 model=pmos_lvt l=20n nfin=8}
T {8 fins: 9 mV drop at 10 uA} 330 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 450 0 0 {name=l49 lab=divider_top}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=en_b}
C {lab_pin.sym} 320 510 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 320 480 0 0 {name=l52 lab=vdd}
C {res.sym} 600 480 0 0 {name=R3 value=28k}
T {0.4 VDD} 630 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 450 0 0 {name=l53 lab=divider_top}
C {lab_pin.sym} 600 510 0 0 {name=l54 lab=vhi}
C {res.sym} 900 480 0 0 {name=R4 value=7k}
T {0.1 VDD} 930 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 450 0 0 {name=l55 lab=vhi}
C {lab_pin.sym} 900 510 0 0 {name=l56 lab=divider_mid}
C {res.sym} 1200 480 0 0 {name=R5 value=7k}
T {0.1 VDD} 1230 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 450 0 0 {name=l57 lab=divider_mid}
C {lab_pin.sym} 1200 510 0 0 {name=l58 lab=vlo}
C {res.sym} 1500 480 0 0 {name=R6 value=8k}
T {0.114 VDD} 1530 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 450 0 0 {name=l59 lab=vlo}
C {lab_pin.sym} 1500 510 0 0 {name=l60 lab=vbias}
C {res.sym} 0 720 0 0 {name=R7 value=20k}
T {0.286 VDD, 0.2 V at 0.7 V} 30 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 690 0 0 {name=l61 lab=vbias}
C {lab_pin.sym} 0 750 0 0 {name=l62 lab=vss}
C {cap.sym} 300 720 0 0 {name=C1 value=1p}
T {quiet against converter kicks} 330 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 690 0 0 {name=l63 lab=vbias}
C {lab_pin.sym} 300 750 0 0 {name=l64 lab=vss}
C {cap.sym} 600 720 0 0 {name=C2 value=0.2p}
T {quiet against comparator kicks} 630 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 690 0 0 {name=l65 lab=vlo}
C {lab_pin.sym} 600 750 0 0 {name=l66 lab=vss}
C {cap.sym} 900 720 0 0 {name=C3 value=0.2p}
T {quiet against comparator kicks} 930 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 690 0 0 {name=l67 lab=vhi}
C {lab_pin.sym} 900 750 0 0 {name=l68 lab=vss}
C {cap.sym} 1200 720 0 0 {name=C4 value=0.5p}
T {quiet input to the buffer} 1230 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 690 0 0 {name=l69 lab=divider_mid}
C {lab_pin.sym} 1200 750 0 0 {name=l70 lab=vss}
C {pfet.sym} 1500 720 0 0 {name=N13 model=pmos_lvt l=40n nfin=2}
T {2 fins: 2 uA} 1530 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 690 0 0 {name=l71 lab=shift_up}
C {lab_pin.sym} 1480 720 0 0 {name=l72 lab=core_p}
C {lab_pin.sym} 1520 750 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1520 720 0 0 {name=l74 lab=vdd}
C {pfet.sym} 0 960 0 0 {name=N14 model=pmos_slvt l=20n nfin=2}
T {sets the output quiescent current} 30 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l76 lab=divider_mid}
C {lab_pin.sym} 20 990 0 0 {name=l77 lab=shift_up}
C {lab_pin.sym} 20 960 0 0 {name=l78 lab=vdd}
C {nfet.sym} 300 960 0 0 {name=N15 model=nmos_lvt l=40n nfin=2}
T {2 fins: 2 uA} 330 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 930 0 0 {name=l79 lab=shift_down}
C {lab_pin.sym} 280 960 0 0 {name=l80 lab=core_n}
C {lab_pin.sym} 320 990 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 320 960 0 0 {name=l82 lab=vss}
C {nfet.sym} 600 960 0 0 {name=N16 model=nmos_slvt l=20n nfin=2}
T {sets the output quiescent current} 630 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 930 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 580 960 0 0 {name=l84 lab=divider_mid}
C {lab_pin.sym} 620 990 0 0 {name=l85 lab=shift_down}
C {lab_pin.sym} 620 960 0 0 {name=l86 lab=vss}
C {nfet.sym} 900 960 0 0 {name=N17 model=nmos_slvt l=20n nfin=40}
T {40 fins: settles 22 pF in 50 ns} 930 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 930 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 880 960 0 0 {name=l88 lab=shift_up}
C {lab_pin.sym} 920 990 0 0 {name=l89 lab=vmid}
C {lab_pin.sym} 920 960 0 0 {name=l90 lab=vss}
C {pfet.sym} 1200 960 0 0 {name=N18 model=pmos_slvt l=20n nfin=40}
T {40 fins: settles 22 pF in 50 ns} 1230 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1180 960 0 0 {name=l92 lab=shift_down}
C {lab_pin.sym} 1220 990 0 0 {name=l93 lab=vmid}
C {lab_pin.sym} 1220 960 0 0 {name=l94 lab=vdd}
C {cap.sym} 1500 960 0 0 {name=C5 value=0.1p}
T {holds the gate while slewing} 1530 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 930 0 0 {name=l95 lab=shift_up}
C {lab_pin.sym} 1500 990 0 0 {name=l96 lab=vss}
C {cap.sym} 0 1200 0 0 {name=C6 value=0.1p}
T {holds the gate while slewing} 30 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1170 0 0 {name=l97 lab=shift_down}
C {lab_pin.sym} 0 1230 0 0 {name=l98 lab=vss}
C {nfet.sym} 300 1200 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
T {1 fin: off when disabled} 330 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1170 0 0 {name=l99 lab=shift_up}
C {lab_pin.sym} 280 1200 0 0 {name=l100 lab=en_b}
C {lab_pin.sym} 320 1230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l102 lab=vss}
C {pfet.sym} 600 1200 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
T {1 fin: off when disabled} 630 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 0 {name=l103 lab=shift_down}
C {lab_pin.sym} 580 1200 0 0 {name=l104 lab=en}
C {lab_pin.sym} 620 1230 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l106 lab=vdd}
C {pfet.sym} 900 1200 0 0 {name=N21 model=pmos_lvt l=40n nfin=2}
T {2 fins: 2 uA} 930 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1170 0 0 {name=l107 lab=ibias}
C {lab_pin.sym} 880 1200 0 0 {name=l108 lab=core_p}
C {lab_pin.sym} 920 1230 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l110 lab=vdd}
