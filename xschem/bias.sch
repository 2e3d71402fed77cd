v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} 0 -1100 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -1020 0 0 {name=p1 lab=en}
C {devices/iopin.sym} 0 -990 0 0 {name=p2 lab=ib_vco}
C {devices/iopin.sym} 0 -960 0 0 {name=p3 lab=ib_vcobuf}
C {devices/iopin.sym} 0 -930 0 0 {name=p4 lab=ib_outbuf}
C {devices/iopin.sym} 0 -900 0 0 {name=p5 lab=ib_gm}
C {devices/iopin.sym} 0 -870 0 0 {name=p6 lab=ib_pulser}
C {devices/iopin.sym} 0 -840 0 0 {name=p7 lab=ib_cp}
C {devices/iopin.sym} 0 -810 0 0 {name=p8 lab=ib_cmldiv}
C {devices/iopin.sym} 0 -780 0 0 {name=p9 lab=ib_divmux}
C {devices/iopin.sym} 0 -750 0 0 {name=p10 lab=vmid}
C {devices/iopin.sym} 0 -720 0 0 {name=p11 lab=vlo}
C {devices/iopin.sym} 0 -690 0 0 {name=p12 lab=vhi}
C {devices/iopin.sym} 0 -660 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} 0 -630 0 0 {name=p14 lab=vss}

T {beta multiplier core} 250 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -940 0 0 {name=Mcore3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -970 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -940 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -910 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 270 -940 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {50 uA, long L against Vds mismatch} 170 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -940 0 0 {name=Mcore4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -940 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -910 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -940 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {diode, same as Mcore3 and the outputs} 420 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -800 0 0 {name=Mcore1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -830 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 230 -800 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 270 -770 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -800 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit diode, 50 uA} 170 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -800 0 0 {name=Mcore2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -830 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 520 -770 0 1 {name=l15 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 520 -800 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 against Mcore1} 420 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -800 0 0 {name=Rdegen w=2e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -830 0 0 {name=l17 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 700 -770 0 0 {name=l18 sig_type=std_logic lab=vss}
T {about 2.6 kOhm, sets 50 uA at tt} 720 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 850 -940 0 0 {name=Cwire1 value=20f m=1}
C {devices/lab_pin.sym} 850 -970 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 850 -910 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wire estimate} 870 -900 0 0 0.2 0.2 {}

T {enable} 1050 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -940 0 0 {name=Menable1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -970 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -940 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1070 -910 0 1 {name=l23 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1070 -940 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum inverter} 970 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -940 0 0 {name=Menable1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -970 0 1 {name=l25 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1280 -940 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 -910 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -940 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum inverter} 1220 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -800 0 0 {name=Moffp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -830 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -800 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1070 -770 0 1 {name=l31 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1070 -800 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {holds every PMOS mirror off} 970 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -800 0 0 {name=Moffn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -830 0 1 {name=l33 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l34 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l36 sig_type=std_logic lab=vss}
T {holds the core off} 1220 -740 0 0 0.2 0.2 {}

T {start-up} 250 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -560 0 0 {name=Mstart1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -590 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -560 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 270 -530 0 1 {name=l39 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 270 -560 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {weak pull-up, a few uA} 170 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -560 0 0 {name=Mstart2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l41 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l44 sig_type=std_logic lab=vss}
T {senses a running core} 420 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -560 0 0 {name=Mstart3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -590 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 730 -560 0 0 {name=l46 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 770 -530 0 1 {name=l47 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 770 -560 0 1 {name=l48 sig_type=std_logic lab=vss}
T {injects from pbias into nbias} 670 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -560 0 0 {name=Mstart4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l49 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l50 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l52 sig_type=std_logic lab=vss}
T {keeps start-up off while disabled} 920 -500 0 0 0.2 0.2 {}

T {mirror outputs} 250 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -340 0 0 {name=Mout1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -370 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -340 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -310 0 1 {name=l55 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 270 -340 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {50 uA, 1:1 with Mcore4} 170 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -340 0 0 {name=Mout2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l58 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l59 sig_type=std_logic lab=ib_vcobuf}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {50 uA} 420 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -340 0 0 {name=Mout3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -370 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -340 0 0 {name=l62 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 -310 0 1 {name=l63 sig_type=std_logic lab=ib_outbuf}
C {devices/lab_pin.sym} 770 -340 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {50 uA} 670 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -340 0 0 {name=Mout4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l67 sig_type=std_logic lab=ib_gm}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {50 uA} 920 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=Mout5 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l71 sig_type=std_logic lab=ib_pulser}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {50 uA} 170 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=Mout6 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l74 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l75 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {50 uA} 420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=Mout7 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l79 sig_type=std_logic lab=ib_cmldiv}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {50 uA} 670 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Mout8 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l83 sig_type=std_logic lab=ib_divmux}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {50 uA} 920 -140 0 0 0.2 0.2 {}

T {reference ladder} 250 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 20 0 0 {name=Mladderp l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -10 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 20 0 0 {name=l86 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 270 50 0 1 {name=l87 sig_type=std_logic lab=laddertop}
C {devices/lab_pin.sym} 270 20 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {few ohms, keeps vmid at vdd/2} 170 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 20 0 0 {name=Rladder1 w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 -10 0 0 {name=l89 sig_type=std_logic lab=laddertop}
C {devices/lab_pin.sym} 450 50 0 0 {name=l90 sig_type=std_logic lab=vhi}
T {7 parts of 24, 0.35 V} 470 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 20 0 0 {name=Rladder2 w=2e-6 l=6.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 -10 0 0 {name=l91 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 650 50 0 0 {name=l92 sig_type=std_logic lab=vmid}
T {5 parts, 0.25 V} 670 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 20 0 0 {name=Rladder3 w=2e-6 l=6.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 -10 0 0 {name=l93 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 850 50 0 0 {name=l94 sig_type=std_logic lab=vlo}
T {5 parts, 0.25 V} 870 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 20 0 0 {name=Rladder4 w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 -10 0 0 {name=l95 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1050 50 0 0 {name=l96 sig_type=std_logic lab=ladderbottom}
T {7 parts, 0.35 V} 1070 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 20 0 0 {name=Mladdern l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -10 0 1 {name=l97 sig_type=std_logic lab=ladderbottom}
C {devices/lab_pin.sym} 1230 20 0 0 {name=l98 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1270 50 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 20 0 1 {name=l100 sig_type=std_logic lab=vss}
T {same on-resistance as Mladderp} 1170 80 0 0 0.2 0.2 {}

T {reference decoupling} 250 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 250 240 0 0 {name=Cvmid model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 210 0 0 {name=l101 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 250 270 0 0 {name=l102 sig_type=std_logic lab=vss}
T {1 pF against comparator kickback} 270 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 240 0 0 {name=Cvlo model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 210 0 0 {name=l103 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 550 270 0 0 {name=l104 sig_type=std_logic lab=vss}
T {1 pF} 570 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 240 0 0 {name=Cvhi model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 210 0 0 {name=l105 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 850 270 0 0 {name=l106 sig_type=std_logic lab=vss}
T {1 pF} 870 280 0 0 0.2 0.2 {}
