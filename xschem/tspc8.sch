v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-8} 0 -160 0 0 0.5 0.5 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=in}
C {ipin.sym} 40 30 0 0 {name=p2 lab=rst}
C {opin.sym} 40 60 0 0 {name=p3 lab=out}
C {iopin.sym} 40 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l1 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 280 60 0 0 {name=l2 sig_type=std_logic lab=div1}
C {lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input stage, 250 MHz} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l5 sig_type=std_logic lab=latch1}
C {lab_pin.sym} 600 60 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 640 60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {clocked pull-up} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l9 sig_type=std_logic lab=latch1}
C {lab_pin.sym} 920 60 0 0 {name=l10 sig_type=std_logic lab=div1}
C {lab_pin.sym} 960 90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pull-down} 880 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l13 sig_type=std_logic lab=eval1}
C {lab_pin.sym} 1240 60 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge} 1200 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 60 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 30 0 1 {name=l17 sig_type=std_logic lab=eval1}
C {lab_pin.sym} 1560 60 0 0 {name=l18 sig_type=std_logic lab=latch1}
C {lab_pin.sym} 1600 90 0 1 {name=l19 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 1600 60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {evaluate} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l21 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 1880 60 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 1920 90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 60 0 1 {name=l24 sig_type=std_logic lab=vss}
T {clocked foot} 1840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 280 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l25 sig_type=std_logic lab=block1}
C {lab_pin.sym} 280 280 0 0 {name=l26 sig_type=std_logic lab=eval1}
C {lab_pin.sym} 320 250 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {output rise} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 280 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l29 sig_type=std_logic lab=div1}
C {lab_pin.sym} 600 280 0 0 {name=l30 sig_type=std_logic lab=rst}
C {lab_pin.sym} 640 250 0 1 {name=l31 sig_type=std_logic lab=block1}
C {lab_pin.sym} 640 280 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {reset blocks the pull-up} 560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 280 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 250 0 1 {name=l33 sig_type=std_logic lab=div1}
C {lab_pin.sym} 920 280 0 0 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 960 310 0 1 {name=l35 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 960 280 0 1 {name=l36 sig_type=std_logic lab=vss}
T {output fall} 880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l37 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1240 280 0 0 {name=l38 sig_type=std_logic lab=eval1}
C {lab_pin.sym} 1280 310 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 280 0 1 {name=l40 sig_type=std_logic lab=vss}
T {output fall} 1200 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 280 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 250 0 1 {name=l41 sig_type=std_logic lab=div1}
C {lab_pin.sym} 1560 280 0 0 {name=l42 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1600 310 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 280 0 1 {name=l44 sig_type=std_logic lab=vss}
T {reset clears the output} 1520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 280 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 310 0 1 {name=l45 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 1880 280 0 0 {name=l46 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1920 250 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 280 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {input stage, 250 MHz} 1840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l49 sig_type=std_logic lab=latch2}
C {lab_pin.sym} 280 500 0 0 {name=l50 sig_type=std_logic lab=div1}
C {lab_pin.sym} 320 470 0 1 {name=l51 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 320 500 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {clocked pull-up} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 500 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l53 sig_type=std_logic lab=latch2}
C {lab_pin.sym} 600 500 0 0 {name=l54 sig_type=std_logic lab=div2}
C {lab_pin.sym} 640 530 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 500 0 1 {name=l56 sig_type=std_logic lab=vss}
T {input pull-down} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 500 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 530 0 1 {name=l57 sig_type=std_logic lab=eval2}
C {lab_pin.sym} 920 500 0 0 {name=l58 sig_type=std_logic lab=div1}
C {lab_pin.sym} 960 470 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 500 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {precharge} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 500 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l61 sig_type=std_logic lab=eval2}
C {lab_pin.sym} 1240 500 0 0 {name=l62 sig_type=std_logic lab=latch2}
C {lab_pin.sym} 1280 530 0 1 {name=l63 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 1280 500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {evaluate} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 500 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l65 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 1560 500 0 0 {name=l66 sig_type=std_logic lab=div1}
C {lab_pin.sym} 1600 530 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 500 0 1 {name=l68 sig_type=std_logic lab=vss}
T {clocked foot} 1520 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 530 0 1 {name=l69 sig_type=std_logic lab=block2}
C {lab_pin.sym} 1880 500 0 0 {name=l70 sig_type=std_logic lab=eval2}
C {lab_pin.sym} 1920 470 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 500 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {output rise} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 720 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l73 sig_type=std_logic lab=div2}
C {lab_pin.sym} 280 720 0 0 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 690 0 1 {name=l75 sig_type=std_logic lab=block2}
C {lab_pin.sym} 320 720 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {reset blocks the pull-up} 240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 720 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l77 sig_type=std_logic lab=div2}
C {lab_pin.sym} 600 720 0 0 {name=l78 sig_type=std_logic lab=div1}
C {lab_pin.sym} 640 750 0 1 {name=l79 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 640 720 0 1 {name=l80 sig_type=std_logic lab=vss}
T {output fall} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 720 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l81 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 920 720 0 0 {name=l82 sig_type=std_logic lab=eval2}
C {lab_pin.sym} 960 750 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 720 0 1 {name=l84 sig_type=std_logic lab=vss}
T {output fall} 880 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 720 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l85 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1240 720 0 0 {name=l86 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1280 750 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 720 0 1 {name=l88 sig_type=std_logic lab=vss}
T {reset clears the output} 1200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 720 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 750 0 1 {name=l89 sig_type=std_logic lab=pull3}
C {lab_pin.sym} 1560 720 0 0 {name=l90 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1600 690 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 720 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {input stage, 250 MHz} 1520 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 720 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 750 0 1 {name=l93 sig_type=std_logic lab=latch3}
C {lab_pin.sym} 1880 720 0 0 {name=l94 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1920 690 0 1 {name=l95 sig_type=std_logic lab=pull3}
C {lab_pin.sym} 1920 720 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {clocked pull-up} 1840 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l97 sig_type=std_logic lab=latch3}
C {lab_pin.sym} 280 940 0 0 {name=l98 sig_type=std_logic lab=div3}
C {lab_pin.sym} 320 970 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 940 0 1 {name=l100 sig_type=std_logic lab=vss}
T {input pull-down} 240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 940 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l101 sig_type=std_logic lab=eval3}
C {lab_pin.sym} 600 940 0 0 {name=l102 sig_type=std_logic lab=div2}
C {lab_pin.sym} 640 910 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 940 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {precharge} 560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 940 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 910 0 1 {name=l105 sig_type=std_logic lab=eval3}
C {lab_pin.sym} 920 940 0 0 {name=l106 sig_type=std_logic lab=latch3}
C {lab_pin.sym} 960 970 0 1 {name=l107 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 960 940 0 1 {name=l108 sig_type=std_logic lab=vss}
T {evaluate} 880 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 940 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 1 {name=l109 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 1240 940 0 0 {name=l110 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1280 970 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 940 0 1 {name=l112 sig_type=std_logic lab=vss}
T {clocked foot} 1200 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 940 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 970 0 1 {name=l113 sig_type=std_logic lab=block3}
C {lab_pin.sym} 1560 940 0 0 {name=l114 sig_type=std_logic lab=eval3}
C {lab_pin.sym} 1600 910 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 940 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {output rise} 1520 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 940 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 970 0 1 {name=l117 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1880 940 0 0 {name=l118 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1920 910 0 1 {name=l119 sig_type=std_logic lab=block3}
C {lab_pin.sym} 1920 940 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {reset blocks the pull-up} 1840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1160 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l121 sig_type=std_logic lab=div3}
C {lab_pin.sym} 280 1160 0 0 {name=l122 sig_type=std_logic lab=div2}
C {lab_pin.sym} 320 1190 0 1 {name=l123 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 320 1160 0 1 {name=l124 sig_type=std_logic lab=vss}
T {output fall} 240 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1160 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1130 0 1 {name=l125 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 600 1160 0 0 {name=l126 sig_type=std_logic lab=eval3}
C {lab_pin.sym} 640 1190 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1160 0 1 {name=l128 sig_type=std_logic lab=vss}
T {output fall} 560 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1160 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1130 0 1 {name=l129 sig_type=std_logic lab=div3}
C {lab_pin.sym} 920 1160 0 0 {name=l130 sig_type=std_logic lab=rst}
C {lab_pin.sym} 960 1190 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1160 0 1 {name=l132 sig_type=std_logic lab=vss}
T {reset clears the output} 880 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1160 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1190 0 1 {name=l133 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 1240 1160 0 0 {name=l134 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1280 1130 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1160 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {light load on div3} 1200 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1160 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1130 0 1 {name=l137 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 1560 1160 0 0 {name=l138 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1600 1190 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1160 0 1 {name=l140 sig_type=std_logic lab=vss}
T {light load on div3} 1520 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1160 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1190 0 1 {name=l141 sig_type=std_logic lab=out}
C {lab_pin.sym} 1880 1160 0 0 {name=l142 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 1920 1130 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1160 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {drives the count logic} 1840 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1380 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l145 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 1380 0 0 {name=l146 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 320 1410 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1380 0 1 {name=l148 sig_type=std_logic lab=vss}
T {drives the count logic} 240 1430 0 0 0.2 0.2 {}
