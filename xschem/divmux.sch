v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider select and CML to CMOS} 0 -160 0 0 0.5 0.5 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=ap}
C {ipin.sym} 40 30 0 0 {name=p2 lab=an}
C {ipin.sym} 40 60 0 0 {name=p3 lab=bp}
C {ipin.sym} 40 90 0 0 {name=p4 lab=bn}
C {ipin.sym} 40 120 0 0 {name=p5 lab=sel}
C {opin.sym} 40 150 0 0 {name=p6 lab=out}
C {ipin.sym} 40 180 0 0 {name=p7 lab=ib}
C {iopin.sym} 40 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 90 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 90 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 50 uA} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 90 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 60 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 90 0 0 {name=l6 sig_type=std_logic lab=sel}
C {lab_pin.sym} 640 120 0 1 {name=l7 sig_type=std_logic lab=selb}
C {lab_pin.sym} 640 90 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {select inverter, static} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 90 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 60 0 1 {name=l9 sig_type=std_logic lab=selb}
C {lab_pin.sym} 920 90 0 0 {name=l10 sig_type=std_logic lab=sel}
C {lab_pin.sym} 960 120 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 90 0 1 {name=l12 sig_type=std_logic lab=vss}
T {select inverter, static} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 90 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 60 0 1 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1240 90 0 0 {name=l14 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1280 120 0 1 {name=l15 sig_type=std_logic lab=biasa}
C {lab_pin.sym} 1280 90 0 1 {name=l16 sig_type=std_logic lab=vss}
T {gate switch, no current} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 90 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 60 0 1 {name=l17 sig_type=std_logic lab=biasa}
C {lab_pin.sym} 1560 90 0 0 {name=l18 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1600 120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 90 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tail a off when sel = 1} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 90 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 60 0 1 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1880 90 0 0 {name=l22 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1920 120 0 1 {name=l23 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 1920 90 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gate switch, no current} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 310 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l25 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 280 310 0 0 {name=l26 sig_type=std_logic lab=selb}
C {lab_pin.sym} 320 340 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 310 0 1 {name=l28 sig_type=std_logic lab=vss}
T {tail b off when sel = 0} 240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 310 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 280 0 1 {name=l29 sig_type=std_logic lab=taila}
C {lab_pin.sym} 600 310 0 0 {name=l30 sig_type=std_logic lab=biasa}
C {lab_pin.sym} 640 340 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 310 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tail 8x diode, wide for low Vds} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 310 0 0 {name=M9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 280 0 1 {name=l33 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 920 310 0 0 {name=l34 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 960 340 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 310 0 1 {name=l36 sig_type=std_logic lab=vss}
T {tail 8x diode, wide for low Vds} 880 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 310 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 280 0 1 {name=l37 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1240 310 0 0 {name=l38 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1280 340 0 1 {name=l39 sig_type=std_logic lab=taila}
C {lab_pin.sym} 1280 310 0 1 {name=l40 sig_type=std_logic lab=vss}
T {pair a, low Vgs at 0.9 V input} 1200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 310 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 280 0 1 {name=l41 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1560 310 0 0 {name=l42 sig_type=std_logic lab=an}
C {lab_pin.sym} 1600 340 0 1 {name=l43 sig_type=std_logic lab=taila}
C {lab_pin.sym} 1600 310 0 1 {name=l44 sig_type=std_logic lab=vss}
T {pair a, low Vgs at 0.9 V input} 1520 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 310 0 0 {name=M12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 280 0 1 {name=l45 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1880 310 0 0 {name=l46 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1920 340 0 1 {name=l47 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1920 310 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pair b, same as pair a} 1840 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 530 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 500 0 1 {name=l49 sig_type=std_logic lab=mp}
C {lab_pin.sym} 280 530 0 0 {name=l50 sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 560 0 1 {name=l51 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 320 530 0 1 {name=l52 sig_type=std_logic lab=vss}
T {pair b, same as pair a} 240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 530 0 0 {name=R1 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 500 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 560 0 1 {name=l54 sig_type=std_logic lab=mp}
T {2.4 k load, about 0.8 V swing} 560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 530 0 0 {name=R2 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 500 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 560 0 1 {name=l56 sig_type=std_logic lab=mn}
T {2.4 k load, dummy side} 880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 530 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 500 0 1 {name=l57 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1260 560 0 1 {name=l58 sig_type=std_logic lab=gate}
T {54 fF coupling into self-biased inverter} 1200 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 530 0 0 {name=R3 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 500 0 1 {name=l59 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1580 560 0 1 {name=l60 sig_type=std_logic lab=gate}
T {20 k bias feedback, corner 0.15 GHz} 1520 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 530 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 500 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 530 0 0 {name=l62 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1920 560 0 1 {name=l63 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1920 530 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {self-biased gain stage} 1840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l65 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 280 750 0 0 {name=l66 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 780 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l68 sig_type=std_logic lab=vss}
T {self-biased gain stage} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 750 0 0 {name=M16 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 720 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 750 0 0 {name=l70 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 640 780 0 1 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 750 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {drives about 25 fF of tspc15 clock} 560 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 750 0 0 {name=M17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 720 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 750 0 0 {name=l74 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 960 780 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 750 0 1 {name=l76 sig_type=std_logic lab=vss}
T {drives about 25 fF of tspc15 clock} 880 800 0 0 0.2 0.2 {}
C {capa.sym} 1260 750 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 1260 720 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 780 0 1 {name=l78 sig_type=std_logic lab=vss}
T {wire estimate, clock to tspc15} 1200 800 0 0 0.2 0.2 {}
