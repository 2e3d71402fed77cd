v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampler} 0 -1000 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -920 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} 0 -890 0 0 {name=p2 lab=vn}
C {devices/iopin.sym} 0 -860 0 0 {name=p3 lab=clks}
C {devices/iopin.sym} 0 -830 0 0 {name=p4 lab=clksb}
C {devices/iopin.sym} 0 -800 0 0 {name=p5 lab=hp}
C {devices/iopin.sym} 0 -770 0 0 {name=p6 lab=hn}
C {devices/iopin.sym} 0 -740 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -710 0 0 {name=p8 lab=vss}
T {coupling} 250 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 250 -500 0 0 {name=Ccouplep model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -530 0 0 {name=l1 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 250 -470 0 0 {name=l2 sig_type=std_logic lab=xp}
T {150 fF, shifts the switch side to 0.2 V} 190 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -500 0 0 {name=Ccouplen model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -530 0 0 {name=l3 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 500 -470 0 0 {name=l4 sig_type=std_logic lab=xn}
T {matches Ccouplep} 440 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 -500 0 0 {name=Cwxp value=2f m=1}
C {devices/lab_pin.sym} 750 -530 0 0 {name=l5 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 750 -470 0 0 {name=l6 sig_type=std_logic lab=vss}
T {wire estimate} 690 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -500 0 0 {name=Cwxn value=2f m=1}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l7 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l8 sig_type=std_logic lab=vss}
T {wire estimate} 940 -450 0 0 0.2 0.2 {}
T {switch bias} 250 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 250 -200 0 0 {name=Rfeedp w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -230 0 0 {name=l9 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 250 -170 0 0 {name=l10 sig_type=std_logic lab=vbias}
T {20 kOhm, 0.05 mS on the tank} 190 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=Rfeedn w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l11 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l12 sig_type=std_logic lab=vbias}
T {matches Rfeedp} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -200 0 0 {name=Rtop w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 -170 0 0 {name=l14 sig_type=std_logic lab=vbias}
T {divider for vdd/6, 48 uA} 690 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=Rbottom w=0.5e-6 l=7.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l15 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one fifth of Rtop} 940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 -200 0 0 {name=Cbias model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -230 0 0 {name=l17 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1250 -170 0 0 {name=l18 sig_type=std_logic lab=vss}
T {150 fF decoupling} 1190 -150 0 0 0.2 0.2 {}
T {main sampler, tracks while clks = 1} 250 10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=Mmainp l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 70 0 1 {name=l19 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 230 100 0 0 {name=l20 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 270 130 0 1 {name=l21 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 270 100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {1 V of gate drive at the 0.2 V level} 190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=Mmainn l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l23 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 100 0 0 {name=l24 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 520 130 0 1 {name=l25 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 520 100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {matches Mmainp} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 100 0 0 {name=Choldp model=cap_cmim w=4.05u l=4.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 70 0 0 {name=l27 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 750 130 0 0 {name=l28 sig_type=std_logic lab=vss}
T {25 fF hold} 690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Choldn model=cap_cmim w=4.05u l=4.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l29 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l30 sig_type=std_logic lab=vss}
T {25 fF hold} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=Mleakp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 70 0 1 {name=l31 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l32 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1270 130 0 1 {name=l33 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l34 sig_type=std_logic lab=vss}
T {DC path to vbias when the switch is off; subthreshold, GOhm} 1190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=Mleakn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l35 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l36 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l37 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {as Mleakp} 1440 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1750 100 0 0 {name=Cwhp value=3f m=1}
C {devices/lab_pin.sym} 1750 70 0 0 {name=l39 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1750 130 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire estimate} 1690 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 100 0 0 {name=Cwhn value=3f m=1}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l41 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire estimate} 1940 150 0 0 0.2 0.2 {}
T {dummy sampler, tracks while clksb = 1} 250 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=Mdummyp l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 1 {name=l43 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 230 400 0 0 {name=l44 sig_type=std_logic lab=clksb}
C {devices/lab_pin.sym} 270 430 0 1 {name=l45 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 270 400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {copy of Mmainp} 190 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=Mdummyn l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l47 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 400 0 0 {name=l48 sig_type=std_logic lab=clksb}
C {devices/lab_pin.sym} 520 430 0 1 {name=l49 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 520 400 0 1 {name=l50 sig_type=std_logic lab=vss}
T {copy of Mmainn} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 400 0 0 {name=Cdummyp model=cap_cmim w=4.54u l=4.54u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 370 0 0 {name=l51 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 750 430 0 0 {name=l52 sig_type=std_logic lab=vss}
T {hold cap plus the part of the gmcell input that the replica misses} 690 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=Cdummyn model=cap_cmim w=4.54u l=4.54u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l53 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l54 sig_type=std_logic lab=vss}
T {matches Cdummyp} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=Mgatep l=0.26u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l56 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1270 430 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 400 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {replica of the gmcell input gate, tracks its corners} 1190 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=Mgaten l=0.26u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l60 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {as Mgatep} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=Mleakdp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 370 0 1 {name=l63 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1730 400 0 0 {name=l64 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1770 430 0 1 {name=l65 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1770 400 0 1 {name=l66 sig_type=std_logic lab=vss}
T {as Mleakp} 1690 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mleakdn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l67 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l68 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l69 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l70 sig_type=std_logic lab=vss}
T {as Mleakp} 1940 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2250 400 0 0 {name=Cwdp value=3f m=1}
C {devices/lab_pin.sym} 2250 370 0 0 {name=l71 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2250 430 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire estimate} 2190 450 0 0 0.2 0.2 {}
T {dummy sampler, tracks while clksb = 1, continued} 250 610 0 0 0.3 0.3 {}
C {devices/capa.sym} 250 700 0 0 {name=Cwdn value=3f m=1}
C {devices/lab_pin.sym} 250 670 0 0 {name=l73 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 250 730 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire estimate} 190 750 0 0 0.2 0.2 {}
