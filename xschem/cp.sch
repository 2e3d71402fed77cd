v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} 0 -1100 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -1020 0 0 {name=p1 lab=up}
C {devices/iopin.sym} 0 -990 0 0 {name=p2 lab=dn}
C {devices/iopin.sym} 0 -960 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 -930 0 0 {name=p4 lab=vctrl}
C {devices/iopin.sym} 0 -900 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} 0 -870 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -840 0 0 {name=p7 lab=vss}

T {switch drive} 250 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -940 0 0 {name=Menablep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -970 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -940 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 270 -910 0 1 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 270 -940 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter} 170 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -940 0 0 {name=Menablen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -970 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 430 -940 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 470 -910 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -940 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 370 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -940 0 0 {name=Mupnandp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -970 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -940 0 0 {name=l10 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 670 -910 0 1 {name=l11 sig_type=std_logic lab=upswitchb}
C {devices/lab_pin.sym} 670 -940 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {up and en, drives the PMOS switch} 570 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -940 0 0 {name=Mupnandp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -970 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 -940 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 870 -910 0 1 {name=l15 sig_type=std_logic lab=upswitchb}
C {devices/lab_pin.sym} 870 -940 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {NAND} 770 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -940 0 0 {name=Mupnandn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -970 0 1 {name=l17 sig_type=std_logic lab=upswitchb}
C {devices/lab_pin.sym} 1030 -940 0 0 {name=l18 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1070 -910 0 1 {name=l19 sig_type=std_logic lab=upstack}
C {devices/lab_pin.sym} 1070 -940 0 1 {name=l20 sig_type=std_logic lab=vss}
T {NAND} 970 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -940 0 0 {name=Mupnandn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -970 0 1 {name=l21 sig_type=std_logic lab=upstack}
C {devices/lab_pin.sym} 1230 -940 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1270 -910 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -940 0 1 {name=l24 sig_type=std_logic lab=vss}
T {NAND} 1170 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -800 0 0 {name=Mdnnandp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -830 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -800 0 0 {name=l26 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 670 -770 0 1 {name=l27 sig_type=std_logic lab=dnnand}
C {devices/lab_pin.sym} 670 -800 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {dn and en} 570 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -800 0 0 {name=Mdnnandp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -830 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 -800 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 870 -770 0 1 {name=l31 sig_type=std_logic lab=dnnand}
C {devices/lab_pin.sym} 870 -800 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {NAND} 770 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -800 0 0 {name=Mdnnandn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -830 0 1 {name=l33 sig_type=std_logic lab=dnnand}
C {devices/lab_pin.sym} 1030 -800 0 0 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1070 -770 0 1 {name=l35 sig_type=std_logic lab=dnstack}
C {devices/lab_pin.sym} 1070 -800 0 1 {name=l36 sig_type=std_logic lab=vss}
T {NAND} 970 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -800 0 0 {name=Mdnnandn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -830 0 1 {name=l37 sig_type=std_logic lab=dnstack}
C {devices/lab_pin.sym} 1230 -800 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1270 -770 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -800 0 1 {name=l40 sig_type=std_logic lab=vss}
T {NAND} 1170 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -800 0 0 {name=Mdninvp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -830 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 -800 0 0 {name=l42 sig_type=std_logic lab=dnnand}
C {devices/lab_pin.sym} 1470 -770 0 1 {name=l43 sig_type=std_logic lab=dnswitch}
C {devices/lab_pin.sym} 1470 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {drives the NMOS switch} 1370 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -800 0 0 {name=Mdninvn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -830 0 1 {name=l45 sig_type=std_logic lab=dnswitch}
C {devices/lab_pin.sym} 1630 -800 0 0 {name=l46 sig_type=std_logic lab=dnnand}
C {devices/lab_pin.sym} 1670 -770 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 -800 0 1 {name=l48 sig_type=std_logic lab=vss}
T {inverter} 1570 -740 0 0 0.2 0.2 {}

T {mirror from ib} 250 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -560 0 0 {name=Mdiode l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -590 0 1 {name=l49 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 230 -560 0 0 {name=l50 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 270 -530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -560 0 1 {name=l52 sig_type=std_logic lab=vss}
T {50 uA diode, low overdrive for headroom} 170 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -560 0 0 {name=Mgatepass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -590 0 1 {name=l53 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 430 -560 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 470 -530 0 1 {name=l55 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 470 -560 0 1 {name=l56 sig_type=std_logic lab=vss}
T {static gate switch} 370 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -560 0 0 {name=Mgateoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -590 0 1 {name=l57 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 630 -560 0 0 {name=l58 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 670 -530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 -560 0 1 {name=l60 sig_type=std_logic lab=vss}
T {sink gate to vss when off} 570 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -560 0 0 {name=Mreference l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -590 0 1 {name=l61 sig_type=std_logic lab=referencestack}
C {devices/lab_pin.sym} 830 -560 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 870 -530 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -560 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1:1, 50 uA into the PMOS diode} 770 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -560 0 0 {name=Mreferenceen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -590 0 1 {name=l65 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1030 -560 0 0 {name=l66 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1070 -530 0 1 {name=l67 sig_type=std_logic lab=referencestack}
C {devices/lab_pin.sym} 1070 -560 0 1 {name=l68 sig_type=std_logic lab=vss}
T {opens the reference branch when off} 970 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -560 0 0 {name=Mpdiode l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -590 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 -560 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1270 -530 0 1 {name=l71 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1270 -560 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {50 uA PMOS diode} 1170 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -560 0 0 {name=Mpoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -590 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 -560 0 0 {name=l74 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1470 -530 0 1 {name=l75 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1470 -560 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {source gate to vdd when off} 1370 -500 0 0 0.2 0.2 {}

T {output} 250 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -320 0 0 {name=Msource l=0.5u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -350 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -320 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -290 0 1 {name=l79 sig_type=std_logic lab=sourcedrain}
C {devices/lab_pin.sym} 270 -320 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {0.5 mA, 10:1, about 0.2 V overdrive} 170 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=Mupswitch l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l81 sig_type=std_logic lab=sourcedrain}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l82 sig_type=std_logic lab=upswitchb}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l83 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {under 0.1 V drop at 0.5 mA} 420 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -320 0 0 {name=Mdnswitch l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -350 0 1 {name=l85 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 730 -320 0 0 {name=l86 sig_type=std_logic lab=dnswitch}
C {devices/lab_pin.sym} 770 -290 0 1 {name=l87 sig_type=std_logic lab=sinkdrain}
C {devices/lab_pin.sym} 770 -320 0 1 {name=l88 sig_type=std_logic lab=vss}
T {under 0.1 V drop at 0.5 mA} 670 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -320 0 0 {name=Msink l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l89 sig_type=std_logic lab=sinkdrain}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l92 sig_type=std_logic lab=vss}
T {0.5 mA, 10:1 with Mdiode} 920 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -320 0 0 {name=Cwire1 value=20f m=1}
C {devices/lab_pin.sym} 1200 -350 0 0 {name=l93 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wire estimate} 1220 -280 0 0 0.2 0.2 {}

T {mirror gate decoupling} 250 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 250 -80 0 0 {name=Cpbias model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -110 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -50 0 0 {name=l96 sig_type=std_logic lab=pbias}
T {5 pF, absorbs the Cgd kick when a switch closes} 270 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 -80 0 0 {name=Cnbias model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -110 0 0 {name=l97 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 650 -50 0 0 {name=l98 sig_type=std_logic lab=vss}
T {5 pF} 670 -40 0 0 0.2 0.2 {}
