v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-powered divide-by-2} -200 -420 0 0 0.5 0.5 {}
C {iopin.sym} -500 -240 0 1 {name=p1 lab=dp}
C {iopin.sym} 500 -240 0 0 {name=p2 lab=dn}
C {iopin.sym} -780 1260 0 1 {name=p3 lab=trim2}
C {iopin.sym} -780 860 0 1 {name=p4 lab=trim1}
C {iopin.sym} -780 460 0 1 {name=p5 lab=trim0}
C {iopin.sym} -700 -360 0 1 {name=p6 lab=vlo}
C {iopin.sym} -700 -330 0 1 {name=p7 lab=vhi}
C {iopin.sym} -700 -300 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 1 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, 40 um for a start-up margin of 1.5 at slow-cold} -640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, mirror of M1} 360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 -60 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {cross coupling, 5x the gate} -290 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -60 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {cross coupling, 5x the gate} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 60 2 0 {name=R1 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate bias below threshold, no dc current, 5 ns} -110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 60 2 0 {name=R2 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate bias} 130 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -240 3 0 {name=C3 model=cap_cmim w=20e-6 l=13.2e-6 m=1 spiceprefix=X}
T {fixed tank cap, every code divides at fast-hot-low} -130 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -140 470 0 0 {name=C4 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
T {trim bit 0, dp side, steps 2.5 %} -300 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 470 0 0 {name=C5 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
T {trim bit 0, dn side} 150 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 3 0 {name=M3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, on when trim0 = 1} 20 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 530 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {plate bias, vhi when off} -370 575 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 530 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {plate bias} 250 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 400 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter on vhi, leakage only} -580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 520 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} -510 510 0 0 0.2 0.2 {}
T {gate feed, 20 kOhm lets the gate ride the plates' common swing, under 1.65 V} 20 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -140 870 0 0 {name=C6 model=cap_cmim w=6.3e-6 l=12.6e-6 m=1 spiceprefix=X}
T {trim bit 1, dp side, steps 2.5 %} -300 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 870 0 0 {name=C7 model=cap_cmim w=6.3e-6 l=12.6e-6 m=1 spiceprefix=X}
T {trim bit 1, dn side} 150 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 3 0 {name=M6 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, on when trim1 = 1} 20 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 930 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {plate bias, vhi when off} -370 975 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 930 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {plate bias} 250 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 800 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter on vhi, leakage only} -580 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 920 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} -510 910 0 0 0.2 0.2 {}
T {gate feed} 20 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -140 1270 0 0 {name=C8 model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
T {trim bit 2, dp side, steps 2.5 %} -300 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 1270 0 0 {name=C9 model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
T {trim bit 2, dn side} 150 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 3 0 {name=M9 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, on when trim2 = 1} 20 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 1330 0 0 {name=R7 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {plate bias, vhi when off} -370 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 1330 0 0 {name=R8 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {plate bias} 250 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 1200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter on vhi, leakage only} -580 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 1320 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} -510 1310 0 0 0.2 0.2 {}
T {gate feed} 20 1400 0 0 0.2 0.2 {}
C {capa.sym} -420 -210 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire estimate} -530 -200 0 0 0.2 0.2 {}
C {capa.sym} 420 -210 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire estimate} 470 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 610 2 0 {name=R9 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1010 2 0 {name=R10 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1410 2 0 {name=R11 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -320 0 -330 0 {lab=vss}
N -330 0 -330 30 {lab=vss}
N -330 30 -320 30 {lab=vss}
N 320 0 330 0 {lab=vss}
N 330 0 330 30 {lab=vss}
N 330 30 320 30 {lab=vss}
N -280 0 -150 0 {lab=gp}
N -150 0 -120 0 {lab=gp}
N -120 -30 -120 0 {lab=gp}
N -120 0 -120 30 {lab=gp}
N 280 0 150 0 {lab=gn}
N 150 0 120 0 {lab=gn}
N 120 -30 120 0 {lab=gn}
N 120 0 120 30 {lab=gn}
N -500 -240 -420 -240 {lab=dp}
N -420 -240 -320 -240 {lab=dp}
N -320 -240 -30 -240 {lab=dp}
N -320 -240 -320 -30 {lab=dp}
N 500 -240 420 -240 {lab=dn}
N 420 -240 320 -240 {lab=dn}
N 320 -240 30 -240 {lab=dn}
N 320 -240 320 -30 {lab=dn}
N -30 500 -80 500 {lab=a0}
N -80 500 -140 500 {lab=a0}
N -140 500 -240 500 {lab=a0}
N 30 500 100 500 {lab=b0}
N 100 500 140 500 {lab=b0}
N 140 500 240 500 {lab=b0}
N 0 500 0 420 {lab=vss}
N -620 400 -610 400 {lab=vhi}
N -610 400 -610 370 {lab=vhi}
N -610 370 -620 370 {lab=vhi}
N -620 520 -610 520 {lab=vss}
N -610 520 -610 550 {lab=vss}
N -610 550 -620 550 {lab=vss}
N -660 400 -660 460 {lab=trim0}
N -660 460 -660 520 {lab=trim0}
N -780 460 -720 460 {lab=trim0}
N -720 460 -660 460 {lab=trim0}
N -620 430 -620 460 {lab=off0}
N -620 460 -620 490 {lab=off0}
N -620 460 -460 460 {lab=off0}
N -460 460 -380 460 {lab=off0}
N -380 460 -380 560 {lab=off0}
N -380 560 -240 560 {lab=off0}
N -380 460 -380 360 {lab=off0}
N -380 360 420 360 {lab=off0}
N 420 360 420 560 {lab=off0}
N 420 560 240 560 {lab=off0}
N 0 540 0 560 {lab=g0}
N 0 560 0 580 {lab=g0}
N -720 460 -720 640 {lab=trim0}
N -720 640 0 640 {lab=trim0}
N -30 900 -80 900 {lab=a1}
N -80 900 -140 900 {lab=a1}
N -140 900 -240 900 {lab=a1}
N 30 900 100 900 {lab=b1}
N 100 900 140 900 {lab=b1}
N 140 900 240 900 {lab=b1}
N 0 900 0 820 {lab=vss}
N -620 800 -610 800 {lab=vhi}
N -610 800 -610 770 {lab=vhi}
N -610 770 -620 770 {lab=vhi}
N -620 920 -610 920 {lab=vss}
N -610 920 -610 950 {lab=vss}
N -610 950 -620 950 {lab=vss}
N -660 800 -660 860 {lab=trim1}
N -660 860 -660 920 {lab=trim1}
N -780 860 -720 860 {lab=trim1}
N -720 860 -660 860 {lab=trim1}
N -620 830 -620 860 {lab=off1}
N -620 860 -620 890 {lab=off1}
N -620 860 -460 860 {lab=off1}
N -460 860 -380 860 {lab=off1}
N -380 860 -380 960 {lab=off1}
N -380 960 -240 960 {lab=off1}
N -380 860 -380 760 {lab=off1}
N -380 760 420 760 {lab=off1}
N 420 760 420 960 {lab=off1}
N 420 960 240 960 {lab=off1}
N 0 940 0 960 {lab=g1}
N 0 960 0 980 {lab=g1}
N -720 860 -720 1040 {lab=trim1}
N -720 1040 0 1040 {lab=trim1}
N -30 1300 -80 1300 {lab=a2}
N -80 1300 -140 1300 {lab=a2}
N -140 1300 -240 1300 {lab=a2}
N 30 1300 100 1300 {lab=b2}
N 100 1300 140 1300 {lab=b2}
N 140 1300 240 1300 {lab=b2}
N 0 1300 0 1220 {lab=vss}
N -620 1200 -610 1200 {lab=vhi}
N -610 1200 -610 1170 {lab=vhi}
N -610 1170 -620 1170 {lab=vhi}
N -620 1320 -610 1320 {lab=vss}
N -610 1320 -610 1350 {lab=vss}
N -610 1350 -620 1350 {lab=vss}
N -660 1200 -660 1260 {lab=trim2}
N -660 1260 -660 1320 {lab=trim2}
N -780 1260 -720 1260 {lab=trim2}
N -720 1260 -660 1260 {lab=trim2}
N -620 1230 -620 1260 {lab=off2}
N -620 1260 -620 1290 {lab=off2}
N -620 1260 -460 1260 {lab=off2}
N -460 1260 -380 1260 {lab=off2}
N -380 1260 -380 1360 {lab=off2}
N -380 1360 -240 1360 {lab=off2}
N -380 1260 -380 1160 {lab=off2}
N -380 1160 420 1160 {lab=off2}
N 420 1160 420 1360 {lab=off2}
N 420 1360 240 1360 {lab=off2}
N 0 1340 0 1360 {lab=g2}
N 0 1360 0 1380 {lab=g2}
N -720 1260 -720 1440 {lab=trim2}
N -720 1440 0 1440 {lab=trim2}
C {lab_pin.sym} -320 30 3 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 30 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -90 1 0 {name=l3 sig_type=std_logic lab=dn}
C {lab_pin.sym} 120 -90 1 0 {name=l4 sig_type=std_logic lab=dp}
C {lab_pin.sym} -120 90 3 0 {name=l5 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 120 90 3 0 {name=l6 sig_type=std_logic lab=vlo}
C {lab_wire.sym} -150 0 0 0 {name=l7 sig_type=std_logic lab=gp}
C {lab_wire.sym} 150 0 0 0 {name=l8 sig_type=std_logic lab=gn}
C {lab_pin.sym} -140 440 1 0 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 140 440 1 0 {name=l10 sig_type=std_logic lab=dn}
C {lab_pin.sym} 0 420 1 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} -80 500 0 0 {name=l12 sig_type=std_logic lab=a0}
C {lab_wire.sym} 100 500 0 0 {name=l13 sig_type=std_logic lab=b0}
C {lab_pin.sym} -620 370 1 0 {name=l14 sig_type=std_logic lab=vhi}
C {lab_pin.sym} -620 550 3 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} -460 460 0 0 {name=l16 sig_type=std_logic lab=off0}
C {lab_wire.sym} 0 560 0 0 {name=l17 sig_type=std_logic lab=g0}
C {lab_pin.sym} -140 840 1 0 {name=l18 sig_type=std_logic lab=dp}
C {lab_pin.sym} 140 840 1 0 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 0 820 1 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} -80 900 0 0 {name=l21 sig_type=std_logic lab=a1}
C {lab_wire.sym} 100 900 0 0 {name=l22 sig_type=std_logic lab=b1}
C {lab_pin.sym} -620 770 1 0 {name=l23 sig_type=std_logic lab=vhi}
C {lab_pin.sym} -620 950 3 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} -460 860 0 0 {name=l25 sig_type=std_logic lab=off1}
C {lab_wire.sym} 0 960 0 0 {name=l26 sig_type=std_logic lab=g1}
C {lab_pin.sym} -140 1240 1 0 {name=l27 sig_type=std_logic lab=dp}
C {lab_pin.sym} 140 1240 1 0 {name=l28 sig_type=std_logic lab=dn}
C {lab_pin.sym} 0 1220 1 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} -80 1300 0 0 {name=l30 sig_type=std_logic lab=a2}
C {lab_wire.sym} 100 1300 0 0 {name=l31 sig_type=std_logic lab=b2}
C {lab_pin.sym} -620 1170 1 0 {name=l32 sig_type=std_logic lab=vhi}
C {lab_pin.sym} -620 1350 3 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_wire.sym} -460 1260 0 0 {name=l34 sig_type=std_logic lab=off2}
C {lab_wire.sym} 0 1360 0 0 {name=l35 sig_type=std_logic lab=g2}
C {lab_pin.sym} -420 -180 3 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -180 3 0 {name=l37 sig_type=std_logic lab=vss}
