v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampler} 0 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -440 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} 0 -410 0 0 {name=p2 lab=vn}
C {devices/iopin.sym} 0 -380 0 0 {name=p3 lab=clks}
C {devices/iopin.sym} 0 -350 0 0 {name=p4 lab=clksb}
C {devices/iopin.sym} 0 -320 0 0 {name=p5 lab=hp}
C {devices/iopin.sym} 0 -290 0 0 {name=p6 lab=hn}
C {devices/iopin.sym} 0 -260 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -230 0 0 {name=p8 lab=vss}
T {coupling} 200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=Ccouplep model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l1 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l2 sig_type=std_logic lab=xp}
T {150 fF, shifts the switch side to 0.2 V} 220 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=Ccouplen model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l3 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l4 sig_type=std_logic lab=xn}
T {150 fF, matches Ccouplep} 220 -210 0 0 0.2 0.2 {}
T {switch bias} 500 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 500 -400 0 0 {name=Rfeedp w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l5 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l6 sig_type=std_logic lab=vbias}
T {20 kOhm, 0.05 mS on the tank} 520 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -250 0 0 {name=Rfeedn w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l7 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l8 sig_type=std_logic lab=vbias}
T {matches Rfeedp} 520 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=Rtop w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l10 sig_type=std_logic lab=vbias}
T {divider for vdd/6, 48 uA} 820 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=Rbottom w=0.5e-6 l=7.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l11 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l12 sig_type=std_logic lab=vss}
T {one fifth of Rtop} 820 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=Cbias model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l13 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l14 sig_type=std_logic lab=vss}
T {150 fF decoupling} 1120 -360 0 0 0.2 0.2 {}
T {main sampler, tracks while clks = 1} 200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mmainp l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l15 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l16 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 220 30 0 1 {name=l17 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {1 V of gate drive at the 0.2 V level} 120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mmainn l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l19 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l20 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 520 30 0 1 {name=l21 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {matches Mmainp} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Choldp model=cap_cmim w=4.05u l=4.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l23 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 800 30 0 0 {name=l24 sig_type=std_logic lab=vss}
T {25 fF hold} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Choldn model=cap_cmim w=4.05u l=4.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l25 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l26 sig_type=std_logic lab=vss}
T {25 fF hold} 1020 40 0 0 0.2 0.2 {}
T {dummy sampler, tracks while clksb = 1} 200 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=Mdummyp l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 1 {name=l27 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 250 0 0 {name=l28 sig_type=std_logic lab=clksb}
C {devices/lab_pin.sym} 220 280 0 1 {name=l29 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 220 250 0 1 {name=l30 sig_type=std_logic lab=vss}
T {copy of Mmainp} 120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=Mdummyn l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l31 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 250 0 0 {name=l32 sig_type=std_logic lab=clksb}
C {devices/lab_pin.sym} 520 280 0 1 {name=l33 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 520 250 0 1 {name=l34 sig_type=std_logic lab=vss}
T {copy of Mmainn} 420 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=Cdummyp model=cap_cmim w=4.75u l=4.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 220 0 0 {name=l35 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 800 280 0 0 {name=l36 sig_type=std_logic lab=vss}
T {hold cap plus the gmcell input} 820 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 250 0 0 {name=Cdummyn model=cap_cmim w=4.75u l=4.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l37 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l38 sig_type=std_logic lab=vss}
T {matches Cdummyp} 1020 290 0 0 0.2 0.2 {}
