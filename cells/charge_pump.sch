v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=band0}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=band2}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=band3}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=en}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=vref}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vctrl}
T {bias and set loop} -20 -360 0 0 0.3 0.3 {}
T {band mirror} 680 -360 0 0 0.3 0.3 {}
T {sources, switches and sinks} 1440 -360 0 0 0.3 0.3 {}
T {replica amplifier} 1900 -360 0 0 0.3 0.3 {}
T {idle buffer} 2300 -360 0 0 0.3 0.3 {}
T {up drive} -20 330 0 0 0.3 0.3 {}
T {down drive} 680 330 0 0 0.3 0.3 {}
C {pfet.sym} 0 -240 2 1 {name=N1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 -240 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {2 uA bias for the amplifier tails} 30 -232 0 0 0.12 0.12 {}
C {res.sym} 20 -120 0 0 {name=R1 value=200k}
T {sets the tail bias} 35 -112 0 0 0.12 0.12 {}
N 20 -270 20 -300 {lab=vdd}
N 20 -210 20 -180 {lab=tail_bias}
N 20 -180 20 -150 {lab=tail_bias}
N -20 -240 -20 -180 {lab=tail_bias}
N -20 -180 20 -180 {lab=tail_bias}
C {lab_pin.sym} -20 -180 0 0 {name=l28 sig_type=std_logic lab=tail_bias}
N 20 -90 20 200 {lab=vss}
C {pfet.sym} 200 -240 2 1 {name=N2 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 -240 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {tail} 230 -232 0 0 0.12 0.12 {}
C {lab_pin.sym} 180 -240 0 0 {name=l33 sig_type=std_logic lab=tail_bias}
N 220 -270 220 -300 {lab=vdd}
C {pfet.sym} 140 -130 2 1 {name=N3 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 160 -130 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {pair with N4} 170 -122 0 0 0.12 0.12 {}
C {pfet.sym} 280 -130 2 1 {name=N4 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 300 -130 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {16 fins: offset sets the pump current} 310 -122 0 0 0.12 0.12 {}
N 220 -210 220 -180 {lab=set_tail}
N 160 -160 160 -180 {lab=set_tail}
N 160 -180 220 -180 {lab=set_tail}
N 220 -180 300 -180 {lab=set_tail}
N 300 -180 300 -160 {lab=set_tail}
C {lab_pin.sym} 120 -130 0 0 {name=l46 sig_type=std_logic lab=set}
C {lab_pin.sym} 260 -130 0 0 {name=l47 sig_type=std_logic lab=vref}
C {nfet.sym} 180 -20 0 1 {name=N5 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 160 -20 0 0 {name=l49 sig_type=std_logic lab=vss}
T {as N6} 130 -12 0 0 0.12 0.12 {}
C {nfet.sym} 280 -20 0 0 {name=N6 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 300 -20 0 1 {name=l52 sig_type=std_logic lab=vss}
T {4 fins: load offset} 310 -12 0 0 0.12 0.12 {}
N 160 -100 160 -70 {lab=set_mirror}
N 160 -70 160 -50 {lab=set_mirror}
N 200 -20 260 -20 {lab=set_mirror}
N 200 -20 200 -70 {lab=set_mirror}
N 200 -70 160 -70 {lab=set_mirror}
N 300 -100 300 -75 {lab=set_gate}
N 300 -75 300 -50 {lab=set_gate}
N 160 10 160 200 {lab=vss}
N 300 10 300 200 {lab=vss}
C {cap.sym} 380 20 0 0 {name=C1 value=1p}
T {dominant pole of the set loop} 395 28 0 0 0.12 0.12 {}
N 380 -10 380 -75 {lab=set_gate}
N 380 -75 300 -75 {lab=set_gate}
C {lab_pin.sym} 380 -75 0 1 {name=l67 sig_type=std_logic lab=set_gate}
N 380 50 380 200 {lab=vss}
C {res.sym} 520 -200 0 0 {name=R2 value=106k}
T {VDD - vref across it, so Icp R holds over corners} 535 -192 0 0 0.12 0.12 {}
C {nfet.sym} 500 60 0 0 {name=N7 model=nmos_lvt l=40n nfin=40}
C {lab_pin.sym} 520 60 0 1 {name=l72 sig_type=std_logic lab=vss}
T {40 fins: mirror reference} 530 68 0 0 0.12 0.12 {}
C {res.sym} 520 140 0 0 {name=R10 value=12k}
T {60 mV of degeneration} 535 148 0 0 0.12 0.12 {}
N 520 -230 520 -300 {lab=vdd}
N 520 -170 520 -60 {lab=set}
N 520 -60 520 30 {lab=set}
C {lab_pin.sym} 520 -60 0 1 {name=l79 sig_type=std_logic lab=set}
C {lab_pin.sym} 480 60 0 0 {name=l80 sig_type=std_logic lab=set_gate}
N 520 90 520 110 {lab=set_degen}
N 520 170 520 200 {lab=vss}
C {pfet.sym} 720 -170 2 1 {name=N17 model=pmos_lvt l=40n nfin=48}
C {lab_pin.sym} 740 -170 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {48 fins: a quarter of the source} 750 -162 0 0 0.12 0.12 {}
C {res.sym} 740 -240 0 0 {name=R3 value=16k}
T {4 x R4} 755 -232 0 0 0.12 0.12 {}
N 740 -270 740 -300 {lab=vdd}
N 740 -210 740 -200 {lab=diode_degen}
N 740 -140 740 -110 {lab=source_bias}
N 740 -110 740 -90 {lab=source_bias}
N 700 -170 700 -110 {lab=source_bias}
N 700 -110 740 -110 {lab=source_bias}
C {cap.sym} 640 -190 0 0 {name=C2 value=1p}
T {holds the source gates} 655 -182 0 0 0.12 0.12 {}
N 640 -220 640 -300 {lab=vdd}
N 640 -160 640 -110 {lab=source_bias}
N 640 -110 700 -110 {lab=source_bias}
C {nfet.sym} 720 80 0 0 {name=N8 model=nmos_lvt l=40n nfin=34}
C {lab_pin.sym} 740 80 0 1 {name=l100 sig_type=std_logic lab=vss}
T {34 fins: band 0 current} 750 88 0 0 0.12 0.12 {}
C {res.sym} 740 150 0 0 {name=R11 value=14k}
T {60 mV} 755 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 700 80 0 0 {name=l104 sig_type=std_logic lab=set_gate}
N 740 50 740 -90 {lab=source_bias}
N 740 110 740 120 {lab=base_degen}
N 740 180 740 200 {lab=vss}
C {nfet.sym} 840 80 0 0 {name=N9 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 860 80 0 1 {name=l109 sig_type=std_logic lab=vss}
T {1 fin: one band step} 870 88 0 0 0.12 0.12 {}
C {nfet.sym} 840 -20 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 -20 0 1 {name=l112 sig_type=std_logic lab=vss}
T {band switch} 870 -12 0 0 0.12 0.12 {}
C {res.sym} 860 150 0 0 {name=R12 value=480k}
T {R11 x 34/1} 875 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 80 0 0 {name=l116 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 820 -20 0 0 {name=l117 sig_type=std_logic lab=band0}
N 860 10 860 50 {lab=seg0}
N 860 110 860 120 {lab=seg0_degen}
N 860 180 860 200 {lab=vss}
N 860 -50 860 -90 {lab=source_bias}
C {nfet.sym} 960 80 0 0 {name=N11 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 980 80 0 1 {name=l123 sig_type=std_logic lab=vss}
T {2 steps} 990 88 0 0 0.12 0.12 {}
C {nfet.sym} 960 -20 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -20 0 1 {name=l126 sig_type=std_logic lab=vss}
T {band switch} 990 -12 0 0 0.12 0.12 {}
C {res.sym} 980 150 0 0 {name=R13 value=240k}
T {R11 x 34/2} 995 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 940 80 0 0 {name=l130 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 940 -20 0 0 {name=l131 sig_type=std_logic lab=band1}
N 980 10 980 50 {lab=seg1}
N 980 110 980 120 {lab=seg1_degen}
N 980 180 980 200 {lab=vss}
N 980 -50 980 -90 {lab=source_bias}
C {nfet.sym} 1080 80 0 0 {name=N13 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1100 80 0 1 {name=l137 sig_type=std_logic lab=vss}
T {4 steps} 1110 88 0 0 0.12 0.12 {}
C {nfet.sym} 1080 -20 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 -20 0 1 {name=l140 sig_type=std_logic lab=vss}
T {band switch} 1110 -12 0 0 0.12 0.12 {}
C {res.sym} 1100 150 0 0 {name=R14 value=120k}
T {R11 x 34/4} 1115 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 1060 80 0 0 {name=l144 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 1060 -20 0 0 {name=l145 sig_type=std_logic lab=band2}
N 1100 10 1100 50 {lab=seg2}
N 1100 110 1100 120 {lab=seg2_degen}
N 1100 180 1100 200 {lab=vss}
N 1100 -50 1100 -90 {lab=source_bias}
C {nfet.sym} 1200 80 0 0 {name=N15 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 80 0 1 {name=l151 sig_type=std_logic lab=vss}
T {8 steps} 1230 88 0 0 0.12 0.12 {}
C {nfet.sym} 1200 -20 0 0 {name=N16 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -20 0 1 {name=l154 sig_type=std_logic lab=vss}
T {band switch} 1230 -12 0 0 0.12 0.12 {}
C {res.sym} 1220 150 0 0 {name=R15 value=60k}
T {R11 x 34/8} 1235 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 1180 80 0 0 {name=l158 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 1180 -20 0 0 {name=l159 sig_type=std_logic lab=band3}
N 1220 10 1220 50 {lab=seg3}
N 1220 110 1220 120 {lab=seg3_degen}
N 1220 180 1220 200 {lab=vss}
N 1220 -50 1220 -90 {lab=source_bias}
N 740 -90 860 -90 {lab=source_bias}
N 860 -90 980 -90 {lab=source_bias}
N 980 -90 1100 -90 {lab=source_bias}
N 1100 -90 1220 -90 {lab=source_bias}
N 1220 -90 1280 -90 {lab=source_bias}
C {lab_pin.sym} 1280 -90 0 1 {name=l169 sig_type=std_logic lab=source_bias}
T {series switches carry no matched current} 830 12 0 0 0.15 0.15 {}
C {res.sym} 1520 -260 0 0 {name=R4 value=4k}
T {80 mV: a fifth of the pair error} 1535 -252 0 0 0.12 0.12 {}
C {pfet.sym} 1500 -190 2 1 {name=N18 model=pmos_lvt l=40n nfin=192}
C {lab_pin.sym} 1520 -190 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {192 fins: 1.6% a pair with R4} 1530 -182 0 0 0.12 0.12 {}
N 1520 -290 1520 -300 {lab=vdd}
N 1520 -230 1520 -220 {lab=source_degen}
C {lab_pin.sym} 1480 -190 0 0 {name=l178 sig_type=std_logic lab=source_bias}
C {pfet.sym} 1500 -80 2 1 {name=N20 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 -80 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {2 fins: least charge at switch-over} 1530 -72 0 0 0.12 0.12 {}
C {pfet.sym} 1600 -80 2 1 {name=N21 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 -80 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {as N20} 1630 -72 0 0 0.12 0.12 {}
T {steered pair: the source node stays at vctrl} 1470 -30 0 0 0.15 0.15 {}
N 1520 -160 1520 -130 {lab=source}
N 1520 -130 1520 -110 {lab=source}
N 1520 -130 1620 -130 {lab=source}
N 1620 -130 1620 -110 {lab=source}
C {lab_pin.sym} 1480 -80 0 0 {name=l190 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 1580 -80 0 0 {name=l191 sig_type=std_logic lab=up_idle}
C {nfet.sym} 1500 60 0 0 {name=N24 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 60 0 1 {name=l193 sig_type=std_logic lab=vss}
T {2 fins: least charge at switch-over} 1530 68 0 0 0.12 0.12 {}
C {nfet.sym} 1600 60 0 0 {name=N25 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 60 0 1 {name=l196 sig_type=std_logic lab=vss}
T {as N24} 1630 68 0 0 0.12 0.12 {}
N 1520 -50 1520 -10 {lab=vctrl}
N 1520 -10 1520 30 {lab=vctrl}
N 1520 -10 1440 -10 {lab=vctrl}
C {lab_pin.sym} 1440 -10 0 0 {name=l201 sig_type=std_logic lab=vctrl}
N 1620 -50 1620 -10 {lab=dump}
N 1620 -10 1620 30 {lab=dump}
N 1620 -10 1660 -10 {lab=dump}
C {lab_pin.sym} 1660 -10 0 1 {name=l205 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1480 60 0 0 {name=l206 sig_type=std_logic lab=dn_main}
C {lab_pin.sym} 1580 60 0 0 {name=l207 sig_type=std_logic lab=dn_idle}
C {nfet.sym} 1500 160 0 0 {name=N26 model=nmos_slvt l=40n nfin=192}
C {lab_pin.sym} 1520 160 0 1 {name=l209 sig_type=std_logic lab=vss}
T {192: as N18, low Vt for headroom} 1530 168 0 0 0.12 0.12 {}
C {res.sym} 1520 230 0 0 {name=R6 value=4k}
T {as R4} 1535 238 0 0 0.12 0.12 {}
N 1520 90 1520 110 {lab=sink}
N 1520 110 1520 130 {lab=sink}
N 1520 110 1620 110 {lab=sink}
N 1620 110 1620 90 {lab=sink}
C {lab_pin.sym} 1480 160 0 0 {name=l217 sig_type=std_logic lab=sink_bias}
N 1520 190 1520 200 {lab=sink_degen}
N 1520 260 1520 280 {lab=vss}
C {res.sym} 1760 -260 0 0 {name=R5 value=4k}
T {copy of R4} 1775 -252 0 0 0.12 0.12 {}
C {pfet.sym} 1740 -190 2 1 {name=N19 model=pmos_lvt l=40n nfin=192}
C {lab_pin.sym} 1760 -190 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {copy of N18} 1770 -182 0 0 0.12 0.12 {}
N 1760 -290 1760 -300 {lab=vdd}
N 1760 -230 1760 -220 {lab=replica_source_degen}
C {lab_pin.sym} 1720 -190 0 0 {name=l227 sig_type=std_logic lab=source_bias}
C {pfet.sym} 1740 -80 2 1 {name=N22 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1760 -80 0 1 {name=l229 sig_type=std_logic lab=vdd}
T {copy of N20} 1770 -72 0 0 0.12 0.12 {}
C {nfet.sym} 1740 60 0 0 {name=N23 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1760 60 0 1 {name=l232 sig_type=std_logic lab=vss}
T {copy of N24} 1770 68 0 0 0.12 0.12 {}
T {replica: copies of the main branch, switches on} 1790 -30 0 0 0.15 0.15 {}
N 1760 -160 1760 -110 {lab=replica_source}
C {lab_pin.sym} 1720 -80 0 0 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 60 0 0 {name=l237 sig_type=std_logic lab=vdd}
N 1760 -50 1760 -10 {lab=replica}
N 1760 -10 1760 30 {lab=replica}
N 1760 -10 1800 -10 {lab=replica}
C {lab_pin.sym} 1800 -10 0 1 {name=l241 sig_type=std_logic lab=replica}
C {nfet.sym} 1740 160 0 0 {name=N27 model=nmos_slvt l=40n nfin=192}
C {lab_pin.sym} 1760 160 0 1 {name=l243 sig_type=std_logic lab=vss}
T {copy of N26} 1770 168 0 0 0.12 0.12 {}
C {res.sym} 1760 230 0 0 {name=R7 value=4k}
T {copy of R6} 1775 238 0 0 0.12 0.12 {}
N 1760 90 1760 130 {lab=replica_sink}
C {lab_pin.sym} 1720 160 0 0 {name=l248 sig_type=std_logic lab=sink_bias}
N 1760 190 1760 200 {lab=replica_sink_degen}
N 1760 260 1760 280 {lab=vss}
N 1440 280 1520 280 {lab=vss}
N 1520 280 1760 280 {lab=vss}
C {lab_pin.sym} 1440 280 0 0 {name=l253 sig_type=std_logic lab=vss}
C {pfet.sym} 2000 -240 2 1 {name=N28 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2020 -240 0 1 {name=l255 sig_type=std_logic lab=vdd}
T {tail} 2030 -232 0 0 0.12 0.12 {}
C {lab_pin.sym} 1980 -240 0 0 {name=l257 sig_type=std_logic lab=tail_bias}
N 2020 -270 2020 -300 {lab=vdd}
C {pfet.sym} 1940 -130 2 1 {name=N29 model=pmos_slvt l=40n nfin=32}
C {lab_pin.sym} 1960 -130 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {pair with N30} 1970 -122 0 0 0.12 0.12 {}
C {pfet.sym} 2080 -130 2 1 {name=N30 model=pmos_slvt l=40n nfin=32}
C {lab_pin.sym} 2100 -130 0 1 {name=l263 sig_type=std_logic lab=vdd}
T {32 fins: offset moves the replica} 2110 -122 0 0 0.12 0.12 {}
N 2020 -210 2020 -180 {lab=replica_tail}
N 1960 -160 1960 -180 {lab=replica_tail}
N 1960 -180 2020 -180 {lab=replica_tail}
N 2020 -180 2100 -180 {lab=replica_tail}
N 2100 -180 2100 -160 {lab=replica_tail}
C {lab_pin.sym} 1920 -130 0 0 {name=l270 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2060 -130 0 0 {name=l271 sig_type=std_logic lab=vctrl}
C {nfet.sym} 1980 -20 0 1 {name=N31 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1960 -20 0 0 {name=l273 sig_type=std_logic lab=vss}
T {as N32} 1924 -12 0 0 0.12 0.12 {}
C {nfet.sym} 2080 -20 0 0 {name=N32 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2100 -20 0 1 {name=l276 sig_type=std_logic lab=vss}
T {4: load offset} 2110 -12 0 0 0.12 0.12 {}
N 1960 -100 1960 -70 {lab=replica_mirror}
N 1960 -70 1960 -50 {lab=replica_mirror}
N 2000 -20 2060 -20 {lab=replica_mirror}
N 2000 -20 2000 -70 {lab=replica_mirror}
N 2000 -70 1960 -70 {lab=replica_mirror}
N 2100 -100 2100 -75 {lab=sink_bias}
N 2100 -75 2100 -50 {lab=sink_bias}
N 1960 10 1960 200 {lab=vss}
N 2100 10 2100 200 {lab=vss}
C {cap.sym} 2180 20 0 0 {name=C3 value=2p}
T {dominant pole of the replica loop} 2195 28 0 0 0.12 0.12 {}
N 2180 -10 2180 -75 {lab=sink_bias}
N 2180 -75 2100 -75 {lab=sink_bias}
C {lab_pin.sym} 2180 -75 0 1 {name=l291 sig_type=std_logic lab=sink_bias}
N 2180 50 2180 200 {lab=vss}
C {pfet.sym} 2400 -240 2 1 {name=N33 model=pmos_lvt l=40n nfin=30}
C {lab_pin.sym} 2420 -240 0 1 {name=l294 sig_type=std_logic lab=vdd}
T {30 uA: low output resistance} 2430 -232 0 0 0.12 0.12 {}
C {lab_pin.sym} 2380 -240 0 0 {name=l296 sig_type=std_logic lab=tail_bias}
N 2420 -270 2420 -300 {lab=vdd}
C {pfet.sym} 2340 -130 2 1 {name=N34 model=pmos_slvt l=40n nfin=128}
C {lab_pin.sym} 2360 -130 0 1 {name=l299 sig_type=std_logic lab=vdd}
T {pair with N35} 2370 -122 0 0 0.12 0.12 {}
C {pfet.sym} 2480 -130 2 1 {name=N35 model=pmos_slvt l=40n nfin=128}
C {lab_pin.sym} 2500 -130 0 1 {name=l302 sig_type=std_logic lab=vdd}
T {128 fins: 1 mV offset is 1 ps} 2510 -122 0 0 0.12 0.12 {}
N 2420 -210 2420 -180 {lab=dump_tail}
N 2360 -160 2360 -180 {lab=dump_tail}
N 2360 -180 2420 -180 {lab=dump_tail}
N 2420 -180 2500 -180 {lab=dump_tail}
N 2500 -180 2500 -160 {lab=dump_tail}
C {lab_pin.sym} 2320 -130 0 0 {name=l309 sig_type=std_logic lab=vctrl}
C {nfet.sym} 2380 -20 0 1 {name=N36 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 2360 -20 0 0 {name=l311 sig_type=std_logic lab=vss}
T {as N37} 2324 -12 0 0 0.12 0.12 {}
C {nfet.sym} 2480 -20 0 0 {name=N37 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 2500 -20 0 1 {name=l314 sig_type=std_logic lab=vss}
T {32: over R9} 2510 -12 0 0 0.12 0.12 {}
C {res.sym} 2360 60 0 0 {name=R8 value=8k}
T {as R9} 2375 68 0 0 0.12 0.12 {}
C {res.sym} 2500 60 0 0 {name=R9 value=8k}
T {degenerated load} 2515 68 0 0 0.12 0.12 {}
N 2360 -100 2360 -70 {lab=dump_mirror}
N 2360 -70 2360 -50 {lab=dump_mirror}
N 2400 -20 2460 -20 {lab=dump_mirror}
N 2400 -20 2400 -70 {lab=dump_mirror}
N 2400 -70 2360 -70 {lab=dump_mirror}
N 2500 -100 2500 -75 {lab=dump}
N 2500 -75 2500 -50 {lab=dump}
N 2460 -130 2460 -75 {lab=dump}
N 2460 -75 2500 -75 {lab=dump}
N 2360 10 2360 30 {lab=dump_mirror_degen}
N 2500 10 2500 30 {lab=dump_degen}
N 2360 90 2360 200 {lab=vss}
N 2500 90 2500 200 {lab=vss}
C {cap.sym} 2580 20 0 0 {name=C4 value=1p}
T {holds dump through a pulse} 2595 28 0 0 0.12 0.12 {}
N 2580 -10 2580 -75 {lab=dump}
N 2580 -75 2500 -75 {lab=dump}
C {lab_pin.sym} 2580 -75 0 1 {name=l337 sig_type=std_logic lab=dump}
N 2580 50 2580 200 {lab=vss}
N -60 -300 20 -300 {lab=vdd}
N 20 -300 220 -300 {lab=vdd}
N 220 -300 520 -300 {lab=vdd}
N 520 -300 640 -300 {lab=vdd}
N 640 -300 740 -300 {lab=vdd}
N 740 -300 1520 -300 {lab=vdd}
N 1520 -300 1760 -300 {lab=vdd}
N 1760 -300 2020 -300 {lab=vdd}
N 2020 -300 2420 -300 {lab=vdd}
C {lab_pin.sym} -60 -300 0 0 {name=l348 sig_type=std_logic lab=vdd}
N -60 200 20 200 {lab=vss}
N 20 200 160 200 {lab=vss}
N 160 200 300 200 {lab=vss}
N 300 200 380 200 {lab=vss}
N 380 200 520 200 {lab=vss}
N 520 200 740 200 {lab=vss}
N 740 200 860 200 {lab=vss}
N 860 200 980 200 {lab=vss}
N 980 200 1100 200 {lab=vss}
N 1100 200 1220 200 {lab=vss}
C {lab_pin.sym} -60 200 0 0 {name=l359 sig_type=std_logic lab=vss}
N 1900 200 1960 200 {lab=vss}
N 1960 200 2100 200 {lab=vss}
N 2100 200 2180 200 {lab=vss}
N 2180 200 2360 200 {lab=vss}
N 2360 200 2500 200 {lab=vss}
N 2500 200 2580 200 {lab=vss}
C {lab_pin.sym} 1900 200 0 0 {name=l366 sig_type=std_logic lab=vss}
C {pfet.sym} 0 450 2 1 {name=N38 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 450 0 1 {name=l368 sig_type=std_logic lab=vdd}
T {logic load} 30 458 0 0 0.12 0.12 {}
C {pfet.sym} 120 450 2 1 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 450 0 1 {name=l371 sig_type=std_logic lab=vdd}
T {logic load} 150 458 0 0 0.12 0.12 {}
C {nfet.sym} 0 570 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l374 sig_type=std_logic lab=vss}
T {1 fin: late up turn-on balances the charge} 30 578 0 0 0.12 0.12 {}
C {nfet.sym} 0 660 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 660 0 1 {name=l377 sig_type=std_logic lab=vss}
T {stack} 30 668 0 0 0.12 0.12 {}
C {lab_pin.sym} -20 450 0 0 {name=l379 sig_type=std_logic lab=up}
C {lab_pin.sym} 100 450 0 0 {name=l380 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 570 0 0 {name=l381 sig_type=std_logic lab=up}
C {lab_pin.sym} -20 660 0 0 {name=l382 sig_type=std_logic lab=en}
N 20 420 20 380 {lab=vdd}
N 140 420 140 380 {lab=vdd}
N 20 480 20 510 {lab=up_b}
N 20 510 20 540 {lab=up_b}
N 20 510 140 510 {lab=up_b}
N 140 510 140 480 {lab=up_b}
N 20 600 20 630 {lab=up_stack}
N 20 690 20 760 {lab=vss}
C {pfet.sym} 260 450 2 1 {name=N42 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 450 0 1 {name=l392 sig_type=std_logic lab=vdd}
T {logic load} 290 458 0 0 0.12 0.12 {}
C {nfet.sym} 260 570 0 0 {name=N43 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 570 0 1 {name=l395 sig_type=std_logic lab=vss}
T {logic load} 290 578 0 0 0.12 0.12 {}
N 140 510 240 510 {lab=up_b}
N 240 450 240 510 {lab=up_b}
N 240 510 240 570 {lab=up_b}
N 280 420 280 380 {lab=vdd}
N 280 600 280 760 {lab=vss}
N 280 480 280 510 {lab=up_on}
N 280 510 280 540 {lab=up_on}
C {pfet.sym} 400 450 2 1 {name=N44 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 450 0 1 {name=l405 sig_type=std_logic lab=vdd}
T {4 fins: drives the up switch} 430 458 0 0 0.12 0.12 {}
C {nfet.sym} 400 570 0 0 {name=N45 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 570 0 1 {name=l408 sig_type=std_logic lab=vss}
T {as above} 430 578 0 0 0.12 0.12 {}
N 280 510 380 510 {lab=up_on}
N 380 450 380 510 {lab=up_on}
N 380 510 380 570 {lab=up_on}
N 420 420 420 380 {lab=vdd}
N 420 600 420 760 {lab=vss}
N 420 480 420 510 {lab=up_main}
N 420 510 420 540 {lab=up_main}
N 420 510 520 510 {lab=up_main}
C {lab_pin.sym} 520 510 0 1 {name=l418 sig_type=std_logic lab=up_main}
C {nfet.sym} 340 690 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 360 690 0 1 {name=l420 sig_type=std_logic lab=vss}
T {delay match} 370 698 0 0 0.12 0.12 {}
C {pfet.sym} 480 690 0 0 {name=N47 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 690 0 1 {name=l423 sig_type=std_logic lab=vdd}
T {1 fin: delay matches the inverter} 510 698 0 0 0.12 0.12 {}
C {lab_pin.sym} 320 690 0 0 {name=l425 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 690 0 0 {name=l426 sig_type=std_logic lab=vss}
N 380 570 380 640 {lab=up_on}
N 360 660 360 640 {lab=up_on}
N 360 640 380 640 {lab=up_on}
N 380 640 500 640 {lab=up_on}
N 500 640 500 660 {lab=up_on}
N 360 720 360 735 {lab=up_idle}
N 360 735 500 735 {lab=up_idle}
N 500 735 500 720 {lab=up_idle}
N 500 735 560 735 {lab=up_idle}
C {lab_pin.sym} 560 735 0 1 {name=l436 sig_type=std_logic lab=up_idle}
N -60 380 20 380 {lab=vdd}
N 20 380 140 380 {lab=vdd}
N 140 380 280 380 {lab=vdd}
N 280 380 420 380 {lab=vdd}
C {lab_pin.sym} -60 380 0 0 {name=l441 sig_type=std_logic lab=vdd}
N -60 760 20 760 {lab=vss}
N 20 760 280 760 {lab=vss}
N 280 760 420 760 {lab=vss}
C {lab_pin.sym} -60 760 0 0 {name=l445 sig_type=std_logic lab=vss}
C {pfet.sym} 700 450 2 1 {name=N48 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 450 0 1 {name=l447 sig_type=std_logic lab=vdd}
T {logic load} 730 458 0 0 0.12 0.12 {}
C {pfet.sym} 820 450 2 1 {name=N49 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 840 450 0 1 {name=l450 sig_type=std_logic lab=vdd}
T {logic load} 850 458 0 0 0.12 0.12 {}
C {nfet.sym} 700 570 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 570 0 1 {name=l453 sig_type=std_logic lab=vss}
T {2 fins: logic load} 730 578 0 0 0.12 0.12 {}
C {nfet.sym} 700 660 0 0 {name=N51 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 660 0 1 {name=l456 sig_type=std_logic lab=vss}
T {stack} 730 668 0 0 0.12 0.12 {}
C {lab_pin.sym} 680 450 0 0 {name=l458 sig_type=std_logic lab=dn}
C {lab_pin.sym} 800 450 0 0 {name=l459 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 570 0 0 {name=l460 sig_type=std_logic lab=dn}
C {lab_pin.sym} 680 660 0 0 {name=l461 sig_type=std_logic lab=en}
N 720 420 720 380 {lab=vdd}
N 840 420 840 380 {lab=vdd}
N 720 480 720 510 {lab=dn_b}
N 720 510 720 540 {lab=dn_b}
N 720 510 840 510 {lab=dn_b}
N 840 510 840 480 {lab=dn_b}
N 720 600 720 630 {lab=dn_stack}
N 720 690 720 760 {lab=vss}
C {pfet.sym} 960 450 2 1 {name=N52 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 450 0 1 {name=l471 sig_type=std_logic lab=vdd}
T {logic load} 990 458 0 0 0.12 0.12 {}
C {nfet.sym} 960 570 0 0 {name=N53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 570 0 1 {name=l474 sig_type=std_logic lab=vss}
T {logic load} 990 578 0 0 0.12 0.12 {}
N 840 510 940 510 {lab=dn_b}
N 940 450 940 510 {lab=dn_b}
N 940 510 940 570 {lab=dn_b}
N 980 420 980 380 {lab=vdd}
N 980 600 980 760 {lab=vss}
N 980 480 980 510 {lab=dn_on}
N 980 510 980 540 {lab=dn_on}
C {pfet.sym} 1100 450 2 1 {name=N56 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 450 0 1 {name=l484 sig_type=std_logic lab=vdd}
T {logic load} 1130 458 0 0 0.12 0.12 {}
C {nfet.sym} 1100 570 0 0 {name=N57 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 570 0 1 {name=l487 sig_type=std_logic lab=vss}
T {as above} 1130 578 0 0 0.12 0.12 {}
N 980 510 1080 510 {lab=dn_on}
N 1080 450 1080 510 {lab=dn_on}
N 1080 510 1080 570 {lab=dn_on}
N 1120 420 1120 380 {lab=vdd}
N 1120 600 1120 760 {lab=vss}
N 1120 480 1120 510 {lab=dn_idle}
N 1120 510 1120 540 {lab=dn_idle}
N 1120 510 1220 510 {lab=dn_idle}
C {lab_pin.sym} 1220 510 0 1 {name=l497 sig_type=std_logic lab=dn_idle}
C {nfet.sym} 1040 690 0 0 {name=N54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 690 0 1 {name=l499 sig_type=std_logic lab=vss}
T {delay match} 1070 698 0 0 0.12 0.12 {}
C {pfet.sym} 1180 690 0 0 {name=N55 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1200 690 0 1 {name=l502 sig_type=std_logic lab=vdd}
T {1 fin: as up} 1210 698 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 690 0 0 {name=l504 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 690 0 0 {name=l505 sig_type=std_logic lab=vss}
N 1080 570 1080 640 {lab=dn_on}
N 1060 660 1060 640 {lab=dn_on}
N 1060 640 1080 640 {lab=dn_on}
N 1080 640 1200 640 {lab=dn_on}
N 1200 640 1200 660 {lab=dn_on}
N 1060 720 1060 735 {lab=dn_main}
N 1060 735 1200 735 {lab=dn_main}
N 1200 735 1200 720 {lab=dn_main}
N 1200 735 1260 735 {lab=dn_main}
C {lab_pin.sym} 1260 735 0 1 {name=l515 sig_type=std_logic lab=dn_main}
N 640 380 720 380 {lab=vdd}
N 720 380 840 380 {lab=vdd}
N 840 380 980 380 {lab=vdd}
N 980 380 1120 380 {lab=vdd}
C {lab_pin.sym} 640 380 0 0 {name=l520 sig_type=std_logic lab=vdd}
N 640 760 720 760 {lab=vss}
N 720 760 980 760 {lab=vss}
N 980 760 1120 760 {lab=vss}
C {lab_pin.sym} 640 760 0 0 {name=l524 sig_type=std_logic lab=vss}
