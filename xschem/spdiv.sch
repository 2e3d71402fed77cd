v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-powered divide-by-2} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=dp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=dn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=trim2}
C {iopin.sym} -400 120 0 0 {name=p4 lab=trim1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=trim0}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vlo}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vhi}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pair, 40 um for a start-up margin of 1.5 at slow-cold} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair, mirror of M1} 360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=gp}
T {cross coupling, 5x the gate} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=dp}
C {lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=gn}
T {cross coupling, 5x the gate} 960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 0 330 0 0 {name=l14 sig_type=std_logic lab=gp}
T {gate bias below threshold, no dc current, 5 ns} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R2 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l15 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 300 330 0 0 {name=l16 sig_type=std_logic lab=gn}
T {gate bias} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3 model=cap_cmim w=20e-6 l=13.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l17 sig_type=std_logic lab=dp}
C {lab_pin.sym} 600 330 0 0 {name=l18 sig_type=std_logic lab=dn}
T {fixed tank cap, every code divides at fast-hot-low} 660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C4 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l19 sig_type=std_logic lab=dp}
C {lab_pin.sym} 900 330 0 0 {name=l20 sig_type=std_logic lab=a0}
T {trim bit 0, dp side, steps 2.5 %} 960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C5 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 0 630 0 0 {name=l22 sig_type=std_logic lab=b0}
T {trim bit 0, dn side} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l23 sig_type=std_logic lab=a0}
C {lab_pin.sym} 280 600 0 0 {name=l24 sig_type=std_logic lab=g0}
C {lab_pin.sym} 320 630 0 0 {name=l25 sig_type=std_logic lab=b0}
C {lab_pin.sym} 320 600 0 0 {name=l26 sig_type=std_logic lab=vss}
T {switch, on when trim0 = 1} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l27 sig_type=std_logic lab=a0}
C {lab_pin.sym} 600 630 0 0 {name=l28 sig_type=std_logic lab=off0}
T {plate bias, vhi when off} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l29 sig_type=std_logic lab=b0}
C {lab_pin.sym} 900 630 0 0 {name=l30 sig_type=std_logic lab=off0}
T {plate bias} 960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l31 sig_type=std_logic lab=off0}
C {lab_pin.sym} -20 900 0 0 {name=l32 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 870 0 0 {name=l33 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 20 900 0 0 {name=l34 sig_type=std_logic lab=vhi}
T {inverter on vhi, leakage only} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l35 sig_type=std_logic lab=off0}
C {lab_pin.sym} 280 900 0 0 {name=l36 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 320 930 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l38 sig_type=std_logic lab=vss}
T {inverter} 360 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C6 model=cap_cmim w=6.3e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l39 sig_type=std_logic lab=dp}
C {lab_pin.sym} 600 930 0 0 {name=l40 sig_type=std_logic lab=a1}
T {trim bit 1, dp side, steps 2.5 %} 660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C7 model=cap_cmim w=6.3e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l41 sig_type=std_logic lab=dn}
C {lab_pin.sym} 900 930 0 0 {name=l42 sig_type=std_logic lab=b1}
T {trim bit 1, dn side} 960 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M6 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l43 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 1200 0 0 {name=l44 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 1230 0 0 {name=l45 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {switch, on when trim1 = 1} 60 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l47 sig_type=std_logic lab=a1}
C {lab_pin.sym} 300 1230 0 0 {name=l48 sig_type=std_logic lab=off1}
T {plate bias, vhi when off} 360 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l49 sig_type=std_logic lab=b1}
C {lab_pin.sym} 600 1230 0 0 {name=l50 sig_type=std_logic lab=off1}
T {plate bias} 660 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l51 sig_type=std_logic lab=off1}
C {lab_pin.sym} 880 1200 0 0 {name=l52 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 920 1170 0 0 {name=l53 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 920 1200 0 0 {name=l54 sig_type=std_logic lab=vhi}
T {inverter on vhi, leakage only} 960 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l55 sig_type=std_logic lab=off1}
C {lab_pin.sym} -20 1500 0 0 {name=l56 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 1530 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l58 sig_type=std_logic lab=vss}
T {inverter} 60 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=C8 model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l59 sig_type=std_logic lab=dp}
C {lab_pin.sym} 300 1530 0 0 {name=l60 sig_type=std_logic lab=a2}
T {trim bit 2, dp side, steps 2.5 %} 360 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=C9 model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l61 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 1530 0 0 {name=l62 sig_type=std_logic lab=b2}
T {trim bit 2, dn side} 660 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=M9 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l63 sig_type=std_logic lab=a2}
C {lab_pin.sym} 880 1500 0 0 {name=l64 sig_type=std_logic lab=g2}
C {lab_pin.sym} 920 1530 0 0 {name=l65 sig_type=std_logic lab=b2}
C {lab_pin.sym} 920 1500 0 0 {name=l66 sig_type=std_logic lab=vss}
T {switch, on when trim2 = 1} 960 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R7 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l67 sig_type=std_logic lab=a2}
C {lab_pin.sym} 0 1830 0 0 {name=l68 sig_type=std_logic lab=off2}
T {plate bias, vhi when off} 60 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1800 0 0 {name=R8 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1770 0 0 {name=l69 sig_type=std_logic lab=b2}
C {lab_pin.sym} 300 1830 0 0 {name=l70 sig_type=std_logic lab=off2}
T {plate bias} 360 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l71 sig_type=std_logic lab=off2}
C {lab_pin.sym} 580 1800 0 0 {name=l72 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 1770 0 0 {name=l73 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 620 1800 0 0 {name=l74 sig_type=std_logic lab=vhi}
T {inverter on vhi, leakage only} 660 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l75 sig_type=std_logic lab=off2}
C {lab_pin.sym} 880 1800 0 0 {name=l76 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 920 1830 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l78 sig_type=std_logic lab=vss}
T {inverter} 960 1760 0 0 0.2 0.2 {}
C {capa.sym} 0 2100 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2070 0 0 {name=l79 sig_type=std_logic lab=dp}
C {lab_pin.sym} 0 2130 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire estimate} 60 2060 0 0 0.2 0.2 {}
C {capa.sym} 300 2100 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2070 0 0 {name=l81 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 2130 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire estimate} 360 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2100 0 0 {name=R9 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2070 0 0 {name=l83 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 600 2130 0 0 {name=l84 sig_type=std_logic lab=g0}
T {gate feed, 20 kOhm lets the gate ride the plates' common swing, under 1.65 V} 660 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2100 0 0 {name=R10 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2070 0 0 {name=l85 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 900 2130 0 0 {name=l86 sig_type=std_logic lab=g1}
T {gate feed} 960 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2100 0 0 {name=R11 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l87 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1200 2130 0 0 {name=l88 sig_type=std_logic lab=g2}
T {gate feed} 1260 2060 0 0 0.2 0.2 {}
