v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter with hold switches} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 40 30 0 0 {name=p2 lab=vmid}
C {iopin.sym} 40 60 0 0 {name=p3 lab=vlo}
C {iopin.sym} 40 90 0 0 {name=p4 lab=vhi}
C {iopin.sym} 40 120 0 0 {name=p5 lab=hold2}
C {iopin.sym} 40 150 0 0 {name=p6 lab=hold1}
C {iopin.sym} 40 180 0 0 {name=p7 lab=hold0}
C {iopin.sym} 40 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 240 0 0 {name=p9 lab=vss}
T {filter} 240 10 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 620 90 0 0 {name=Rzero w=1e-6 l=10.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 60 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 120 0 1 {name=l2 sig_type=std_logic lab=zero}
T {2.7 kOhm} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 90 0 0 {name=Cmain1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 940 60 0 1 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 940 120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {15 pF, one of four for C1} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 90 0 0 {name=Cmain2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 60 0 1 {name=l5 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1260 120 0 1 {name=l6 sig_type=std_logic lab=vss}
T {15 pF} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 90 0 0 {name=Cmain3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 60 0 1 {name=l7 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1580 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {15 pF} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 90 0 0 {name=Cmain4 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 60 0 1 {name=l9 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1900 120 0 1 {name=l10 sig_type=std_logic lab=vss}
T {15 pF} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 310 0 0 {name=Cripple model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 300 280 0 1 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 300 340 0 1 {name=l12 sig_type=std_logic lab=vss}
T {C2, 3 pF, C1/20} 240 360 0 0 0.2 0.2 {}
T {hold2 to vmid, both polarities at mid-rail} 560 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 310 0 0 {name=Mmidinvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 280 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 310 0 0 {name=l14 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 960 340 0 1 {name=l15 sig_type=std_logic lab=hold2b}
C {lab_pin.sym} 960 310 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minimum inverter} 880 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 310 0 0 {name=Mmidinvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 280 0 1 {name=l17 sig_type=std_logic lab=hold2b}
C {lab_pin.sym} 1240 310 0 0 {name=l18 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1280 340 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 310 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum inverter} 1200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 310 0 0 {name=Mmidpassn l=0.2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 280 0 1 {name=l21 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1560 310 0 0 {name=l22 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1600 340 0 1 {name=l23 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1600 310 0 1 {name=l24 sig_type=std_logic lab=vss}
T {L 0.2 um against off leakage, 16 um to settle within 1 us at slow-cold} 1520 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 310 0 0 {name=Mmidpassp l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 280 0 1 {name=l25 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1880 310 0 0 {name=l26 sig_type=std_logic lab=hold2b}
C {lab_pin.sym} 1920 340 0 1 {name=l27 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1920 310 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {4 um only, since its off leakage grows with width} 1840 360 0 0 0.2 0.2 {}
T {hold1 to vlo, NMOS alone near vss} 240 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 530 0 0 {name=Mlopass l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 500 0 1 {name=l29 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 530 0 0 {name=l30 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 640 560 0 1 {name=l31 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 640 530 0 1 {name=l32 sig_type=std_logic lab=vss}
T {over 0.8 V of gate drive at vlo} 560 580 0 0 0.2 0.2 {}
T {hold0 to vhi, PMOS alone near vdd} 880 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 530 0 0 {name=Mhiinvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 500 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 530 0 0 {name=l34 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 1280 560 0 1 {name=l35 sig_type=std_logic lab=hold0b}
C {lab_pin.sym} 1280 530 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum inverter} 1200 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 530 0 0 {name=Mhiinvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 500 0 1 {name=l37 sig_type=std_logic lab=hold0b}
C {lab_pin.sym} 1560 530 0 0 {name=l38 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 1600 560 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 530 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum inverter} 1520 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 530 0 0 {name=Mhipass l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 500 0 1 {name=l41 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1880 530 0 0 {name=l42 sig_type=std_logic lab=hold0b}
C {lab_pin.sym} 1920 560 0 1 {name=l43 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1920 530 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {over 0.8 V of gate drive at vhi} 1840 580 0 0 0.2 0.2 {}
