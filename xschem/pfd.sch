v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} 0 -1100 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -1020 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} 0 -990 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} 0 -960 0 0 {name=p3 lab=up}
C {devices/iopin.sym} 0 -930 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} 0 -900 0 0 {name=p5 lab=en}
C {devices/iopin.sym} 0 -870 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -840 0 0 {name=p7 lab=vss}

T {flip-flops} 300 -1020 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 350 -940 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 260 -960 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 260 -940 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -920 0 0 {name=l3 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 440 -960 0 1 {name=l4 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 440 -940 0 1 {name=l5 sig_type=std_logic lab=upb}
T {kit flip-flop, D tied high} 270 -880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 350 -790 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 260 -810 0 0 {name=l6 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 260 -790 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -770 0 0 {name=l8 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 440 -810 0 1 {name=l9 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 440 -790 0 1 {name=l10 sig_type=std_logic lab=dnb}
T {kit flip-flop, D tied high} 270 -730 0 0 0.2 0.2 {}

T {coincidence detect} 650 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -940 0 0 {name=Mbothp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -970 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -940 0 0 {name=l12 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 670 -910 0 1 {name=l13 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 670 -940 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {NAND of up and dn} 570 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -940 0 0 {name=Mbothp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -970 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 -940 0 0 {name=l16 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 870 -910 0 1 {name=l17 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 870 -940 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {NAND} 770 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -940 0 0 {name=Mbothn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -970 0 1 {name=l19 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 1030 -940 0 0 {name=l20 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1070 -910 0 1 {name=l21 sig_type=std_logic lab=bothstack}
C {devices/lab_pin.sym} 1070 -940 0 1 {name=l22 sig_type=std_logic lab=vss}
T {NAND} 970 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -940 0 0 {name=Mbothn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -970 0 1 {name=l23 sig_type=std_logic lab=bothstack}
C {devices/lab_pin.sym} 1230 -940 0 0 {name=l24 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1270 -910 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -940 0 1 {name=l26 sig_type=std_logic lab=vss}
T {NAND} 1170 -880 0 0 0.2 0.2 {}

T {reset delay} 650 -820 0 0 0.3 0.3 {}
T {Long-channel inverters hold the reset delay above 150 ps at ff_cold, so both pump switches turn fully on and the dead zone closes.} 650 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -700 0 0 {name=Mdelay1p l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -730 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -700 0 0 {name=l28 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 670 -670 0 1 {name=l29 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 670 -700 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {L 0.2 um for delay} 570 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -700 0 0 {name=Mdelay1n l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -730 0 1 {name=l31 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 830 -700 0 0 {name=l32 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 870 -670 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -700 0 1 {name=l34 sig_type=std_logic lab=vss}
T {L 0.2 um for delay} 770 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -700 0 0 {name=Mdelay2p l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -730 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -700 0 0 {name=l36 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 1070 -670 0 1 {name=l37 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1070 -700 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {L 0.2 um for delay} 970 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -700 0 0 {name=Mdelay2n l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -730 0 1 {name=l39 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1230 -700 0 0 {name=l40 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 1270 -670 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -700 0 1 {name=l42 sig_type=std_logic lab=vss}
T {L 0.2 um for delay} 1170 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -700 0 0 {name=Mdelay3p l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -730 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 -700 0 0 {name=l44 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1470 -670 0 1 {name=l45 sig_type=std_logic lab=resetrequest}
C {devices/lab_pin.sym} 1470 -700 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {L 0.2 um for delay} 1370 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -700 0 0 {name=Mdelay3n l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -730 0 1 {name=l47 sig_type=std_logic lab=resetrequest}
C {devices/lab_pin.sym} 1630 -700 0 0 {name=l48 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1670 -670 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 -700 0 1 {name=l50 sig_type=std_logic lab=vss}
T {L 0.2 um for delay} 1570 -640 0 0 0.2 0.2 {}

T {reset and enable} 650 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -480 0 0 {name=Menablep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -510 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -480 0 0 {name=l52 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 670 -450 0 1 {name=l53 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 670 -480 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {minimum inverter} 570 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -480 0 0 {name=Menablen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -510 0 1 {name=l55 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 830 -480 0 0 {name=l56 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 870 -450 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -480 0 1 {name=l58 sig_type=std_logic lab=vss}
T {minimum inverter} 770 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -480 0 0 {name=Mresetp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -510 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -480 0 0 {name=l60 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1070 -450 0 1 {name=l61 sig_type=std_logic lab=resetstack}
C {devices/lab_pin.sym} 1070 -480 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {NOR, resetb low on request or en low} 970 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -480 0 0 {name=Mresetp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -510 0 1 {name=l63 sig_type=std_logic lab=resetstack}
C {devices/lab_pin.sym} 1230 -480 0 0 {name=l64 sig_type=std_logic lab=resetrequest}
C {devices/lab_pin.sym} 1270 -450 0 1 {name=l65 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1270 -480 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {NOR} 1170 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -480 0 0 {name=Mresetn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -510 0 1 {name=l67 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1430 -480 0 0 {name=l68 sig_type=std_logic lab=resetrequest}
C {devices/lab_pin.sym} 1470 -450 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 -480 0 1 {name=l70 sig_type=std_logic lab=vss}
T {drives both reset pins} 1370 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -480 0 0 {name=Mresetn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -510 0 1 {name=l71 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1630 -480 0 0 {name=l72 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1670 -450 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 -480 0 1 {name=l74 sig_type=std_logic lab=vss}
T {NOR} 1570 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 -480 0 0 {name=Cwire1 value=5f m=1}
C {devices/lab_pin.sym} 1850 -510 0 0 {name=l75 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1850 -450 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire estimate} 1870 -440 0 0 0.2 0.2 {}
