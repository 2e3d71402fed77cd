v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with reference ladder} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=en}
C {iopin.sym} 40 30 0 0 {name=p2 lab=ib_vco}
C {iopin.sym} 40 60 0 0 {name=p3 lab=ib_vcobuf}
C {iopin.sym} 40 90 0 0 {name=p4 lab=ib_outbuf}
C {iopin.sym} 40 120 0 0 {name=p5 lab=ib_gm}
C {iopin.sym} 40 150 0 0 {name=p6 lab=ib_pulser}
C {iopin.sym} 40 180 0 0 {name=p7 lab=ib_cp}
C {iopin.sym} 40 210 0 0 {name=p8 lab=ib_cmldiv}
C {iopin.sym} 40 240 0 0 {name=p9 lab=ib_divmux}
C {iopin.sym} 40 270 0 0 {name=p10 lab=vmid}
C {iopin.sym} 40 300 0 0 {name=p11 lab=vlo}
C {iopin.sym} 40 330 0 0 {name=p12 lab=vhi}
C {iopin.sym} 40 360 0 0 {name=p13 lab=vwlo}
C {iopin.sym} 40 390 0 0 {name=p14 lab=vwhi}
C {iopin.sym} 40 420 0 0 {name=p15 lab=vdd}
C {iopin.sym} 40 450 0 0 {name=p16 lab=vss}
T {beta multiplier core} 240 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=Mcore3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 300 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 640 330 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 640 300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {50 uA, long L against Vds mismatch} 560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 300 0 0 {name=Mcore4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 960 330 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 960 300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {diode, same as Mcore3 and the outputs} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=Mcore1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1240 300 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 330 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit diode, 50 uA} 1200 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 300 0 0 {name=Mcore2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1560 300 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1600 330 0 1 {name=l15 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1600 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 against Mcore1} 1520 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 300 0 0 {name=Rdegen w=2e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 270 0 1 {name=l17 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1900 330 0 1 {name=l18 sig_type=std_logic lab=vss}
T {about 2.6 kOhm, sets 50 uA at tt} 1840 350 0 0 0.2 0.2 {}
C {capa.sym} 300 520 0 0 {name=Cwire1 m=1 value=20f}
C {lab_pin.sym} 300 490 0 1 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 550 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wire estimate} 240 570 0 0 0.2 0.2 {}
T {enable} 560 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 520 0 0 {name=Menable1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 490 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 520 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 960 550 0 1 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 520 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum inverter} 880 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=Menable1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l25 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1240 520 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 550 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 520 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum inverter} 1200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 520 0 0 {name=Moffp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 490 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 520 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 1600 550 0 1 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1600 520 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {holds every PMOS mirror off} 1520 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 520 0 0 {name=Moffn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 490 0 1 {name=l33 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1880 520 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1920 550 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {holds the core off} 1840 570 0 0 0.2 0.2 {}
T {start-up} 240 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 740 0 0 {name=Mstart1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 710 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 740 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 640 770 0 1 {name=l39 sig_type=std_logic lab=kick}
C {lab_pin.sym} 640 740 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {weak pull-up, a few uA} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 740 0 0 {name=Mstart2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 710 0 1 {name=l41 sig_type=std_logic lab=kick}
C {lab_pin.sym} 920 740 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 960 770 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 740 0 1 {name=l44 sig_type=std_logic lab=vss}
T {senses a running core} 880 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 740 0 0 {name=Mstart3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 710 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1240 740 0 0 {name=l46 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1280 770 0 1 {name=l47 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 740 0 1 {name=l48 sig_type=std_logic lab=vss}
T {injects from pbias into nbias} 1200 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 740 0 0 {name=Mstart4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 710 0 1 {name=l49 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1560 740 0 0 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1600 770 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 740 0 1 {name=l52 sig_type=std_logic lab=vss}
T {keeps start-up off while disabled} 1520 790 0 0 0.2 0.2 {}
T {mirror outputs} 1840 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=Mout1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 960 0 0 {name=l54 sig_type=std_logic lab=pvco}
C {lab_pin.sym} 320 990 0 1 {name=l55 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 320 960 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {50 uA at 27 C, 1:1 with Mvco4 of the oscillator core} 240 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 960 0 0 {name=Mout2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 960 0 0 {name=l58 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 640 990 0 1 {name=l59 sig_type=std_logic lab=ib_vcobuf}
C {lab_pin.sym} 640 960 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {50 uA} 560 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 960 0 0 {name=Mout3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 960 0 0 {name=l62 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 960 990 0 1 {name=l63 sig_type=std_logic lab=ib_outbuf}
C {lab_pin.sym} 960 960 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {50 uA} 880 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 960 0 0 {name=Mout4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 960 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 990 0 1 {name=l67 sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 1280 960 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {50 uA} 1200 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 960 0 0 {name=Mout5 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 930 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 960 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1600 990 0 1 {name=l71 sig_type=std_logic lab=ib_pulser}
C {lab_pin.sym} 1600 960 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {50 uA} 1520 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 960 0 0 {name=Mout6 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 960 0 0 {name=l74 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1920 990 0 1 {name=l75 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 1920 960 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {50 uA} 1840 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1180 0 0 {name=Mout7 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1180 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 1210 0 1 {name=l79 sig_type=std_logic lab=ib_cmldiv}
C {lab_pin.sym} 320 1180 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {50 uA} 240 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1180 0 0 {name=Mout8 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1150 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1180 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 640 1210 0 1 {name=l83 sig_type=std_logic lab=ib_divmux}
C {lab_pin.sym} 640 1180 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {50 uA} 560 1230 0 0 0.2 0.2 {}
T {reference ladder} 880 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1180 0 0 {name=Mladderp l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1150 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1180 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 1210 0 1 {name=l87 sig_type=std_logic lab=laddertop}
C {lab_pin.sym} 1280 1180 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {few ohms, keeps vmid at vdd/2} 1200 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 1180 0 0 {name=Rladder1 w=2e-6 l=7.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 1150 0 1 {name=l89 sig_type=std_logic lab=laddertop}
C {lab_pin.sym} 1580 1210 0 1 {name=l90 sig_type=std_logic lab=vhi}
T {2 parts of 8, vhi at 0.75 vdd} 1520 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 1180 0 0 {name=Rladder2 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1150 0 1 {name=l91 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1900 1210 0 1 {name=l92 sig_type=std_logic lab=vwhi}
T {1 part, vwhi at 0.625 vdd} 1840 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1400 0 0 {name=Rladder3 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1370 0 1 {name=l93 sig_type=std_logic lab=vwhi}
C {lab_pin.sym} 300 1430 0 1 {name=l94 sig_type=std_logic lab=vmid}
T {1 part} 240 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1400 0 0 {name=Rladder4 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1370 0 1 {name=l95 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 620 1430 0 1 {name=l96 sig_type=std_logic lab=vwlo}
T {1 part} 560 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 1400 0 0 {name=Rladder5 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1370 0 1 {name=l97 sig_type=std_logic lab=vwlo}
C {lab_pin.sym} 940 1430 0 1 {name=l98 sig_type=std_logic lab=vlo}
T {1 part, vwlo at 0.375 vdd} 880 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1400 0 0 {name=Rladder6 w=2e-6 l=7.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1370 0 1 {name=l99 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1260 1430 0 1 {name=l100 sig_type=std_logic lab=ladderbottom}
T {2 parts, vlo at 0.25 vdd} 1200 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1400 0 0 {name=Mladdern l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 1 {name=l101 sig_type=std_logic lab=ladderbottom}
C {lab_pin.sym} 1560 1400 0 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 1600 1430 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {same on-resistance as Mladderp} 1520 1450 0 0 0.2 0.2 {}
T {reference decoupling} 1840 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 1620 0 0 {name=Cvmid model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1590 0 1 {name=l105 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 300 1650 0 1 {name=l106 sig_type=std_logic lab=vss}
T {1 pF against comparator kickback} 240 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1620 0 0 {name=Cvlo model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1590 0 1 {name=l107 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 620 1650 0 1 {name=l108 sig_type=std_logic lab=vss}
T {1 pF} 560 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 1620 0 0 {name=Cvhi model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 940 1590 0 1 {name=l109 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 940 1650 0 1 {name=l110 sig_type=std_logic lab=vss}
T {1 pF} 880 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1620 0 0 {name=Cvwlo model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1590 0 1 {name=l111 sig_type=std_logic lab=vwlo}
C {lab_pin.sym} 1260 1650 0 1 {name=l112 sig_type=std_logic lab=vss}
T {1 pF against comparator kickback} 1200 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 1620 0 0 {name=Cvwhi model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1590 0 1 {name=l113 sig_type=std_logic lab=vwhi}
C {lab_pin.sym} 1580 1650 0 1 {name=l114 sig_type=std_logic lab=vss}
T {1 pF against comparator kickback} 1520 1670 0 0 0.2 0.2 {}
T {oscillator core} 240 1820 0 0 0.3 0.3 {}
T {A second beta multiplier feeds ib_vco alone. Its degeneration is mostly rsil, whose +3100 ppm/K offsets the fall of the mobility, so the oscillator current rises by about 14 % from -40 to 125 C at tt where the main core's rises by 84 % and pulls the band down with it.} 240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1960 0 0 {name=Mvco3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1930 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1960 0 0 {name=l202 sig_type=std_logic lab=pvco}
C {lab_pin.sym} 320 1990 0 1 {name=l203 sig_type=std_logic lab=nvco}
C {lab_pin.sym} 320 1960 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {same as Mcore3} 240 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1960 0 0 {name=Mvco4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1930 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1960 0 0 {name=l206 sig_type=std_logic lab=pvco}
C {lab_pin.sym} 640 1990 0 1 {name=l207 sig_type=std_logic lab=pvco}
C {lab_pin.sym} 640 1960 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {diode, same as Mcore4} 560 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1960 0 0 {name=Mvco1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1930 0 1 {name=l209 sig_type=std_logic lab=nvco}
C {lab_pin.sym} 920 1960 0 0 {name=l210 sig_type=std_logic lab=nvco}
C {lab_pin.sym} 960 1990 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1960 0 1 {name=l212 sig_type=std_logic lab=vss}
T {unit diode} 880 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1960 0 0 {name=Mvco2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1930 0 1 {name=l213 sig_type=std_logic lab=pvco}
C {lab_pin.sym} 1240 1960 0 0 {name=l214 sig_type=std_logic lab=nvco}
C {lab_pin.sym} 1280 1990 0 1 {name=l215 sig_type=std_logic lab=degvco}
C {lab_pin.sym} 1280 1960 0 1 {name=l216 sig_type=std_logic lab=vss}
T {K = 4 against Mvco1} 1200 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1580 1960 0 0 {name=Rvco1 w=1e-6 l=270e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 1930 0 1 {name=l217 sig_type=std_logic lab=degvco}
C {lab_pin.sym} 1580 1990 0 1 {name=l218 sig_type=std_logic lab=degmid}
T {about 1.9 kOhm, sets the temperature slope} 1520 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 1960 0 0 {name=Rvco2 w=2e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1930 0 1 {name=l219 sig_type=std_logic lab=degmid}
C {lab_pin.sym} 1900 1990 0 1 {name=l220 sig_type=std_logic lab=vss}
T {about 0.7 kOhm, with Rvco1 sets 50 uA at tt} 1840 2010 0 0 0.2 0.2 {}
C {capa.sym} 300 2180 0 0 {name=Cwire2 m=1 value=20f}
C {lab_pin.sym} 300 2150 0 1 {name=l221 sig_type=std_logic lab=pvco}
C {lab_pin.sym} 300 2210 0 1 {name=l222 sig_type=std_logic lab=vss}
T {wire estimate} 240 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2180 0 0 {name=Mvcooffp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2150 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2180 0 0 {name=l224 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 2210 0 1 {name=l225 sig_type=std_logic lab=pvco}
C {lab_pin.sym} 640 2180 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {holds Mout1 off} 560 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2180 0 0 {name=Mvcooffn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2150 0 1 {name=l227 sig_type=std_logic lab=nvco}
C {lab_pin.sym} 920 2180 0 0 {name=l228 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 2210 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 2180 0 1 {name=l230 sig_type=std_logic lab=vss}
T {holds the core off} 880 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=Mvcostart1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2400 0 0 {name=l232 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 2430 0 1 {name=l233 sig_type=std_logic lab=kickvco}
C {lab_pin.sym} 320 2400 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {start-up, as for the main core} 240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2400 0 0 {name=Mvcostart2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 1 {name=l235 sig_type=std_logic lab=kickvco}
C {lab_pin.sym} 600 2400 0 0 {name=l236 sig_type=std_logic lab=nvco}
C {lab_pin.sym} 640 2430 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2400 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2400 0 0 {name=Mvcostart3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2370 0 1 {name=l239 sig_type=std_logic lab=pvco}
C {lab_pin.sym} 920 2400 0 0 {name=l240 sig_type=std_logic lab=kickvco}
C {lab_pin.sym} 960 2430 0 1 {name=l241 sig_type=std_logic lab=nvco}
C {lab_pin.sym} 960 2400 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2400 0 0 {name=Mvcostart4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l243 sig_type=std_logic lab=kickvco}
C {lab_pin.sym} 1240 2400 0 0 {name=l244 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 2430 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2400 0 1 {name=l246 sig_type=std_logic lab=vss}
