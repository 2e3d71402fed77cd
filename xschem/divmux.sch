v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 60 80 60 {}
N 80 0 80 60 {}
N 80 0 100 0 {}
N 80 60 80 120 {}
N 80 120 100 120 {}
N 140 30 140 60 {}
N 140 60 140 90 {}
N 140 60 170 60 {}
N 140 -100 140 -30 {}
N 140 0 160 0 {}
N 160 -30 160 0 {}
N 140 -30 160 -30 {}
N 140 150 140 500 {}
N 140 120 160 120 {}
N 160 120 160 150 {}
N 140 150 160 150 {}
N 180 290 180 330 {}
N 180 330 180 360 {}
N 180 330 220 330 {}
N 220 390 220 500 {}
N 220 360 240 360 {}
N 240 360 240 390 {}
N 220 390 240 390 {}
N 220 200 220 330 {}
N 220 200 320 200 {}
N 320 260 320 300 {}
N 320 300 320 330 {}
N 320 230 340 230 {}
N 340 230 340 360 {}
N 320 360 340 360 {}
N 340 360 340 390 {}
N 320 390 340 390 {}
N 320 390 320 500 {}
N 520 200 580 200 {}
N 720 200 780 200 {}
N 620 230 650 230 {}
N 650 230 680 230 {}
N 650 230 650 300 {}
N 320 300 560 300 {}
N 560 300 560 330 {}
N 560 330 610 330 {}
N 650 360 650 500 {}
N 650 330 670 330 {}
N 670 330 670 360 {}
N 650 360 670 360 {}
N 860 200 880 200 {}
N 1020 200 1080 200 {}
N 920 230 950 230 {}
N 950 230 980 230 {}
N 950 230 950 300 {}
N 950 360 950 500 {}
N 950 330 970 330 {}
N 970 330 970 360 {}
N 950 360 970 360 {}
N 820 360 820 385 {}
N 820 385 820 410 {}
N 820 385 880 385 {}
N 880 330 880 385 {}
N 880 330 910 330 {}
N 820 330 840 330 {}
N 840 330 840 440 {}
N 820 440 840 440 {}
N 840 440 840 470 {}
N 820 470 840 470 {}
N 820 470 820 500 {}
N 620 -100 620 -70 {}
N 980 -100 980 -70 {}
N 620 -10 620 100 {}
N 620 100 620 170 {}
N 620 100 920 100 {}
N 920 100 920 170 {}
N 680 40 680 170 {}
N 680 40 980 40 {}
N 980 -10 980 40 {}
N 980 40 980 170 {}
N 980 40 1150 40 {}
N 1150 100 1150 200 {}
N 1150 200 1190 200 {}
N 1190 170 1190 200 {}
N 1190 200 1220 200 {}
N 1190 80 1190 110 {}
N 1190 80 1260 80 {}
N 1260 -100 1260 -70 {}
N 1260 -10 1260 80 {}
N 1260 80 1260 170 {}
N 1260 230 1260 500 {}
N 1260 200 1280 200 {}
N 1280 200 1280 230 {}
N 1260 230 1280 230 {}
N 1260 80 1340 80 {}
N 1340 80 1340 200 {}
N 1340 200 1380 200 {}
N 1420 -100 1420 -70 {}
N 1420 -10 1420 100 {}
N 1420 100 1420 170 {}
N 1420 230 1420 500 {}
N 1420 200 1440 200 {}
N 1440 200 1440 230 {}
N 1420 230 1440 230 {}
N 1420 100 1500 100 {}
N 1500 160 1500 200 {}
N 1500 200 1540 200 {}
N 1540 200 1580 200 {}
N 1580 100 1580 200 {}
N 1580 200 1580 260 {}
N 1540 50 1540 100 {}
N 1540 100 1540 200 {}
N 1540 -40 1540 -10 {}
N 1540 -40 1680 -40 {}
N 1680 -40 1680 180 {}
N 1620 130 1620 180 {}
N 1620 180 1620 230 {}
N 1620 180 1680 180 {}
N 1680 180 1760 180 {}
N 1620 -100 1620 70 {}
N 1620 100 1640 100 {}
N 1640 70 1640 100 {}
N 1620 70 1640 70 {}
N 1620 290 1620 500 {}
N 1620 260 1640 260 {}
N 1640 260 1640 290 {}
N 1620 290 1640 290 {}
N 1760 100 1780 100 {}
N 1760 100 1760 180 {}
N 1760 180 1760 260 {}
N 1760 260 1780 260 {}
N 1820 130 1820 180 {}
N 1820 180 1820 230 {}
N 1820 180 1940 180 {}
N 1820 -100 1820 70 {}
N 1820 100 1840 100 {}
N 1840 70 1840 100 {}
N 1820 70 1840 70 {}
N 1820 290 1820 500 {}
N 1820 260 1840 260 {}
N 1840 260 1840 290 {}
N 1820 290 1840 290 {}
N 1940 100 1960 100 {}
N 1940 100 1940 180 {}
N 1940 180 1940 260 {}
N 1940 260 1960 260 {}
N 2000 130 2000 180 {}
N 2000 180 2000 230 {}
N 2000 180 2120 180 {}
N 2000 -100 2000 70 {}
N 2000 100 2020 100 {}
N 2020 70 2020 100 {}
N 2000 70 2020 70 {}
N 2000 290 2000 500 {}
N 2000 260 2020 260 {}
N 2020 260 2020 290 {}
N 2000 290 2020 290 {}
N 2120 100 2140 100 {}
N 2120 100 2120 180 {}
N 2120 180 2120 260 {}
N 2120 260 2140 260 {}
N 2180 130 2180 180 {}
N 2180 180 2180 230 {}
N 2180 180 2260 180 {}
N 2180 -100 2180 70 {}
N 2180 100 2200 100 {}
N 2200 70 2200 100 {}
N 2180 70 2200 70 {}
N 2180 290 2180 500 {}
N 2180 260 2200 260 {}
N 2200 260 2200 290 {}
N 2180 290 2200 290 {}
N 2260 180 2260 210 {}
N 2260 180 2340 180 {}
N 2260 270 2260 500 {}
N 20 -100 140 -100 {}
N 140 -100 620 -100 {}
N 620 -100 980 -100 {}
N 980 -100 1260 -100 {}
N 1260 -100 1420 -100 {}
N 1420 -100 1620 -100 {}
N 1620 -100 1820 -100 {}
N 1820 -100 2000 -100 {}
N 2000 -100 2180 -100 {}
N 20 500 140 500 {}
N 140 500 220 500 {}
N 220 500 320 500 {}
N 320 500 650 500 {}
N 650 500 820 500 {}
N 820 500 950 500 {}
N 950 500 1260 500 {}
N 1260 500 1420 500 {}
N 1420 500 1620 500 {}
N 1620 500 1820 500 {}
N 1820 500 2000 500 {}
N 2000 500 2180 500 {}
N 2180 500 2260 500 {}
C {ipin.sym} 520 200 0 0 {name=p5 lab=ap}
C {ipin.sym} 780 200 0 0 {name=p6 lab=an}
C {ipin.sym} 860 200 0 0 {name=p7 lab=bp}
C {ipin.sym} 1080 200 0 0 {name=p8 lab=bn}
C {ipin.sym} 20 60 0 0 {name=p3 lab=sel}
C {opin.sym} 2340 180 0 1 {name=p9 lab=out}
C {ipin.sym} 180 290 0 0 {name=p4 lab=ib}
C {iopin.sym} 20 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 500 0 0 {name=p2 lab=vss}
T {Divider select and CML to CMOS} 0 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 120 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select inverter} 40 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 60 0 1 {name=l1 sig_type=std_logic lab=selb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, 50 uA} 150 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 230 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate switch, no current} 350 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail a off at sel = 1} 350 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 230 0 0 {name=l2 sig_type=std_logic lab=selb}
C {lab_pin.sym} 280 360 0 0 {name=l3 sig_type=std_logic lab=sel}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, low Vgs at 0.8 V input} 520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 1 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 330 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 8x diode, wide for low Vds} 560 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 1 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair b as pair a} 960 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 330 0 0 {name=M9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 330 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail b off at sel = 0} 700 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 300 0 1 {name=l8 sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 330 0 0 {name=l9 sig_type=std_logic lab=sel}
C {lab_pin.sym} 780 440 0 0 {name=l10 sig_type=std_logic lab=selb}
C {sg13g2_pr/rppd.sym} 620 -40 0 0 {name=R2 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.4 k, about 0.5 V at ss_hot} 470 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -40 0 0 {name=R1 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1150 70 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {54 fF} 1080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1190 140 0 0 {name=R3 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 k self-bias} 1100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M15 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1260 -40 0 0 {name=R5 w=1u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 k, 0.3 mA,} 1275 -80 0 0 0.2 0.2 {}
T {rests at its Vgs,} 1275 -62 0 0 0.2 0.2 {}
T {so current and gain} 1275 -44 0 0 0.2 0.2 {}
T {follow the corner} 1275 -26 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M17 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the first stage, rests at the same level} 1300 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 -40 0 0 {name=R6 w=1u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1500 130 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {centres the swing on the inverter threshold} 1430 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {self-biased inverter, full swing from 0.6 V} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1540 20 0 0 {name=R7 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 k} 1480 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M18 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u PMOS puts the threshold above the rest of stage3:} 1700 400 0 0 0.2 0.2 {}
T {duty near 50 % at slow-cold, and out rests high,} 1700 420 0 0 0.2 0.2 {}
T {so tspc15 has an operating point} 1700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 100 0 0 {name=M20 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper} 1960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 260 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 100 0 0 {name=M22 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives about 25 fF of tspc15 clock} 2080 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 260 0 0 {name=M23 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {with 25 ps edges at slow-cold} 2080 360 0 0 0.2 0.2 {}
C {capa.sym} 2260 240 0 0 {name=Cw1 m=1 value=5f}
T {wire estimate to tspc15} 2280 250 0 0 0.2 0.2 {}
C {lab_wire.sym} 320 300 0 0 {name=w1 sig_type=std_logic lab=biasa}
C {lab_wire.sym} 820 385 0 0 {name=w2 sig_type=std_logic lab=biasb}
C {lab_wire.sym} 1150 200 0 0 {name=w3 sig_type=std_logic lab=gate1}
C {lab_wire.sym} 1500 200 0 0 {name=w4 sig_type=std_logic lab=gate3}
C {lab_wire.sym} 620 100 0 0 {name=w5 sig_type=std_logic lab=mn}
C {lab_wire.sym} 980 40 0 0 {name=w6 sig_type=std_logic lab=mp}
C {lab_wire.sym} 1260 80 0 0 {name=w7 sig_type=std_logic lab=stage1}
C {lab_wire.sym} 1420 100 0 0 {name=w8 sig_type=std_logic lab=stage2}
C {lab_wire.sym} 1620 180 0 0 {name=w9 sig_type=std_logic lab=stage3}
C {lab_wire.sym} 1820 180 0 0 {name=w10 sig_type=std_logic lab=stage4}
C {lab_wire.sym} 2000 180 0 0 {name=w11 sig_type=std_logic lab=stage5}
C {lab_wire.sym} 650 230 0 0 {name=w12 sig_type=std_logic lab=taila}
C {lab_wire.sym} 950 230 0 0 {name=w13 sig_type=std_logic lab=tailb}
