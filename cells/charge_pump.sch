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
C {ipin.sym} -400 -180 0 0 {name=p5 lab=icp0}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=icp1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=icp2}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=icp3}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=icp4}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=icp5}
C {ipin.sym} -400 0 0 0 {name=p11 lab=en}
C {ipin.sym} -400 30 0 0 {name=p12 lab=vref}
C {iopin.sym} -400 60 0 0 {name=p13 lab=vctrl}
T {bias and set loop} -20 -360 0 0 0.3 0.3 {}
T {current DAC} 680 -360 0 0 0.3 0.3 {}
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
C {res.sym} 520 -200 0 0 {name=R2 value=92k}
T {VDD - vref across it, so Icp R holds over corners} 535 -192 0 0 0.12 0.12 {}
C {nfet.sym} 500 60 0 0 {name=N7 model=nmos_lvt l=40n nfin=40}
C {lab_pin.sym} 520 60 0 1 {name=l72 sig_type=std_logic lab=vss}
T {40 fins: mirror reference} 530 68 0 0 0.12 0.12 {}
C {res.sym} 520 140 0 0 {name=R10 value=10.8k}
T {60 mV at 5.6 uA} 535 148 0 0 0.12 0.12 {}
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
C {res.sym} 740 -240 0 0 {name=R3 value=32k}
T {4 x R4, legs in the leg block} 755 -232 0 0 0.12 0.12 {}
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
C {res.sym} 1520 -260 0 0 {name=R4 value=8k}
T {80 mV at code 0, legs keep 80 to 115 mV} 1535 -252 0 0 0.12 0.12 {}
C {pfet.sym} 1500 -190 2 1 {name=N18 model=pmos_lvt l=40n nfin=192}
C {lab_pin.sym} 1520 -190 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {192 fins: 1.7% a pair at 80 mV} 1530 -182 0 0 0.12 0.12 {}
N 1520 -290 1520 -300 {lab=vdd}
N 1520 -230 1520 -220 {lab=source_degen}
C {lab_pin.sym} 1480 -190 0 0 {name=l178 sig_type=std_logic lab=source_bias}
C {pfet.sym} 1500 -80 2 1 {name=N20 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1520 -80 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {4 fins: 45 uA within 60 mV, least charge} 1530 -72 0 0 0.12 0.12 {}
C {pfet.sym} 1600 -80 2 1 {name=N21 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 -80 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {as N20} 1630 -72 0 0 0.12 0.12 {}
T {steered pair: the source node stays at vctrl} 1470 -30 0 0 0.15 0.15 {}
N 1520 -160 1520 -130 {lab=source}
N 1520 -130 1520 -110 {lab=source}
N 1520 -130 1620 -130 {lab=source}
N 1620 -130 1620 -110 {lab=source}
C {lab_pin.sym} 1480 -80 0 0 {name=l190 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 1580 -80 0 0 {name=l191 sig_type=std_logic lab=up_idle}
C {nfet.sym} 1500 60 0 0 {name=N24 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1520 60 0 1 {name=l193 sig_type=std_logic lab=vss}
T {4 fins: 45 uA within 60 mV, least charge} 1530 68 0 0 0.12 0.12 {}
C {nfet.sym} 1600 60 0 0 {name=N25 model=nmos_slvt l=20n nfin=4}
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
C {res.sym} 1520 230 0 0 {name=R6 value=6k}
T {60 mV at code 0: sink headroom at 0.30 VDD} 1535 238 0 0 0.12 0.12 {}
N 1520 90 1520 110 {lab=sink}
N 1520 110 1520 130 {lab=sink}
N 1520 110 1620 110 {lab=sink}
N 1620 110 1620 90 {lab=sink}
C {lab_pin.sym} 1480 160 0 0 {name=l217 sig_type=std_logic lab=sink_bias}
N 1520 190 1520 200 {lab=sink_degen}
N 1520 260 1520 280 {lab=vss}
C {res.sym} 1760 -260 0 0 {name=R5 value=8k}
T {copy of R4} 1775 -252 0 0 0.12 0.12 {}
C {pfet.sym} 1740 -190 2 1 {name=N19 model=pmos_lvt l=40n nfin=192}
C {lab_pin.sym} 1760 -190 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {copy of N18} 1770 -182 0 0 0.12 0.12 {}
N 1760 -290 1760 -300 {lab=vdd}
N 1760 -230 1760 -220 {lab=replica_source_degen}
C {lab_pin.sym} 1720 -190 0 0 {name=l227 sig_type=std_logic lab=source_bias}
C {pfet.sym} 1740 -80 2 1 {name=N22 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1760 -80 0 1 {name=l229 sig_type=std_logic lab=vdd}
T {copy of N20} 1770 -72 0 0 0.12 0.12 {}
C {nfet.sym} 1740 60 0 0 {name=N23 model=nmos_slvt l=20n nfin=4}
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
C {res.sym} 1760 230 0 0 {name=R7 value=6k}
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
C {nfet.sym} 720 80 0 0 {name=N8 model=nmos_lvt l=40n nfin=18}
C {lab_pin.sym} 740 80 0 1 {name=m1 sig_type=std_logic lab=vss}
T {18 fins: 10 uA at code 0} 750 88 0 0 0.12 0.12 {}
C {res.sym} 740 150 0 0 {name=R11 value=24k}
T {60 mV at 2.5 uA} 755 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 700 80 0 0 {name=m2 sig_type=std_logic lab=set_gate}
N 740 50 740 -90 {lab=source_bias}
N 740 110 740 120 {lab=base_degen}
N 740 180 740 200 {lab=vss}
C {nfet.sym} 820 80 0 0 {name=N9 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 840 80 0 1 {name=m3 sig_type=std_logic lab=vss}
T {1 step} 850 88 0 0 0.12 0.12 {}
C {nfet.sym} 820 -20 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 840 -20 0 1 {name=m4 sig_type=std_logic lab=vss}
T {icp0} 850 -12 0 0 0.12 0.12 {}
C {res.sym} 840 150 0 0 {name=R12 value=432k}
T {R11 x 18/1} 855 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 800 80 0 0 {name=m5 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 800 -20 0 0 {name=m6 sig_type=std_logic lab=icp0}
N 840 10 840 50 {lab=seg0}
N 840 110 840 120 {lab=seg0_degen}
N 840 180 840 200 {lab=vss}
N 840 -50 840 -90 {lab=source_bias}
C {nfet.sym} 920 80 0 0 {name=N11 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 940 80 0 1 {name=m7 sig_type=std_logic lab=vss}
T {2 steps} 950 88 0 0 0.12 0.12 {}
C {nfet.sym} 920 -20 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 -20 0 1 {name=m8 sig_type=std_logic lab=vss}
T {icp1} 950 -12 0 0 0.12 0.12 {}
C {res.sym} 940 150 0 0 {name=R13 value=216k}
T {R11 x 18/2} 955 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 900 80 0 0 {name=m9 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 900 -20 0 0 {name=m10 sig_type=std_logic lab=icp1}
N 940 10 940 50 {lab=seg1}
N 940 110 940 120 {lab=seg1_degen}
N 940 180 940 200 {lab=vss}
N 940 -50 940 -90 {lab=source_bias}
C {nfet.sym} 1020 80 0 0 {name=N13 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1040 80 0 1 {name=m11 sig_type=std_logic lab=vss}
T {4 steps} 1050 88 0 0 0.12 0.12 {}
C {nfet.sym} 1020 -20 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1040 -20 0 1 {name=m12 sig_type=std_logic lab=vss}
T {icp2} 1050 -12 0 0 0.12 0.12 {}
C {res.sym} 1040 150 0 0 {name=R14 value=108k}
T {R11 x 18/4} 1055 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 1000 80 0 0 {name=m13 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 1000 -20 0 0 {name=m14 sig_type=std_logic lab=icp2}
N 1040 10 1040 50 {lab=seg2}
N 1040 110 1040 120 {lab=seg2_degen}
N 1040 180 1040 200 {lab=vss}
N 1040 -50 1040 -90 {lab=source_bias}
C {nfet.sym} 1120 80 0 0 {name=N15 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1140 80 0 1 {name=m15 sig_type=std_logic lab=vss}
T {8 steps} 1150 88 0 0 0.12 0.12 {}
C {nfet.sym} 1120 -20 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 -20 0 1 {name=m16 sig_type=std_logic lab=vss}
T {icp3} 1150 -12 0 0 0.12 0.12 {}
C {res.sym} 1140 150 0 0 {name=R15 value=54k}
T {R11 x 18/8} 1155 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 1100 80 0 0 {name=m17 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 1100 -20 0 0 {name=m18 sig_type=std_logic lab=icp3}
N 1140 10 1140 50 {lab=seg3}
N 1140 110 1140 120 {lab=seg3_degen}
N 1140 180 1140 200 {lab=vss}
N 1140 -50 1140 -90 {lab=source_bias}
C {nfet.sym} 1220 80 0 0 {name=N58 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 1240 80 0 1 {name=m19 sig_type=std_logic lab=vss}
T {16 steps} 1250 88 0 0 0.12 0.12 {}
C {nfet.sym} 1220 -20 0 0 {name=N59 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1240 -20 0 1 {name=m20 sig_type=std_logic lab=vss}
T {icp4} 1250 -12 0 0 0.12 0.12 {}
C {res.sym} 1240 150 0 0 {name=R16 value=27k}
T {R11 x 18/16} 1255 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 1200 80 0 0 {name=m21 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 1200 -20 0 0 {name=m22 sig_type=std_logic lab=icp4}
N 1240 10 1240 50 {lab=seg4}
N 1240 110 1240 120 {lab=seg4_degen}
N 1240 180 1240 200 {lab=vss}
N 1240 -50 1240 -90 {lab=source_bias}
C {nfet.sym} 1320 80 0 0 {name=N60 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 1340 80 0 1 {name=m23 sig_type=std_logic lab=vss}
T {32 steps} 1350 88 0 0 0.12 0.12 {}
C {nfet.sym} 1320 -20 0 0 {name=N61 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1340 -20 0 1 {name=m24 sig_type=std_logic lab=vss}
T {icp5} 1350 -12 0 0 0.12 0.12 {}
C {res.sym} 1340 150 0 0 {name=R17 value=13.5k}
T {R11 x 18/32} 1355 158 0 0 0.12 0.12 {}
C {lab_pin.sym} 1300 80 0 0 {name=m25 sig_type=std_logic lab=set_gate}
C {lab_pin.sym} 1300 -20 0 0 {name=m26 sig_type=std_logic lab=icp5}
N 1340 10 1340 50 {lab=seg5}
N 1340 110 1340 120 {lab=seg5_degen}
N 1340 180 1340 200 {lab=vss}
N 1340 -50 1340 -90 {lab=source_bias}
N 740 -90 840 -90 {lab=source_bias}
N 840 -90 940 -90 {lab=source_bias}
N 940 -90 1040 -90 {lab=source_bias}
N 1040 -90 1140 -90 {lab=source_bias}
N 1140 -90 1240 -90 {lab=source_bias}
N 1240 -90 1340 -90 {lab=source_bias}
N 1340 -90 1380 -90 {lab=source_bias}
C {lab_pin.sym} 1380 -90 0 1 {name=m27 sig_type=std_logic lab=source_bias}
N 740 200 840 200 {lab=vss}
N 840 200 940 200 {lab=vss}
N 940 200 1040 200 {lab=vss}
N 1040 200 1140 200 {lab=vss}
N 1140 200 1240 200 {lab=vss}
N 1240 200 1340 200 {lab=vss}
T {drain switches carry no matched current} 830 12 0 0 0.15 0.15 {}
T {degeneration legs: icp4 and icp5 add conductance as they add current} 2700 -360 0 0 0.3 0.3 {}
T {diode: 4 x the source legs} 2700 -305 0 0 0.15 0.15 {}
C {pfet.sym} 2700 -260 2 1 {name=N62 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2720 -260 0 1 {name=m28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -260 0 0 {name=m29 sig_type=std_logic lab=icp4_b}
N 2720 -290 2720 -300 {lab=vdd}
C {lab_pin.sym} 2720 -300 0 1 {name=m30 sig_type=std_logic lab=vdd}
C {res.sym} 2720 -200 0 0 {name=R18 value=36k}
N 2720 -170 2800 -170 {lab=diode_degen}
C {lab_pin.sym} 2800 -170 0 1 {name=m31 sig_type=std_logic lab=diode_degen}
T {16/18 of the base, 1 fin} 2815 -252 0 0 0.12 0.12 {}
C {pfet.sym} 2960 -260 2 1 {name=N63 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2980 -260 0 1 {name=m32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 -260 0 0 {name=m33 sig_type=std_logic lab=icp5_b}
N 2980 -290 2980 -300 {lab=vdd}
C {lab_pin.sym} 2980 -300 0 1 {name=m34 sig_type=std_logic lab=vdd}
C {res.sym} 2980 -200 0 0 {name=R19 value=18k}
N 2980 -170 3060 -170 {lab=diode_degen}
C {lab_pin.sym} 3060 -170 0 1 {name=m35 sig_type=std_logic lab=diode_degen}
T {32/18 of the base, 2 fins} 3075 -252 0 0 0.12 0.12 {}
T {up source} 2700 -135 0 0 0.15 0.15 {}
C {pfet.sym} 2700 -90 2 1 {name=N64 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2720 -90 0 1 {name=m36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -90 0 0 {name=m37 sig_type=std_logic lab=icp4_b}
N 2720 -120 2720 -130 {lab=vdd}
C {lab_pin.sym} 2720 -130 0 1 {name=m38 sig_type=std_logic lab=vdd}
C {res.sym} 2720 -30 0 0 {name=R20 value=9k}
N 2720 0 2800 0 {lab=source_degen}
C {lab_pin.sym} 2800 0 0 1 {name=m39 sig_type=std_logic lab=source_degen}
T {16/18 of the base, 4 fins} 2815 -82 0 0 0.12 0.12 {}
C {pfet.sym} 2960 -90 2 1 {name=N65 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2980 -90 0 1 {name=m40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 -90 0 0 {name=m41 sig_type=std_logic lab=icp5_b}
N 2980 -120 2980 -130 {lab=vdd}
C {lab_pin.sym} 2980 -130 0 1 {name=m42 sig_type=std_logic lab=vdd}
C {res.sym} 2980 -30 0 0 {name=R21 value=4.5k}
N 2980 0 3060 0 {lab=source_degen}
C {lab_pin.sym} 3060 0 0 1 {name=m43 sig_type=std_logic lab=source_degen}
T {32/18 of the base, 8 fins} 3075 -82 0 0 0.12 0.12 {}
T {replica source, copy of the up source} 2700 35 0 0 0.15 0.15 {}
C {pfet.sym} 2700 80 2 1 {name=N66 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2720 80 0 1 {name=m44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 80 0 0 {name=m45 sig_type=std_logic lab=icp4_b}
N 2720 50 2720 40 {lab=vdd}
C {lab_pin.sym} 2720 40 0 1 {name=m46 sig_type=std_logic lab=vdd}
C {res.sym} 2720 140 0 0 {name=R22 value=9k}
N 2720 170 2800 170 {lab=replica_source_degen}
C {lab_pin.sym} 2800 170 0 1 {name=m47 sig_type=std_logic lab=replica_source_degen}
T {16/18 of the base, 4 fins} 2815 88 0 0 0.12 0.12 {}
C {pfet.sym} 2960 80 2 1 {name=N67 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2980 80 0 1 {name=m48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 80 0 0 {name=m49 sig_type=std_logic lab=icp5_b}
N 2980 50 2980 40 {lab=vdd}
C {lab_pin.sym} 2980 40 0 1 {name=m50 sig_type=std_logic lab=vdd}
C {res.sym} 2980 140 0 0 {name=R23 value=4.5k}
N 2980 170 3060 170 {lab=replica_source_degen}
C {lab_pin.sym} 3060 170 0 1 {name=m51 sig_type=std_logic lab=replica_source_degen}
T {32/18 of the base, 8 fins} 3075 88 0 0 0.12 0.12 {}
T {down sink} 2700 205 0 0 0.15 0.15 {}
C {res.sym} 2720 250 0 0 {name=R24 value=6.75k}
N 2720 220 2800 220 {lab=sink_degen}
C {lab_pin.sym} 2800 220 0 1 {name=m52 sig_type=std_logic lab=sink_degen}
C {nfet.sym} 2700 310 0 0 {name=N68 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2720 310 0 1 {name=m53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 310 0 0 {name=m54 sig_type=std_logic lab=icp4}
N 2720 340 2720 350 {lab=vss}
C {lab_pin.sym} 2720 350 0 1 {name=m55 sig_type=std_logic lab=vss}
T {16/18 of the base, 4 fins} 2815 258 0 0 0.12 0.12 {}
C {res.sym} 2980 250 0 0 {name=R25 value=3.375k}
N 2980 220 3060 220 {lab=sink_degen}
C {lab_pin.sym} 3060 220 0 1 {name=m56 sig_type=std_logic lab=sink_degen}
C {nfet.sym} 2960 310 0 0 {name=N69 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2980 310 0 1 {name=m57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 310 0 0 {name=m58 sig_type=std_logic lab=icp5}
N 2980 340 2980 350 {lab=vss}
C {lab_pin.sym} 2980 350 0 1 {name=m59 sig_type=std_logic lab=vss}
T {32/18 of the base, 8 fins} 3075 258 0 0 0.12 0.12 {}
T {replica sink, copy of the down sink} 2700 375 0 0 0.15 0.15 {}
C {res.sym} 2720 420 0 0 {name=R26 value=6.75k}
N 2720 390 2800 390 {lab=replica_sink_degen}
C {lab_pin.sym} 2800 390 0 1 {name=m60 sig_type=std_logic lab=replica_sink_degen}
C {nfet.sym} 2700 480 0 0 {name=N70 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2720 480 0 1 {name=m61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 480 0 0 {name=m62 sig_type=std_logic lab=icp4}
N 2720 510 2720 520 {lab=vss}
C {lab_pin.sym} 2720 520 0 1 {name=m63 sig_type=std_logic lab=vss}
T {16/18 of the base, 4 fins} 2815 428 0 0 0.12 0.12 {}
C {res.sym} 2980 420 0 0 {name=R27 value=3.375k}
N 2980 390 3060 390 {lab=replica_sink_degen}
C {lab_pin.sym} 3060 390 0 1 {name=m64 sig_type=std_logic lab=replica_sink_degen}
C {nfet.sym} 2960 480 0 0 {name=N71 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2980 480 0 1 {name=m65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 480 0 0 {name=m66 sig_type=std_logic lab=icp5}
N 2980 510 2980 520 {lab=vss}
C {lab_pin.sym} 2980 520 0 1 {name=m67 sig_type=std_logic lab=vss}
T {32/18 of the base, 8 fins} 3075 428 0 0 0.12 0.12 {}
T {bits for the pmos legs} 2700 600 0 0 0.3 0.3 {}
C {pfet.sym} 2720 680 2 1 {name=N72 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2740 680 0 1 {name=m68 sig_type=std_logic lab=vdd}
T {static: 1 fin} 2750 688 0 0 0.12 0.12 {}
C {nfet.sym} 2720 780 0 0 {name=N73 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2740 780 0 1 {name=m69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 680 0 0 {name=m70 sig_type=std_logic lab=icp4}
C {lab_pin.sym} 2700 780 0 0 {name=m71 sig_type=std_logic lab=icp4}
N 2740 650 2740 640 {lab=vdd}
C {lab_pin.sym} 2740 640 0 1 {name=m72 sig_type=std_logic lab=vdd}
N 2740 810 2740 820 {lab=vss}
C {lab_pin.sym} 2740 820 0 1 {name=m73 sig_type=std_logic lab=vss}
N 2740 710 2740 730 {lab=icp4_b}
N 2740 730 2740 750 {lab=icp4_b}
N 2740 730 2800 730 {lab=icp4_b}
C {lab_pin.sym} 2800 730 0 1 {name=m74 sig_type=std_logic lab=icp4_b}
C {pfet.sym} 2980 680 2 1 {name=N74 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3000 680 0 1 {name=m75 sig_type=std_logic lab=vdd}
T {static: 1 fin} 3010 688 0 0 0.12 0.12 {}
C {nfet.sym} 2980 780 0 0 {name=N75 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3000 780 0 1 {name=m76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 680 0 0 {name=m77 sig_type=std_logic lab=icp5}
C {lab_pin.sym} 2960 780 0 0 {name=m78 sig_type=std_logic lab=icp5}
N 3000 650 3000 640 {lab=vdd}
C {lab_pin.sym} 3000 640 0 1 {name=m79 sig_type=std_logic lab=vdd}
N 3000 810 3000 820 {lab=vss}
C {lab_pin.sym} 3000 820 0 1 {name=m80 sig_type=std_logic lab=vss}
N 3000 710 3000 730 {lab=icp5_b}
N 3000 730 3000 750 {lab=icp5_b}
N 3000 730 3060 730 {lab=icp5_b}
C {lab_pin.sym} 3060 730 0 1 {name=m81 sig_type=std_logic lab=icp5_b}
C {lab_pin.sym} 740 -210 0 1 {name=m82 sig_type=std_logic lab=diode_degen}
C {lab_pin.sym} 1520 -230 0 1 {name=m83 sig_type=std_logic lab=source_degen}
C {lab_pin.sym} 1760 -230 0 1 {name=m84 sig_type=std_logic lab=replica_source_degen}
C {lab_pin.sym} 1520 200 0 1 {name=m85 sig_type=std_logic lab=sink_degen}
C {lab_pin.sym} 1760 200 0 1 {name=m86 sig_type=std_logic lab=replica_sink_degen}
