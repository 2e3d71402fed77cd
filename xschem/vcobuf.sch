v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Oscillator buffer into ct} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ct}
C {iopin.sym} -400 120 0 0 {name=p4 lab=en}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, 50 uA} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=nb}
T {mirror gate filter} 360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.5u w=180u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {tail, 90:1 from ib, 4.5 mA} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=s}
C {lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2.4 pF, holds s through the current pulses} 960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {mirror off when en = 0} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {en inverter} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {en inverter} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l25 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 270 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {drives cascode gate to vdd when on, wide enough for the 0.24 mA divider} 660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l29 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 880 300 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {grounds cascode gate when off} 960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l33 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1200 330 0 0 {name=l34 sig_type=std_logic lab=vss}
T {cascode gate bypass} 1260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R2 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l35 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1500 330 0 0 {name=l36 sig_type=std_logic lab=vbn}
T {gate bias divider, vbn about 0.9 V from 0.8 kOhm, so both gates settle in about 3 ns} 1560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R3 w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1800 330 0 0 {name=l38 sig_type=std_logic lab=vss}
T {gate bias divider} 1860 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 630 0 0 {name=l40 sig_type=std_logic lab=g1}
T {ac coupling, 600 fF} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R4 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 630 0 0 {name=l42 sig_type=std_logic lab=g1}
T {gate bias, 2 kOhm} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M8 l=0.13u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 600 0 0 {name=l44 sig_type=std_logic lab=g1}
C {lab_pin.sym} 620 630 0 0 {name=l45 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {transconductor, class AB on 0.45 V drive} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M9 l=0.13u w=160u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 600 0 0 {name=l48 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 630 0 0 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {cascode; in triode at ss_hot (Vds 0.12 V), where it isolates little} 960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l51 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1200 630 0 0 {name=l52 sig_type=std_logic lab=gp}
T {ac coupling, PMOS pushes in antiphase} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=R5 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 1500 630 0 0 {name=l54 sig_type=std_logic lab=gp}
T {self bias, PMOS dc equals tail, 1 ns} 1560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M10 l=0.13u w=240u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l55 sig_type=std_logic lab=x}
C {lab_pin.sym} 1780 600 0 0 {name=l56 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1820 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {push-pull half, reuses tail current} 1860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C5 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l59 sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 630 0 0 {name=l60 sig_type=std_logic lab=ct}
T {series cap into ct, matches with ct coil} 2160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l61 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 930 0 0 {name=l62 sig_type=std_logic lab=g1d}
T {dummy, balances tank load} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R6 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 930 0 0 {name=l64 sig_type=std_logic lab=g1d}
T {dummy bias} 360 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M11 l=0.13u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l65 sig_type=std_logic lab=s}
C {lab_pin.sym} 580 900 0 0 {name=l66 sig_type=std_logic lab=g1d}
C {lab_pin.sym} 620 930 0 0 {name=l67 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 900 0 0 {name=l68 sig_type=std_logic lab=vss}
T {dummy of M8, no current} 660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l69 sig_type=std_logic lab=inn}
C {lab_pin.sym} 900 930 0 0 {name=l70 sig_type=std_logic lab=gpd}
T {dummy, balances tank load} 960 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R7 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l71 sig_type=std_logic lab=x}
C {lab_pin.sym} 1200 930 0 0 {name=l72 sig_type=std_logic lab=gpd}
T {dummy bias} 1260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M12 l=0.13u w=240u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l74 sig_type=std_logic lab=gpd}
C {lab_pin.sym} 1520 870 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 900 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {dummy of M10, no current} 1560 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=C8 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l81 sig_type=std_logic lab=x}
C {lab_pin.sym} 1800 930 0 0 {name=l82 sig_type=std_logic lab=gpd}
T {neutralizes the gate-drain charge of M10, about 140 fF} 1860 860 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=l77 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1230 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire estimate} 60 1160 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1170 0 0 {name=l79 sig_type=std_logic lab=ct}
C {lab_pin.sym} 300 1230 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire estimate} 360 1160 0 0 0.2 0.2 {}
