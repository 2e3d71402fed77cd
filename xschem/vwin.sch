v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window comparator} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 40 30 0 0 {name=p2 lab=vwlo}
C {iopin.sym} 40 60 0 0 {name=p3 lab=vwhi}
C {iopin.sym} 40 90 0 0 {name=p4 lab=clk}
C {iopin.sym} 40 120 0 0 {name=p5 lab=low}
C {iopin.sym} 40 150 0 0 {name=p6 lab=high}
C {iopin.sym} 40 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 210 0 0 {name=p8 lab=vss}
T {clock: a decision after each clk edge, done within the same reference cycle} 240 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=Mclkbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 90 0 1 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 640 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 60 0 0 {name=Mclkbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 60 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 960 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 880 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=Mclkdp l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 60 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 90 0 1 {name=l11 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1280 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {long L, sets the decision time} 1200 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 60 0 0 {name=Mclkdn l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 30 0 1 {name=l13 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1560 60 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1600 90 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {long L, sets the decision time} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 60 0 0 {name=Mclkdbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 60 0 0 {name=l18 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1920 90 0 1 {name=l19 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 1920 60 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum inverter} 1840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=Mclkdbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l21 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 280 280 0 0 {name=l22 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 320 310 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum inverter} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 280 0 0 {name=Mclkddp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 280 0 0 {name=l26 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 640 310 0 1 {name=l27 sig_type=std_logic lab=clkdd}
C {lab_pin.sym} 640 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {holds the low latch open past the decision} 560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 280 0 0 {name=Mclkddn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 250 0 1 {name=l29 sig_type=std_logic lab=clkdd}
C {lab_pin.sym} 920 280 0 0 {name=l30 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 960 310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {holds the low latch open past the decision} 880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 280 0 0 {name=Mpulsep1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 280 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 310 0 1 {name=l35 sig_type=std_logic lab=pulsestack}
C {lab_pin.sym} 1280 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {XOR of clk and clkd, high while deciding} 1200 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 280 0 0 {name=Mpulsep2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 250 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 280 0 0 {name=l38 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1600 310 0 1 {name=l39 sig_type=std_logic lab=pulsestack}
C {lab_pin.sym} 1600 280 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {XOR} 1520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 280 0 0 {name=Mpulsep3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 250 0 1 {name=l41 sig_type=std_logic lab=pulsestack}
C {lab_pin.sym} 1880 280 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1920 310 0 1 {name=l43 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1920 280 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {XOR} 1840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mpulsep4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l45 sig_type=std_logic lab=pulsestack}
C {lab_pin.sym} 280 500 0 0 {name=l46 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 320 530 0 1 {name=l47 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 320 500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {XOR} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 500 0 0 {name=Mpulsen1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l49 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 600 500 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 530 0 1 {name=l51 sig_type=std_logic lab=pulsesame}
C {lab_pin.sym} 640 500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {low while clk and clkd agree} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 500 0 0 {name=Mpulsen2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 470 0 1 {name=l53 sig_type=std_logic lab=pulsesame}
C {lab_pin.sym} 920 500 0 0 {name=l54 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 960 530 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 500 0 1 {name=l56 sig_type=std_logic lab=vss}
T {low while clk and clkd agree} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 500 0 0 {name=Mpulsen3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l57 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1240 500 0 0 {name=l58 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 530 0 1 {name=l59 sig_type=std_logic lab=pulseother}
C {lab_pin.sym} 1280 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {low while clk and clkd agree} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 500 0 0 {name=Mpulsen4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l61 sig_type=std_logic lab=pulseother}
C {lab_pin.sym} 1560 500 0 0 {name=l62 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 1600 530 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {low while clk and clkd agree} 1520 550 0 0 0.2 0.2 {}
T {comparator, NMOS inputs, the reference input chosen by its tail switch} 1840 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=Mtail l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 720 0 0 {name=l66 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 320 750 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 720 0 1 {name=l68 sig_type=std_logic lab=vss}
T {on while deciding} 240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 720 0 0 {name=Mmatch l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l69 sig_type=std_logic lab=tailctrl}
C {lab_pin.sym} 600 720 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 750 0 1 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {matches the select switches} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 720 0 0 {name=Minput1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l73 sig_type=std_logic lab=p}
C {lab_pin.sym} 920 720 0 0 {name=l74 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 960 750 0 1 {name=l75 sig_type=std_logic lab=tailctrl}
C {lab_pin.sym} 960 720 0 1 {name=l76 sig_type=std_logic lab=vss}
T {2 L against offset} 880 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 720 0 0 {name=Mselectlo l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l77 sig_type=std_logic lab=taillo}
C {lab_pin.sym} 1240 720 0 0 {name=l78 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 1280 750 0 1 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 720 0 1 {name=l80 sig_type=std_logic lab=vss}
T {vwlo for the decision after a rising edge} 1200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 720 0 0 {name=Minputlo l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1560 720 0 0 {name=l82 sig_type=std_logic lab=vwlo}
C {lab_pin.sym} 1600 750 0 1 {name=l83 sig_type=std_logic lab=taillo}
C {lab_pin.sym} 1600 720 0 1 {name=l84 sig_type=std_logic lab=vss}
T {2 L against offset} 1520 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 720 0 0 {name=Mselecthi l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l85 sig_type=std_logic lab=tailhi}
C {lab_pin.sym} 1880 720 0 0 {name=l86 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1920 750 0 1 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1920 720 0 1 {name=l88 sig_type=std_logic lab=vss}
T {vwhi for the decision after a falling edge} 1840 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=Minputhi l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 940 0 0 {name=l90 sig_type=std_logic lab=vwhi}
C {lab_pin.sym} 320 970 0 1 {name=l91 sig_type=std_logic lab=tailhi}
C {lab_pin.sym} 320 940 0 1 {name=l92 sig_type=std_logic lab=vss}
T {2 L against offset} 240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 940 0 0 {name=Mcross1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=l93 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 940 0 0 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 970 0 1 {name=l95 sig_type=std_logic lab=p}
C {lab_pin.sym} 640 940 0 1 {name=l96 sig_type=std_logic lab=vss}
T {regenerative pair} 560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 940 0 0 {name=Mcross2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 910 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 940 0 0 {name=l98 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 970 0 1 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 940 0 1 {name=l100 sig_type=std_logic lab=vss}
T {regenerative pair} 880 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 940 0 0 {name=Mload1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 940 0 0 {name=l102 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 970 0 1 {name=l103 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 940 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {regenerative pair} 1200 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 940 0 0 {name=Mload2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 910 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 940 0 0 {name=l106 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 970 0 1 {name=l107 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 940 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {regenerative pair} 1520 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 940 0 0 {name=Mreset1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 910 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 940 0 0 {name=l110 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1920 970 0 1 {name=l111 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1920 940 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {reset high} 1840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1160 0 0 {name=Mreset2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1160 0 0 {name=l114 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 320 1190 0 1 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 1160 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {reset high} 240 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1160 0 0 {name=Mreset3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1130 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1160 0 0 {name=l118 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 640 1190 0 1 {name=l119 sig_type=std_logic lab=p}
C {lab_pin.sym} 640 1160 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {reset high} 560 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1160 0 0 {name=Mreset4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1130 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1160 0 0 {name=l122 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 960 1190 0 1 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 1160 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {reset high} 880 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1160 0 0 {name=Mreset5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1160 0 0 {name=l126 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1280 1190 0 1 {name=l127 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 1160 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {same resting tail after either decision} 1200 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1160 0 0 {name=Mdummy l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1130 0 1 {name=l129 sig_type=std_logic lab=p}
C {lab_pin.sym} 1560 1160 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1190 0 1 {name=l131 sig_type=std_logic lab=tailctrl}
C {lab_pin.sym} 1600 1160 0 1 {name=l132 sig_type=std_logic lab=vss}
T {matches the idle reference input on q} 1520 1210 0 0 0.2 0.2 {}
T {low latch, written after a rising edge (outp falls when vctrl is below the reference)} 1840 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1380 0 0 {name=Mlowset l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l133 sig_type=std_logic lab=lowcommon}
C {lab_pin.sym} 280 1380 0 0 {name=l134 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 1410 0 1 {name=l135 sig_type=std_logic lab=low}
C {lab_pin.sym} 320 1380 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {sets low} 240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1380 0 0 {name=Mlowclear l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1350 0 1 {name=l137 sig_type=std_logic lab=lowcommon}
C {lab_pin.sym} 600 1380 0 0 {name=l138 sig_type=std_logic lab=outn}
C {lab_pin.sym} 640 1410 0 1 {name=l139 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 640 1380 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {clears low} 560 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1380 0 0 {name=Mlowen1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1350 0 1 {name=l141 sig_type=std_logic lab=lowhead}
C {lab_pin.sym} 920 1380 0 0 {name=l142 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 960 1410 0 1 {name=l143 sig_type=std_logic lab=lowcommon}
C {lab_pin.sym} 960 1380 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {enabled while clkb and clkdd are low} 880 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1380 0 0 {name=Mlowen2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1350 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1380 0 0 {name=l146 sig_type=std_logic lab=clkdd}
C {lab_pin.sym} 1280 1410 0 1 {name=l147 sig_type=std_logic lab=lowhead}
C {lab_pin.sym} 1280 1380 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {enabled while clkb and clkdd are low} 1200 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1380 0 0 {name=Mlowp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1350 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 1380 0 0 {name=l150 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 1600 1410 0 1 {name=l151 sig_type=std_logic lab=low}
C {lab_pin.sym} 1600 1380 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {weak latch} 1520 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1380 0 0 {name=Mlown1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1350 0 1 {name=l153 sig_type=std_logic lab=low}
C {lab_pin.sym} 1880 1380 0 0 {name=l154 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 1920 1410 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1380 0 1 {name=l156 sig_type=std_logic lab=vss}
T {weak latch} 1840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=Mlowp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l158 sig_type=std_logic lab=low}
C {lab_pin.sym} 320 1630 0 1 {name=l159 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 320 1600 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {weak latch} 240 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1600 0 0 {name=Mlown2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l161 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 600 1600 0 0 {name=l162 sig_type=std_logic lab=low}
C {lab_pin.sym} 640 1630 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1600 0 1 {name=l164 sig_type=std_logic lab=vss}
T {weak latch} 560 1650 0 0 0.2 0.2 {}
T {high latch, written after a falling edge (outn falls when vctrl is above the reference)} 880 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1600 0 0 {name=Mhighset l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l165 sig_type=std_logic lab=highcommon}
C {lab_pin.sym} 1240 1600 0 0 {name=l166 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 1630 0 1 {name=l167 sig_type=std_logic lab=high}
C {lab_pin.sym} 1280 1600 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {sets high} 1200 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1600 0 0 {name=Mhighclear l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 1 {name=l169 sig_type=std_logic lab=highcommon}
C {lab_pin.sym} 1560 1600 0 0 {name=l170 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 1630 0 1 {name=l171 sig_type=std_logic lab=highb}
C {lab_pin.sym} 1600 1600 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {clears high} 1520 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1600 0 0 {name=Mhighen1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1570 0 1 {name=l173 sig_type=std_logic lab=highhead}
C {lab_pin.sym} 1880 1600 0 0 {name=l174 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1920 1630 0 1 {name=l175 sig_type=std_logic lab=highcommon}
C {lab_pin.sym} 1920 1600 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {enabled while clk and clkdb are low} 1840 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1820 0 0 {name=Mhighen2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1820 0 0 {name=l178 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 320 1850 0 1 {name=l179 sig_type=std_logic lab=highhead}
C {lab_pin.sym} 320 1820 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {enabled while clk and clkdb are low} 240 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1820 0 0 {name=Mhighp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1790 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1820 0 0 {name=l182 sig_type=std_logic lab=highb}
C {lab_pin.sym} 640 1850 0 1 {name=l183 sig_type=std_logic lab=high}
C {lab_pin.sym} 640 1820 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {weak latch} 560 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1820 0 0 {name=Mhighn1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1790 0 1 {name=l185 sig_type=std_logic lab=high}
C {lab_pin.sym} 920 1820 0 0 {name=l186 sig_type=std_logic lab=highb}
C {lab_pin.sym} 960 1850 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1820 0 1 {name=l188 sig_type=std_logic lab=vss}
T {weak latch} 880 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1820 0 0 {name=Mhighp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1820 0 0 {name=l190 sig_type=std_logic lab=high}
C {lab_pin.sym} 1280 1850 0 1 {name=l191 sig_type=std_logic lab=highb}
C {lab_pin.sym} 1280 1820 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {weak latch} 1200 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1820 0 0 {name=Mhighn2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1790 0 1 {name=l193 sig_type=std_logic lab=highb}
C {lab_pin.sym} 1560 1820 0 0 {name=l194 sig_type=std_logic lab=high}
C {lab_pin.sym} 1600 1850 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1820 0 1 {name=l196 sig_type=std_logic lab=vss}
T {weak latch} 1520 1870 0 0 0.2 0.2 {}
C {capa.sym} 1900 1820 0 0 {name=Cwire1 m=1 value=3f}
C {lab_pin.sym} 1900 1790 0 1 {name=l197 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1900 1850 0 1 {name=l198 sig_type=std_logic lab=vss}
T {wire estimate} 1840 1870 0 0 0.2 0.2 {}
