v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-15} 0 -160 0 0 0.5 0.5 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=in}
C {ipin.sym} 40 30 0 0 {name=p2 lab=rst}
C {opin.sym} 40 60 0 0 {name=p3 lab=out}
C {iopin.sym} 40 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 120 0 0 {name=p5 lab=vss}
T {divide-by-3 at full rate, fast0 = NAND(fast0, fast1), fast1 = fast0} 240 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=Mfpa0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l2 sig_type=std_logic lab=fast0}
C {lab_pin.sym} 640 90 0 1 {name=l3 sig_type=std_logic lab=pullf0}
C {lab_pin.sym} 640 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {merged NAND, rises in the low phase} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 60 0 0 {name=Mfpb0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 60 0 0 {name=l6 sig_type=std_logic lab=fast1}
C {lab_pin.sym} 960 90 0 1 {name=l7 sig_type=std_logic lab=pullf0}
C {lab_pin.sym} 960 60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {merged NAND, rises in the low phase} 880 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=Mfpc0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l9 sig_type=std_logic lab=pullf0}
C {lab_pin.sym} 1240 60 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 90 0 1 {name=l11 sig_type=std_logic lab=latchf0}
C {lab_pin.sym} 1280 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {clocked pull-up, series with NAND} 1200 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 60 0 0 {name=Mfna0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 30 0 1 {name=l13 sig_type=std_logic lab=latchf0}
C {lab_pin.sym} 1560 60 0 0 {name=l14 sig_type=std_logic lab=fast0}
C {lab_pin.sym} 1600 90 0 1 {name=l15 sig_type=std_logic lab=stackf0}
C {lab_pin.sym} 1600 60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {NAND stack, 2x single input} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=Mfnb0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l17 sig_type=std_logic lab=stackf0}
C {lab_pin.sym} 1880 60 0 0 {name=l18 sig_type=std_logic lab=fast1}
C {lab_pin.sym} 1920 90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {NAND stack, 2x single input} 1840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 280 0 0 {name=Mfpe0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 280 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 310 0 1 {name=l23 sig_type=std_logic lab=evalf0}
C {lab_pin.sym} 320 280 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {precharge within the low phase} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 280 0 0 {name=Mfne0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 1 {name=l25 sig_type=std_logic lab=evalf0}
C {lab_pin.sym} 600 280 0 0 {name=l26 sig_type=std_logic lab=latchf0}
C {lab_pin.sym} 640 310 0 1 {name=l27 sig_type=std_logic lab=footf0}
C {lab_pin.sym} 640 280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {evaluate, loads latch node lightly} 560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 280 0 0 {name=Mfnf0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 250 0 1 {name=l29 sig_type=std_logic lab=footf0}
C {lab_pin.sym} 920 280 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 960 310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {clocked foot of evaluate stack} 880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 280 0 0 {name=Mfpo0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 280 0 0 {name=l34 sig_type=std_logic lab=evalf0}
C {lab_pin.sym} 1280 310 0 1 {name=l35 sig_type=std_logic lab=fast0}
C {lab_pin.sym} 1280 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {output rise, fan-out 3} 1200 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 280 0 0 {name=Mfno0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 250 0 1 {name=l37 sig_type=std_logic lab=fast0}
C {lab_pin.sym} 1560 280 0 0 {name=l38 sig_type=std_logic lab=in}
C {lab_pin.sym} 1600 310 0 1 {name=l39 sig_type=std_logic lab=holdf0}
C {lab_pin.sym} 1600 280 0 1 {name=l40 sig_type=std_logic lab=vss}
T {output fall, two in series} 1520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 280 0 0 {name=Mfnh0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 250 0 1 {name=l41 sig_type=std_logic lab=holdf0}
C {lab_pin.sym} 1880 280 0 0 {name=l42 sig_type=std_logic lab=evalf0}
C {lab_pin.sym} 1920 310 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 280 0 1 {name=l44 sig_type=std_logic lab=vss}
T {output fall, two in series} 1840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mfpi l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l46 sig_type=std_logic lab=fast0}
C {lab_pin.sym} 320 530 0 1 {name=l47 sig_type=std_logic lab=invertedf0}
C {lab_pin.sym} 320 500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {the one non-inverting path of the loop} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 500 0 0 {name=Mfni l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l49 sig_type=std_logic lab=invertedf0}
C {lab_pin.sym} 600 500 0 0 {name=l50 sig_type=std_logic lab=fast0}
C {lab_pin.sym} 640 530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {the one non-inverting path of the loop} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 500 0 0 {name=Mfpa1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 470 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 500 0 0 {name=l54 sig_type=std_logic lab=invertedf0}
C {lab_pin.sym} 960 530 0 1 {name=l55 sig_type=std_logic lab=pullf1}
C {lab_pin.sym} 960 500 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {input stage, rises in the low phase} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 500 0 0 {name=Mfpc1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l57 sig_type=std_logic lab=pullf1}
C {lab_pin.sym} 1240 500 0 0 {name=l58 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 530 0 1 {name=l59 sig_type=std_logic lab=latchf1}
C {lab_pin.sym} 1280 500 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {clocked pull-up, series with input} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 500 0 0 {name=Mfna1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l61 sig_type=std_logic lab=latchf1}
C {lab_pin.sym} 1560 500 0 0 {name=l62 sig_type=std_logic lab=invertedf0}
C {lab_pin.sym} 1600 530 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {input pull-down, unclocked} 1520 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=Mfpe1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 500 0 0 {name=l66 sig_type=std_logic lab=in}
C {lab_pin.sym} 1920 530 0 1 {name=l67 sig_type=std_logic lab=evalf1}
C {lab_pin.sym} 1920 500 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {precharge within the low phase} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=Mfne1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l69 sig_type=std_logic lab=evalf1}
C {lab_pin.sym} 280 720 0 0 {name=l70 sig_type=std_logic lab=latchf1}
C {lab_pin.sym} 320 750 0 1 {name=l71 sig_type=std_logic lab=footf1}
C {lab_pin.sym} 320 720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {evaluate, loads latch node lightly} 240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 720 0 0 {name=Mfnf1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l73 sig_type=std_logic lab=footf1}
C {lab_pin.sym} 600 720 0 0 {name=l74 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 750 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 720 0 1 {name=l76 sig_type=std_logic lab=vss}
T {clocked foot of evaluate stack} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 720 0 0 {name=Mfpo1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 720 0 0 {name=l78 sig_type=std_logic lab=evalf1}
C {lab_pin.sym} 960 750 0 1 {name=l79 sig_type=std_logic lab=fast1}
C {lab_pin.sym} 960 720 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {output rise, fan-out 2} 880 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 720 0 0 {name=Mfno1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l81 sig_type=std_logic lab=fast1}
C {lab_pin.sym} 1240 720 0 0 {name=l82 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 750 0 1 {name=l83 sig_type=std_logic lab=holdf1}
C {lab_pin.sym} 1280 720 0 1 {name=l84 sig_type=std_logic lab=vss}
T {output fall, two in series} 1200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 720 0 0 {name=Mfnh1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l85 sig_type=std_logic lab=holdf1}
C {lab_pin.sym} 1560 720 0 0 {name=l86 sig_type=std_logic lab=evalf1}
C {lab_pin.sym} 1600 750 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 720 0 1 {name=l88 sig_type=std_logic lab=vss}
T {output fall, two in series} 1520 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 720 0 0 {name=Mspi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 720 0 0 {name=l90 sig_type=std_logic lab=fast1}
C {lab_pin.sym} 1920 750 0 1 {name=l91 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1920 720 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {clock of the divide-by-5, off the loop} 1840 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=Msni l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l93 sig_type=std_logic lab=slow}
C {lab_pin.sym} 280 940 0 0 {name=l94 sig_type=std_logic lab=fast1}
C {lab_pin.sym} 320 970 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 940 0 1 {name=l96 sig_type=std_logic lab=vss}
T {clock of the divide-by-5, off the loop} 240 990 0 0 0.2 0.2 {}
T {divide-by-5 at a third of the rate, count0 = NAND(count1, count2), count1 = NAND(count0, not count2), count2 = count1} 560 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 940 0 0 {name=Mcpa0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 910 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 940 0 0 {name=l98 sig_type=std_logic lab=count1}
C {lab_pin.sym} 960 970 0 1 {name=l99 sig_type=std_logic lab=pullc0}
C {lab_pin.sym} 960 940 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {merged NAND, a third of the rate} 880 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 940 0 0 {name=Mcpb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 940 0 0 {name=l102 sig_type=std_logic lab=count2}
C {lab_pin.sym} 1280 970 0 1 {name=l103 sig_type=std_logic lab=pullc0}
C {lab_pin.sym} 1280 940 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {merged NAND, a third of the rate} 1200 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 940 0 0 {name=Mcpc0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 910 0 1 {name=l105 sig_type=std_logic lab=pullc0}
C {lab_pin.sym} 1560 940 0 0 {name=l106 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1600 970 0 1 {name=l107 sig_type=std_logic lab=latchc0}
C {lab_pin.sym} 1600 940 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {clocked pull-up, series with NAND} 1520 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 940 0 0 {name=Mcna0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 910 0 1 {name=l109 sig_type=std_logic lab=latchc0}
C {lab_pin.sym} 1880 940 0 0 {name=l110 sig_type=std_logic lab=count1}
C {lab_pin.sym} 1920 970 0 1 {name=l111 sig_type=std_logic lab=stackc0}
C {lab_pin.sym} 1920 940 0 1 {name=l112 sig_type=std_logic lab=vss}
T {NAND stack} 1840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1160 0 0 {name=Mcnb0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l113 sig_type=std_logic lab=stackc0}
C {lab_pin.sym} 280 1160 0 0 {name=l114 sig_type=std_logic lab=count2}
C {lab_pin.sym} 320 1190 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1160 0 1 {name=l116 sig_type=std_logic lab=vss}
T {NAND stack} 240 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1160 0 0 {name=Mcpe0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1130 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1160 0 0 {name=l118 sig_type=std_logic lab=slow}
C {lab_pin.sym} 640 1190 0 1 {name=l119 sig_type=std_logic lab=evalc0}
C {lab_pin.sym} 640 1160 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {precharge} 560 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1160 0 0 {name=Mcne0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1130 0 1 {name=l121 sig_type=std_logic lab=evalc0}
C {lab_pin.sym} 920 1160 0 0 {name=l122 sig_type=std_logic lab=latchc0}
C {lab_pin.sym} 960 1190 0 1 {name=l123 sig_type=std_logic lab=footc0}
C {lab_pin.sym} 960 1160 0 1 {name=l124 sig_type=std_logic lab=vss}
T {evaluate} 880 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1160 0 0 {name=Mcnf0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=l125 sig_type=std_logic lab=footc0}
C {lab_pin.sym} 1240 1160 0 0 {name=l126 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1280 1190 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1160 0 1 {name=l128 sig_type=std_logic lab=vss}
T {clocked foot} 1200 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1160 0 0 {name=Mcpo0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1130 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 1160 0 0 {name=l130 sig_type=std_logic lab=evalc0}
C {lab_pin.sym} 1600 1190 0 1 {name=l131 sig_type=std_logic lab=count0}
C {lab_pin.sym} 1600 1160 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {output rise} 1520 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1160 0 0 {name=Mcno0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1130 0 1 {name=l133 sig_type=std_logic lab=count0}
C {lab_pin.sym} 1880 1160 0 0 {name=l134 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1920 1190 0 1 {name=l135 sig_type=std_logic lab=holdc0}
C {lab_pin.sym} 1920 1160 0 1 {name=l136 sig_type=std_logic lab=vss}
T {output fall} 1840 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1380 0 0 {name=Mcnh0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l137 sig_type=std_logic lab=holdc0}
C {lab_pin.sym} 280 1380 0 0 {name=l138 sig_type=std_logic lab=evalc0}
C {lab_pin.sym} 320 1410 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1380 0 1 {name=l140 sig_type=std_logic lab=vss}
T {output fall} 240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1380 0 0 {name=Mcpi l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1350 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1380 0 0 {name=l142 sig_type=std_logic lab=count2}
C {lab_pin.sym} 640 1410 0 1 {name=l143 sig_type=std_logic lab=invertedc2}
C {lab_pin.sym} 640 1380 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {inverter, makes the ring odd} 560 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1380 0 0 {name=Mcni l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1350 0 1 {name=l145 sig_type=std_logic lab=invertedc2}
C {lab_pin.sym} 920 1380 0 0 {name=l146 sig_type=std_logic lab=count2}
C {lab_pin.sym} 960 1410 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1380 0 1 {name=l148 sig_type=std_logic lab=vss}
T {inverter, makes the ring odd} 880 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1380 0 0 {name=Mcpa1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1350 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1380 0 0 {name=l150 sig_type=std_logic lab=count0}
C {lab_pin.sym} 1280 1410 0 1 {name=l151 sig_type=std_logic lab=pullc1}
C {lab_pin.sym} 1280 1380 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {merged NAND} 1200 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1380 0 0 {name=Mcpb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1350 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 1380 0 0 {name=l154 sig_type=std_logic lab=invertedc2}
C {lab_pin.sym} 1600 1410 0 1 {name=l155 sig_type=std_logic lab=pullc1}
C {lab_pin.sym} 1600 1380 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {merged NAND} 1520 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1380 0 0 {name=Mcpc1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1350 0 1 {name=l157 sig_type=std_logic lab=pullc1}
C {lab_pin.sym} 1880 1380 0 0 {name=l158 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1920 1410 0 1 {name=l159 sig_type=std_logic lab=latchc1}
C {lab_pin.sym} 1920 1380 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {clocked pull-up, series with NAND} 1840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=Mcna1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l161 sig_type=std_logic lab=latchc1}
C {lab_pin.sym} 280 1600 0 0 {name=l162 sig_type=std_logic lab=count0}
C {lab_pin.sym} 320 1630 0 1 {name=l163 sig_type=std_logic lab=stackc1}
C {lab_pin.sym} 320 1600 0 1 {name=l164 sig_type=std_logic lab=vss}
T {NAND stack} 240 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1600 0 0 {name=Mcnb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l165 sig_type=std_logic lab=stackc1}
C {lab_pin.sym} 600 1600 0 0 {name=l166 sig_type=std_logic lab=invertedc2}
C {lab_pin.sym} 640 1630 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1600 0 1 {name=l168 sig_type=std_logic lab=vss}
T {NAND stack} 560 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1600 0 0 {name=Mcpe1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1570 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1600 0 0 {name=l170 sig_type=std_logic lab=slow}
C {lab_pin.sym} 960 1630 0 1 {name=l171 sig_type=std_logic lab=evalc1}
C {lab_pin.sym} 960 1600 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {precharge} 880 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=Mcne1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l173 sig_type=std_logic lab=evalc1}
C {lab_pin.sym} 1240 1600 0 0 {name=l174 sig_type=std_logic lab=latchc1}
C {lab_pin.sym} 1280 1630 0 1 {name=l175 sig_type=std_logic lab=footc1}
C {lab_pin.sym} 1280 1600 0 1 {name=l176 sig_type=std_logic lab=vss}
T {evaluate} 1200 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1600 0 0 {name=Mcnf1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 1 {name=l177 sig_type=std_logic lab=footc1}
C {lab_pin.sym} 1560 1600 0 0 {name=l178 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1600 1630 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1600 0 1 {name=l180 sig_type=std_logic lab=vss}
T {clocked foot} 1520 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1600 0 0 {name=Mcpo1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1570 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1600 0 0 {name=l182 sig_type=std_logic lab=evalc1}
C {lab_pin.sym} 1920 1630 0 1 {name=l183 sig_type=std_logic lab=count1}
C {lab_pin.sym} 1920 1600 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {output rise, drives the output inverter} 1840 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=Mcno1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l185 sig_type=std_logic lab=count1}
C {lab_pin.sym} 280 1820 0 0 {name=l186 sig_type=std_logic lab=slow}
C {lab_pin.sym} 320 1850 0 1 {name=l187 sig_type=std_logic lab=holdc1}
C {lab_pin.sym} 320 1820 0 1 {name=l188 sig_type=std_logic lab=vss}
T {output fall} 240 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1820 0 0 {name=Mcnh1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1790 0 1 {name=l189 sig_type=std_logic lab=holdc1}
C {lab_pin.sym} 600 1820 0 0 {name=l190 sig_type=std_logic lab=evalc1}
C {lab_pin.sym} 640 1850 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1820 0 1 {name=l192 sig_type=std_logic lab=vss}
T {output fall} 560 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1820 0 0 {name=Mcpa2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1790 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1820 0 0 {name=l194 sig_type=std_logic lab=count1}
C {lab_pin.sym} 960 1850 0 1 {name=l195 sig_type=std_logic lab=pullc2}
C {lab_pin.sym} 960 1820 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {input stage} 880 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1820 0 0 {name=Mcpc2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l197 sig_type=std_logic lab=pullc2}
C {lab_pin.sym} 1240 1820 0 0 {name=l198 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1280 1850 0 1 {name=l199 sig_type=std_logic lab=latchc2}
C {lab_pin.sym} 1280 1820 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {clocked pull-up} 1200 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1820 0 0 {name=Mcna2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1790 0 1 {name=l201 sig_type=std_logic lab=latchc2}
C {lab_pin.sym} 1560 1820 0 0 {name=l202 sig_type=std_logic lab=count1}
C {lab_pin.sym} 1600 1850 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1820 0 1 {name=l204 sig_type=std_logic lab=vss}
T {input pull-down, unclocked} 1520 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1820 0 0 {name=Mcpe2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1790 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1820 0 0 {name=l206 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1920 1850 0 1 {name=l207 sig_type=std_logic lab=evalc2}
C {lab_pin.sym} 1920 1820 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {precharge} 1840 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2040 0 0 {name=Mcne2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2010 0 1 {name=l209 sig_type=std_logic lab=evalc2}
C {lab_pin.sym} 280 2040 0 0 {name=l210 sig_type=std_logic lab=latchc2}
C {lab_pin.sym} 320 2070 0 1 {name=l211 sig_type=std_logic lab=footc2}
C {lab_pin.sym} 320 2040 0 1 {name=l212 sig_type=std_logic lab=vss}
T {evaluate} 240 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2040 0 0 {name=Mcnf2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2010 0 1 {name=l213 sig_type=std_logic lab=footc2}
C {lab_pin.sym} 600 2040 0 0 {name=l214 sig_type=std_logic lab=slow}
C {lab_pin.sym} 640 2070 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2040 0 1 {name=l216 sig_type=std_logic lab=vss}
T {clocked foot} 560 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2040 0 0 {name=Mcpr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2010 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2040 0 0 {name=l218 sig_type=std_logic lab=evalc2}
C {lab_pin.sym} 960 2070 0 1 {name=l219 sig_type=std_logic lab=blockc2}
C {lab_pin.sym} 960 2040 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {output rise, blocked in reset} 880 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2040 0 0 {name=Mcpo2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2010 0 1 {name=l221 sig_type=std_logic lab=blockc2}
C {lab_pin.sym} 1240 2040 0 0 {name=l222 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1280 2070 0 1 {name=l223 sig_type=std_logic lab=count2}
C {lab_pin.sym} 1280 2040 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {reset block} 1200 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2040 0 0 {name=Mcno2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 2010 0 1 {name=l225 sig_type=std_logic lab=count2}
C {lab_pin.sym} 1560 2040 0 0 {name=l226 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1600 2070 0 1 {name=l227 sig_type=std_logic lab=holdc2}
C {lab_pin.sym} 1600 2040 0 1 {name=l228 sig_type=std_logic lab=vss}
T {output fall} 1520 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2040 0 0 {name=Mcnh2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2010 0 1 {name=l229 sig_type=std_logic lab=holdc2}
C {lab_pin.sym} 1880 2040 0 0 {name=l230 sig_type=std_logic lab=evalc2}
C {lab_pin.sym} 1920 2070 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2040 0 1 {name=l232 sig_type=std_logic lab=vss}
T {output fall} 1840 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2260 0 0 {name=Mcnr2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2230 0 1 {name=l233 sig_type=std_logic lab=count2}
C {lab_pin.sym} 280 2260 0 0 {name=l234 sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 2290 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2260 0 1 {name=l236 sig_type=std_logic lab=vss}
T {rst holds state 1, 0, 0} 240 2310 0 0 0.2 0.2 {}
T {output} 560 2180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2260 0 0 {name=Mpo l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2230 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2260 0 0 {name=l238 sig_type=std_logic lab=count1}
C {lab_pin.sym} 960 2290 0 1 {name=l239 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 2260 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {drives pfd and tspc8} 880 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2260 0 0 {name=Mno l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2230 0 1 {name=l241 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 2260 0 0 {name=l242 sig_type=std_logic lab=count1}
C {lab_pin.sym} 1280 2290 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2260 0 1 {name=l244 sig_type=std_logic lab=vss}
T {drives pfd and tspc8} 1200 2310 0 0 0.2 0.2 {}
C {capa.sym} 1580 2260 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 1580 2230 0 1 {name=l245 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 2290 0 1 {name=l246 sig_type=std_logic lab=vss}
T {wire estimate, clock spine over 2 flip-flops} 1520 2310 0 0 0.2 0.2 {}
C {capa.sym} 1900 2260 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 1900 2230 0 1 {name=l247 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1900 2290 0 1 {name=l248 sig_type=std_logic lab=vss}
T {wire estimate} 1840 2310 0 0 0.2 0.2 {}
