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
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=55u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pair, sets conduction with the ct swing} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=55u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=dp}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair, mirror of M1} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=20e-6 l=30.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=dn}
T {fixed tank cap, centres the bank at 3.75 GHz} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l11 sig_type=std_logic lab=dp}
C {lab_pin.sym} 0 330 0 0 {name=l12 sig_type=std_logic lab=a0}
T {trim 1x unit, dp side} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 330 0 0 {name=l14 sig_type=std_logic lab=b0}
T {trim 1x unit, dn side} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l15 sig_type=std_logic lab=a0}
C {lab_pin.sym} 580 300 0 0 {name=l16 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 620 330 0 0 {name=l17 sig_type=std_logic lab=b0}
C {lab_pin.sym} 620 300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {switch, width scales with the bit} 660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l19 sig_type=std_logic lab=a0}
C {lab_pin.sym} 900 330 0 0 {name=l20 sig_type=std_logic lab=vss}
T {dc path to vss, 10 kOhm} 960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l21 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1200 330 0 0 {name=l22 sig_type=std_logic lab=vss}
T {dc path to vss, 10 kOhm} 1260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C4 model=cap_cmim w=7e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l23 sig_type=std_logic lab=dp}
C {lab_pin.sym} 0 630 0 0 {name=l24 sig_type=std_logic lab=a1}
T {trim 2x unit, dp side} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C5 model=cap_cmim w=7e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l25 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 630 0 0 {name=l26 sig_type=std_logic lab=b1}
T {trim 2x unit, dn side} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M4 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l27 sig_type=std_logic lab=a1}
C {lab_pin.sym} 580 600 0 0 {name=l28 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 620 630 0 0 {name=l29 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 600 0 0 {name=l30 sig_type=std_logic lab=vss}
T {switch, width scales with the bit} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l31 sig_type=std_logic lab=a1}
C {lab_pin.sym} 900 630 0 0 {name=l32 sig_type=std_logic lab=vss}
T {dc path to vss, 10 kOhm} 960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1200 630 0 0 {name=l34 sig_type=std_logic lab=vss}
T {dc path to vss, 10 kOhm} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C6 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l35 sig_type=std_logic lab=dp}
C {lab_pin.sym} 0 930 0 0 {name=l36 sig_type=std_logic lab=a2}
T {trim 4x unit, dp side} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=C7 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l37 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 930 0 0 {name=l38 sig_type=std_logic lab=b2}
T {trim 4x unit, dn side} 360 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M5 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l39 sig_type=std_logic lab=a2}
C {lab_pin.sym} 580 900 0 0 {name=l40 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 930 0 0 {name=l41 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 900 0 0 {name=l42 sig_type=std_logic lab=vss}
T {switch, width scales with the bit} 660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=R5 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 0 {name=l43 sig_type=std_logic lab=a2}
C {lab_pin.sym} 900 930 0 0 {name=l44 sig_type=std_logic lab=vss}
T {dc path to vss, 10 kOhm} 960 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R6 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l45 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1200 930 0 0 {name=l46 sig_type=std_logic lab=vss}
T {dc path to vss, 10 kOhm} 1260 860 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=l47 sig_type=std_logic lab=dp}
C {lab_pin.sym} 0 1230 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate} 60 1160 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1170 0 0 {name=l49 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 1230 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate} 360 1160 0 0 0.2 0.2 {}
