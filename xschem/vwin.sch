v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window comparator} 0 -1100 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -1020 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} 0 -990 0 0 {name=p2 lab=vlo}
C {devices/iopin.sym} 0 -960 0 0 {name=p3 lab=vhi}
C {devices/iopin.sym} 0 -930 0 0 {name=p4 lab=clk}
C {devices/iopin.sym} 0 -900 0 0 {name=p5 lab=low}
C {devices/iopin.sym} 0 -870 0 0 {name=p6 lab=high}
C {devices/iopin.sym} 0 -840 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -810 0 0 {name=p8 lab=vss}

T {clock inverter} 250 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -940 0 0 {name=Mclockp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -970 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -940 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 270 -910 0 1 {name=l3 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 270 -940 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {drives the PMOS tail} 170 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -940 0 0 {name=Mclockn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -970 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 430 -940 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 470 -910 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -940 0 1 {name=l8 sig_type=std_logic lab=vss}
T {inverter} 370 -880 0 0 0.2 0.2 {}

T {high comparator, NMOS input near vdd - 0.35 V} 250 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -740 0 0 {name=Mhightail l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -770 0 1 {name=l9 sig_type=std_logic lab=hightail}
C {devices/lab_pin.sym} 230 -740 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 270 -710 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -740 0 1 {name=l12 sig_type=std_logic lab=vss}
T {evaluates on clk high} 170 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -740 0 0 {name=Mhighinput1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -770 0 1 {name=l13 sig_type=std_logic lab=highp}
C {devices/lab_pin.sym} 430 -740 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 470 -710 0 1 {name=l15 sig_type=std_logic lab=hightail}
C {devices/lab_pin.sym} 470 -740 0 1 {name=l16 sig_type=std_logic lab=vss}
T {input pair, 2L for offset} 370 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -740 0 0 {name=Mhighinput2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -770 0 1 {name=l17 sig_type=std_logic lab=highq}
C {devices/lab_pin.sym} 630 -740 0 0 {name=l18 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 670 -710 0 1 {name=l19 sig_type=std_logic lab=hightail}
C {devices/lab_pin.sym} 670 -740 0 1 {name=l20 sig_type=std_logic lab=vss}
T {input pair} 570 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -740 0 0 {name=Mhighcross1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -770 0 1 {name=l21 sig_type=std_logic lab=highoutn}
C {devices/lab_pin.sym} 830 -740 0 0 {name=l22 sig_type=std_logic lab=highoutp}
C {devices/lab_pin.sym} 870 -710 0 1 {name=l23 sig_type=std_logic lab=highp}
C {devices/lab_pin.sym} 870 -740 0 1 {name=l24 sig_type=std_logic lab=vss}
T {latch} 770 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -740 0 0 {name=Mhighcross2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -770 0 1 {name=l25 sig_type=std_logic lab=highoutp}
C {devices/lab_pin.sym} 1030 -740 0 0 {name=l26 sig_type=std_logic lab=highoutn}
C {devices/lab_pin.sym} 1070 -710 0 1 {name=l27 sig_type=std_logic lab=highq}
C {devices/lab_pin.sym} 1070 -740 0 1 {name=l28 sig_type=std_logic lab=vss}
T {latch} 970 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -740 0 0 {name=Mhighload1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -770 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 -740 0 0 {name=l30 sig_type=std_logic lab=highoutp}
C {devices/lab_pin.sym} 1270 -710 0 1 {name=l31 sig_type=std_logic lab=highoutn}
C {devices/lab_pin.sym} 1270 -740 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {latch} 1170 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -740 0 0 {name=Mhighload2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -770 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 -740 0 0 {name=l34 sig_type=std_logic lab=highoutn}
C {devices/lab_pin.sym} 1470 -710 0 1 {name=l35 sig_type=std_logic lab=highoutp}
C {devices/lab_pin.sym} 1470 -740 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {latch} 1370 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -600 0 0 {name=Mhighreset1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -630 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 270 -570 0 1 {name=l39 sig_type=std_logic lab=highoutn}
C {devices/lab_pin.sym} 270 -600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {precharge on clk low} 170 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -600 0 0 {name=Mhighreset2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -630 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 470 -570 0 1 {name=l43 sig_type=std_logic lab=highoutp}
C {devices/lab_pin.sym} 470 -600 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {precharge} 370 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -600 0 0 {name=Mhighreset3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -630 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -600 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 670 -570 0 1 {name=l47 sig_type=std_logic lab=highp}
C {devices/lab_pin.sym} 670 -600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {precharge} 570 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -600 0 0 {name=Mhighreset4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -630 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 -600 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 870 -570 0 1 {name=l51 sig_type=std_logic lab=highq}
C {devices/lab_pin.sym} 870 -600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {precharge} 770 -540 0 0 0.2 0.2 {}

T {high output latch} 250 -500 0 0 0.3 0.3 {}
T {Inverters isolate the comparator from the latch, whose input load depends on its state and would move the threshold with the last decision.} 250 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=Mhighsetp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -430 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l54 sig_type=std_logic lab=highoutn}
C {devices/lab_pin.sym} 270 -370 0 1 {name=l55 sig_type=std_logic lab=highset}
C {devices/lab_pin.sym} 270 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {buffer} 170 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -400 0 0 {name=Mhighsetn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l57 sig_type=std_logic lab=highset}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l58 sig_type=std_logic lab=highoutn}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {buffer} 370 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -400 0 0 {name=Mhighclearp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -430 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -400 0 0 {name=l62 sig_type=std_logic lab=highoutp}
C {devices/lab_pin.sym} 670 -370 0 1 {name=l63 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 670 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {buffer} 570 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -400 0 0 {name=Mhighclearn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -430 0 1 {name=l65 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 830 -400 0 0 {name=l66 sig_type=std_logic lab=highoutp}
C {devices/lab_pin.sym} 870 -370 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {buffer} 770 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -400 0 0 {name=Mhighnor1p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -430 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l70 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 1070 -370 0 1 {name=l71 sig_type=std_logic lab=highstack1}
C {devices/lab_pin.sym} 1070 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {NOR latch} 970 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -400 0 0 {name=Mhighnor1p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -430 0 1 {name=l73 sig_type=std_logic lab=highstack1}
C {devices/lab_pin.sym} 1230 -400 0 0 {name=l74 sig_type=std_logic lab=highstateb}
C {devices/lab_pin.sym} 1270 -370 0 1 {name=l75 sig_type=std_logic lab=highstate}
C {devices/lab_pin.sym} 1270 -400 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {NOR latch} 1170 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -400 0 0 {name=Mhighnor1n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -430 0 1 {name=l77 sig_type=std_logic lab=highstate}
C {devices/lab_pin.sym} 1430 -400 0 0 {name=l78 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 1470 -370 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 -400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {NOR latch} 1370 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -400 0 0 {name=Mhighnor1n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -430 0 1 {name=l81 sig_type=std_logic lab=highstate}
C {devices/lab_pin.sym} 1630 -400 0 0 {name=l82 sig_type=std_logic lab=highstateb}
C {devices/lab_pin.sym} 1670 -370 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 -400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {NOR latch} 1570 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -260 0 0 {name=Mhighnor2p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -290 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -260 0 0 {name=l86 sig_type=std_logic lab=highset}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=l87 sig_type=std_logic lab=highstack2}
C {devices/lab_pin.sym} 1070 -260 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {NOR latch} 970 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -260 0 0 {name=Mhighnor2p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -290 0 1 {name=l89 sig_type=std_logic lab=highstack2}
C {devices/lab_pin.sym} 1230 -260 0 0 {name=l90 sig_type=std_logic lab=highstate}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l91 sig_type=std_logic lab=highstateb}
C {devices/lab_pin.sym} 1270 -260 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {NOR latch} 1170 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -260 0 0 {name=Mhighnor2n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -290 0 1 {name=l93 sig_type=std_logic lab=highstateb}
C {devices/lab_pin.sym} 1430 -260 0 0 {name=l94 sig_type=std_logic lab=highset}
C {devices/lab_pin.sym} 1470 -230 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 -260 0 1 {name=l96 sig_type=std_logic lab=vss}
T {NOR latch} 1370 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -260 0 0 {name=Mhighnor2n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -290 0 1 {name=l97 sig_type=std_logic lab=highstateb}
C {devices/lab_pin.sym} 1630 -260 0 0 {name=l98 sig_type=std_logic lab=highstate}
C {devices/lab_pin.sym} 1670 -230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 -260 0 1 {name=l100 sig_type=std_logic lab=vss}
T {NOR latch} 1570 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -260 0 0 {name=Mhighoutp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -290 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -260 0 0 {name=l102 sig_type=std_logic lab=highstateb}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l103 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 270 -260 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {output inverter} 170 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -260 0 0 {name=Mhighoutn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -290 0 1 {name=l105 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 430 -260 0 0 {name=l106 sig_type=std_logic lab=highstateb}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -260 0 1 {name=l108 sig_type=std_logic lab=vss}
T {output inverter} 370 -200 0 0 0.2 0.2 {}

T {low comparator, PMOS input near 0.35 V} 250 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -40 0 0 {name=Mlowtail l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -70 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -40 0 0 {name=l110 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 270 -10 0 1 {name=l111 sig_type=std_logic lab=lowtail}
C {devices/lab_pin.sym} 270 -40 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {evaluates on clk high} 170 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -40 0 0 {name=Mlowinput1 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l113 sig_type=std_logic lab=lowtail}
C {devices/lab_pin.sym} 430 -40 0 0 {name=l114 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 470 -10 0 1 {name=l115 sig_type=std_logic lab=lowp}
C {devices/lab_pin.sym} 470 -40 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {input pair, 2L for offset} 370 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -40 0 0 {name=Mlowinput2 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -70 0 1 {name=l117 sig_type=std_logic lab=lowtail}
C {devices/lab_pin.sym} 630 -40 0 0 {name=l118 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 670 -10 0 1 {name=l119 sig_type=std_logic lab=lowq}
C {devices/lab_pin.sym} 670 -40 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {input pair} 570 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -40 0 0 {name=Mlowcross1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -70 0 1 {name=l121 sig_type=std_logic lab=lowp}
C {devices/lab_pin.sym} 830 -40 0 0 {name=l122 sig_type=std_logic lab=lowoutn}
C {devices/lab_pin.sym} 870 -10 0 1 {name=l123 sig_type=std_logic lab=lowoutp}
C {devices/lab_pin.sym} 870 -40 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {latch} 770 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -40 0 0 {name=Mlowcross2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -70 0 1 {name=l125 sig_type=std_logic lab=lowq}
C {devices/lab_pin.sym} 1030 -40 0 0 {name=l126 sig_type=std_logic lab=lowoutp}
C {devices/lab_pin.sym} 1070 -10 0 1 {name=l127 sig_type=std_logic lab=lowoutn}
C {devices/lab_pin.sym} 1070 -40 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {latch} 970 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -40 0 0 {name=Mlowload1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l129 sig_type=std_logic lab=lowoutp}
C {devices/lab_pin.sym} 1230 -40 0 0 {name=l130 sig_type=std_logic lab=lowoutn}
C {devices/lab_pin.sym} 1270 -10 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -40 0 1 {name=l132 sig_type=std_logic lab=vss}
T {latch} 1170 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -40 0 0 {name=Mlowload2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -70 0 1 {name=l133 sig_type=std_logic lab=lowoutn}
C {devices/lab_pin.sym} 1430 -40 0 0 {name=l134 sig_type=std_logic lab=lowoutp}
C {devices/lab_pin.sym} 1470 -10 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 -40 0 1 {name=l136 sig_type=std_logic lab=vss}
T {latch} 1370 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=Mlowreset1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 70 0 1 {name=l137 sig_type=std_logic lab=lowoutp}
C {devices/lab_pin.sym} 230 100 0 0 {name=l138 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 270 130 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 100 0 1 {name=l140 sig_type=std_logic lab=vss}
T {discharge on clk low} 170 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=Mlowreset2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 1 {name=l141 sig_type=std_logic lab=lowoutn}
C {devices/lab_pin.sym} 430 100 0 0 {name=l142 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 470 130 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 100 0 1 {name=l144 sig_type=std_logic lab=vss}
T {discharge} 370 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 100 0 0 {name=Mlowreset3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 70 0 1 {name=l145 sig_type=std_logic lab=lowp}
C {devices/lab_pin.sym} 630 100 0 0 {name=l146 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 670 130 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 100 0 1 {name=l148 sig_type=std_logic lab=vss}
T {discharge} 570 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 100 0 0 {name=Mlowreset4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 70 0 1 {name=l149 sig_type=std_logic lab=lowq}
C {devices/lab_pin.sym} 830 100 0 0 {name=l150 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 870 130 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 100 0 1 {name=l152 sig_type=std_logic lab=vss}
T {discharge} 770 160 0 0 0.2 0.2 {}

T {low output latch} 250 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 280 0 0 {name=Mlowsetp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 250 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 280 0 0 {name=l154 sig_type=std_logic lab=lowoutp}
C {devices/lab_pin.sym} 270 310 0 1 {name=l155 sig_type=std_logic lab=lowsetb}
C {devices/lab_pin.sym} 270 280 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {buffer} 170 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 280 0 0 {name=Mlowsetn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 250 0 1 {name=l157 sig_type=std_logic lab=lowsetb}
C {devices/lab_pin.sym} 430 280 0 0 {name=l158 sig_type=std_logic lab=lowoutp}
C {devices/lab_pin.sym} 470 310 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 280 0 1 {name=l160 sig_type=std_logic lab=vss}
T {buffer} 370 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 280 0 0 {name=Mlowclearp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 250 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 280 0 0 {name=l162 sig_type=std_logic lab=lowoutn}
C {devices/lab_pin.sym} 670 310 0 1 {name=l163 sig_type=std_logic lab=lowclearb}
C {devices/lab_pin.sym} 670 280 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {buffer} 570 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 280 0 0 {name=Mlowclearn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 250 0 1 {name=l165 sig_type=std_logic lab=lowclearb}
C {devices/lab_pin.sym} 830 280 0 0 {name=l166 sig_type=std_logic lab=lowoutn}
C {devices/lab_pin.sym} 870 310 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 280 0 1 {name=l168 sig_type=std_logic lab=vss}
T {buffer} 770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 280 0 0 {name=Mlownand1p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 250 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 280 0 0 {name=l170 sig_type=std_logic lab=lowsetb}
C {devices/lab_pin.sym} 1070 310 0 1 {name=l171 sig_type=std_logic lab=lowstate}
C {devices/lab_pin.sym} 1070 280 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {NAND latch} 970 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 280 0 0 {name=Mlownand1p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 250 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 280 0 0 {name=l174 sig_type=std_logic lab=lowstateb}
C {devices/lab_pin.sym} 1270 310 0 1 {name=l175 sig_type=std_logic lab=lowstate}
C {devices/lab_pin.sym} 1270 280 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {NAND latch} 1170 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 280 0 0 {name=Mlownand1n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 250 0 1 {name=l177 sig_type=std_logic lab=lowstate}
C {devices/lab_pin.sym} 1430 280 0 0 {name=l178 sig_type=std_logic lab=lowsetb}
C {devices/lab_pin.sym} 1470 310 0 1 {name=l179 sig_type=std_logic lab=lowstack1}
C {devices/lab_pin.sym} 1470 280 0 1 {name=l180 sig_type=std_logic lab=vss}
T {NAND latch} 1370 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 280 0 0 {name=Mlownand1n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 250 0 1 {name=l181 sig_type=std_logic lab=lowstack1}
C {devices/lab_pin.sym} 1630 280 0 0 {name=l182 sig_type=std_logic lab=lowstateb}
C {devices/lab_pin.sym} 1670 310 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 280 0 1 {name=l184 sig_type=std_logic lab=vss}
T {NAND latch} 1570 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 420 0 0 {name=Mlownand2p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 390 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 420 0 0 {name=l186 sig_type=std_logic lab=lowclearb}
C {devices/lab_pin.sym} 1070 450 0 1 {name=l187 sig_type=std_logic lab=lowstateb}
C {devices/lab_pin.sym} 1070 420 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {NAND latch} 970 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 420 0 0 {name=Mlownand2p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 390 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 420 0 0 {name=l190 sig_type=std_logic lab=lowstate}
C {devices/lab_pin.sym} 1270 450 0 1 {name=l191 sig_type=std_logic lab=lowstateb}
C {devices/lab_pin.sym} 1270 420 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {NAND latch} 1170 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 420 0 0 {name=Mlownand2n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 390 0 1 {name=l193 sig_type=std_logic lab=lowstateb}
C {devices/lab_pin.sym} 1430 420 0 0 {name=l194 sig_type=std_logic lab=lowclearb}
C {devices/lab_pin.sym} 1470 450 0 1 {name=l195 sig_type=std_logic lab=lowstack2}
C {devices/lab_pin.sym} 1470 420 0 1 {name=l196 sig_type=std_logic lab=vss}
T {NAND latch} 1370 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 420 0 0 {name=Mlownand2n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 390 0 1 {name=l197 sig_type=std_logic lab=lowstack2}
C {devices/lab_pin.sym} 1630 420 0 0 {name=l198 sig_type=std_logic lab=lowstate}
C {devices/lab_pin.sym} 1670 450 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 420 0 1 {name=l200 sig_type=std_logic lab=vss}
T {NAND latch} 1570 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 420 0 0 {name=Mlowoutp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 390 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 420 0 0 {name=l202 sig_type=std_logic lab=lowstateb}
C {devices/lab_pin.sym} 270 450 0 1 {name=l203 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 270 420 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {output inverter} 170 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 420 0 0 {name=Mlowoutn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 390 0 1 {name=l205 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 430 420 0 0 {name=l206 sig_type=std_logic lab=lowstateb}
C {devices/lab_pin.sym} 470 450 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 420 0 1 {name=l208 sig_type=std_logic lab=vss}
T {output inverter} 370 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1650 -40 0 0 {name=Cwire1 value=10f m=1}
C {devices/lab_pin.sym} 1650 -70 0 0 {name=l209 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1650 -10 0 0 {name=l210 sig_type=std_logic lab=vss}
T {wire estimate} 1670 0 0 0 0.2 0.2 {}
