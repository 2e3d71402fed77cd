v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter with hold switches} 0 -920 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -840 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} 0 -810 0 0 {name=p2 lab=vmid}
C {devices/iopin.sym} 0 -780 0 0 {name=p3 lab=vlo}
C {devices/iopin.sym} 0 -750 0 0 {name=p4 lab=vhi}
C {devices/iopin.sym} 0 -720 0 0 {name=p5 lab=hold1}
C {devices/iopin.sym} 0 -690 0 0 {name=p6 lab=hold0}
C {devices/iopin.sym} 0 -660 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -630 0 0 {name=p8 lab=vss}
T {filter} 250 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 250 -600 0 0 {name=Rzero w=1e-6 l=10.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -630 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 250 -570 0 0 {name=l2 sig_type=std_logic lab=zero}
T {2.7 kOhm} 270 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -600 0 0 {name=Cmain1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -630 0 0 {name=l3 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 450 -570 0 0 {name=l4 sig_type=std_logic lab=vss}
T {15 pF, one of four for C1} 470 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 -600 0 0 {name=Cmain2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -630 0 0 {name=l5 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 650 -570 0 0 {name=l6 sig_type=std_logic lab=vss}
T {15 pF} 670 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 -600 0 0 {name=Cmain3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -630 0 0 {name=l7 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 850 -570 0 0 {name=l8 sig_type=std_logic lab=vss}
T {15 pF} 870 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -600 0 0 {name=Cmain4 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -630 0 0 {name=l9 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1050 -570 0 0 {name=l10 sig_type=std_logic lab=vss}
T {15 pF} 1070 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 -600 0 0 {name=Cripple model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -630 0 0 {name=l11 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1250 -570 0 0 {name=l12 sig_type=std_logic lab=vss}
T {C2, 3 pF, C1/20} 1270 -560 0 0 0.2 0.2 {}
T {hold decoder} 250 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -360 0 0 {name=Minvert1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -390 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -360 0 0 {name=l14 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l15 sig_type=std_logic lab=hold1b}
C {devices/lab_pin.sym} 270 -360 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minimum logic} 170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=Minvert1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l17 sig_type=std_logic lab=hold1b}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l18 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum logic} 320 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -360 0 0 {name=Minvert0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -390 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -360 0 0 {name=l22 sig_type=std_logic lab=hold0}
C {devices/lab_pin.sym} 570 -330 0 1 {name=l23 sig_type=std_logic lab=hold0b}
C {devices/lab_pin.sym} 570 -360 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum logic} 470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -360 0 0 {name=Minvert0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l25 sig_type=std_logic lab=hold0b}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l26 sig_type=std_logic lab=hold0}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum logic} 620 -310 0 0 0.2 0.2 {}
T {01 selects vmid} 250 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -120 0 0 {name=Mmidp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -120 0 0 {name=l30 sig_type=std_logic lab=hold1b}
C {devices/lab_pin.sym} 270 -90 0 1 {name=l31 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {NAND pull-up} 170 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=Mmidp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l34 sig_type=std_logic lab=hold0}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l35 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {NAND pull-up} 320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -120 0 0 {name=Mmidn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -150 0 1 {name=l37 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 530 -120 0 0 {name=l38 sig_type=std_logic lab=hold1b}
C {devices/lab_pin.sym} 570 -90 0 1 {name=l39 sig_type=std_logic lab=midstack}
C {devices/lab_pin.sym} 570 -120 0 1 {name=l40 sig_type=std_logic lab=vss}
T {stacked} 470 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=Mmidn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l41 sig_type=std_logic lab=midstack}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l42 sig_type=std_logic lab=hold0}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l44 sig_type=std_logic lab=vss}
T {stacked} 620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -120 0 0 {name=Mmidinvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -150 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 -120 0 0 {name=l46 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 870 -90 0 1 {name=l47 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 870 -120 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {select inverter} 770 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=Mmidinvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l49 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l50 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l52 sig_type=std_logic lab=vss}
T {select inverter} 920 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -120 0 0 {name=Mmidpassn l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 -150 0 1 {name=l53 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1130 -120 0 0 {name=l54 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1170 -90 0 1 {name=l55 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1170 -120 0 1 {name=l56 sig_type=std_logic lab=vss}
T {0.2 um length for low leakage} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=Mmidpassp l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l57 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l58 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l59 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 1220 -70 0 0 0.2 0.2 {}
T {10 selects vlo} 250 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 120 0 0 {name=Mlop1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 90 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 120 0 0 {name=l62 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 270 150 0 1 {name=l63 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 270 120 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {NAND pull-up} 170 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=Mlop0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 120 0 0 {name=l66 sig_type=std_logic lab=hold0b}
C {devices/lab_pin.sym} 420 150 0 1 {name=l67 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 420 120 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {NAND pull-up} 320 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 120 0 0 {name=Mlon1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 90 0 1 {name=l69 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 530 120 0 0 {name=l70 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 570 150 0 1 {name=l71 sig_type=std_logic lab=lostack}
C {devices/lab_pin.sym} 570 120 0 1 {name=l72 sig_type=std_logic lab=vss}
T {stacked} 470 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=Mlon0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 90 0 1 {name=l73 sig_type=std_logic lab=lostack}
C {devices/lab_pin.sym} 680 120 0 0 {name=l74 sig_type=std_logic lab=hold0b}
C {devices/lab_pin.sym} 720 150 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 120 0 1 {name=l76 sig_type=std_logic lab=vss}
T {stacked} 620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 120 0 0 {name=Mloinvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 90 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 120 0 0 {name=l78 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 870 150 0 1 {name=l79 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 870 120 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {select inverter} 770 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=Mloinvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l81 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 980 120 0 0 {name=l82 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l84 sig_type=std_logic lab=vss}
T {select inverter} 920 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 120 0 0 {name=Mlopassn l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 90 0 1 {name=l85 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1130 120 0 0 {name=l86 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1170 150 0 1 {name=l87 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1170 120 0 1 {name=l88 sig_type=std_logic lab=vss}
T {as Mmidpassn} 1070 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=Mlopassp l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l89 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l90 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l91 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {as Mmidpassp} 1220 170 0 0 0.2 0.2 {}
T {11 selects vhi} 250 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 360 0 0 {name=Mhip1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 360 0 0 {name=l94 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 270 390 0 1 {name=l95 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 270 360 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {NAND pull-up} 170 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=Mhip0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 360 0 0 {name=l98 sig_type=std_logic lab=hold0}
C {devices/lab_pin.sym} 420 390 0 1 {name=l99 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 420 360 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {NAND pull-up} 320 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 360 0 0 {name=Mhin1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 330 0 1 {name=l101 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 530 360 0 0 {name=l102 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 570 390 0 1 {name=l103 sig_type=std_logic lab=histack}
C {devices/lab_pin.sym} 570 360 0 1 {name=l104 sig_type=std_logic lab=vss}
T {stacked} 470 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=Mhin0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l105 sig_type=std_logic lab=histack}
C {devices/lab_pin.sym} 680 360 0 0 {name=l106 sig_type=std_logic lab=hold0}
C {devices/lab_pin.sym} 720 390 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 360 0 1 {name=l108 sig_type=std_logic lab=vss}
T {stacked} 620 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 360 0 0 {name=Mhiinvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 330 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 360 0 0 {name=l110 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 870 390 0 1 {name=l111 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 870 360 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {select inverter} 770 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=Mhiinvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l113 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 980 360 0 0 {name=l114 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l116 sig_type=std_logic lab=vss}
T {select inverter} 920 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 360 0 0 {name=Mhipassn l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 330 0 1 {name=l117 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1130 360 0 0 {name=l118 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1170 390 0 1 {name=l119 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 1170 360 0 1 {name=l120 sig_type=std_logic lab=vss}
T {as Mmidpassn} 1070 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=Mhipassp l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l121 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l122 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l123 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {as Mmidpassp} 1220 410 0 0 0.2 0.2 {}
