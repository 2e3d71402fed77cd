v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=ref}
C {iopin.sym} 40 30 0 0 {name=p2 lab=fb}
C {iopin.sym} 40 60 0 0 {name=p3 lab=up}
C {iopin.sym} 40 90 0 0 {name=p4 lab=dn}
C {iopin.sym} 40 120 0 0 {name=p5 lab=en}
C {iopin.sym} 40 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 180 0 0 {name=p7 lab=vss}
T {up flip-flop, set by a ref edge} 240 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=Mupx1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 640 90 0 1 {name=l3 sig_type=std_logic lab=upstack}
C {lab_pin.sym} 640 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {arms upset while ref is low} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 60 0 0 {name=Mupx2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l5 sig_type=std_logic lab=upstack}
C {lab_pin.sym} 920 60 0 0 {name=l6 sig_type=std_logic lab=reset}
C {lab_pin.sym} 960 90 0 1 {name=l7 sig_type=std_logic lab=upset}
C {lab_pin.sym} 960 60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {not armed in reset} 880 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 60 0 0 {name=Mupx3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l9 sig_type=std_logic lab=upset}
C {lab_pin.sym} 1240 60 0 0 {name=l10 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1280 90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reset disarms until ref falls} 1200 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 60 0 0 {name=Mupy1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 60 0 0 {name=l14 sig_type=std_logic lab=upset}
C {lab_pin.sym} 1600 90 0 1 {name=l15 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1600 60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {restores upb once disarmed} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=Mupy2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l17 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1880 60 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1920 90 0 1 {name=l19 sig_type=std_logic lab=upfoot}
C {lab_pin.sym} 1920 60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {ref edge pulls upb low when armed} 1840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=Mupy3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l21 sig_type=std_logic lab=upfoot}
C {lab_pin.sym} 280 280 0 0 {name=l22 sig_type=std_logic lab=upset}
C {lab_pin.sym} 320 310 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {armed} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 280 0 0 {name=Mupk l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 280 0 0 {name=l26 sig_type=std_logic lab=up}
C {lab_pin.sym} 640 310 0 1 {name=l27 sig_type=std_logic lab=upb}
C {lab_pin.sym} 640 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {weak keeper, upb static while up is low} 560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 280 0 0 {name=Mupo1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 280 0 0 {name=l30 sig_type=std_logic lab=upb}
C {lab_pin.sym} 960 310 0 1 {name=l31 sig_type=std_logic lab=up}
C {lab_pin.sym} 960 280 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drives cp} 880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=Mupo2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l33 sig_type=std_logic lab=up}
C {lab_pin.sym} 1240 280 0 0 {name=l34 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1280 310 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 280 0 1 {name=l36 sig_type=std_logic lab=vss}
T {drives cp} 1200 330 0 0 0.2 0.2 {}
T {dn flip-flop, set by an fb edge} 1520 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 280 0 0 {name=Mdnx1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 250 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 280 0 0 {name=l38 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1920 310 0 1 {name=l39 sig_type=std_logic lab=dnstack}
C {lab_pin.sym} 1920 280 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {arms dnset while fb is low} 1840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mdnx2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l41 sig_type=std_logic lab=dnstack}
C {lab_pin.sym} 280 500 0 0 {name=l42 sig_type=std_logic lab=reset}
C {lab_pin.sym} 320 530 0 1 {name=l43 sig_type=std_logic lab=dnset}
C {lab_pin.sym} 320 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {not armed in reset} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 500 0 0 {name=Mdnx3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l45 sig_type=std_logic lab=dnset}
C {lab_pin.sym} 600 500 0 0 {name=l46 sig_type=std_logic lab=reset}
C {lab_pin.sym} 640 530 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {reset disarms until fb falls} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 500 0 0 {name=Mdny1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 470 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 500 0 0 {name=l50 sig_type=std_logic lab=dnset}
C {lab_pin.sym} 960 530 0 1 {name=l51 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 960 500 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {restores dnb once disarmed} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 500 0 0 {name=Mdny2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l53 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1240 500 0 0 {name=l54 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1280 530 0 1 {name=l55 sig_type=std_logic lab=dnfoot}
C {lab_pin.sym} 1280 500 0 1 {name=l56 sig_type=std_logic lab=vss}
T {fb edge pulls dnb low when armed} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 500 0 0 {name=Mdny3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l57 sig_type=std_logic lab=dnfoot}
C {lab_pin.sym} 1560 500 0 0 {name=l58 sig_type=std_logic lab=dnset}
C {lab_pin.sym} 1600 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {armed} 1520 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=Mdnk l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 500 0 0 {name=l62 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1920 530 0 1 {name=l63 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1920 500 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {weak keeper, dnb static while dn is low} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 720 0 0 {name=Mdno1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 720 0 0 {name=l66 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 320 750 0 1 {name=l67 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 720 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {drives cp} 240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 720 0 0 {name=Mdno2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l69 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 720 0 0 {name=l70 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 640 750 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {drives cp} 560 770 0 0 0.2 0.2 {}
T {reset, delayed, and held while en is low} 880 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 720 0 0 {name=Mbothp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 720 0 0 {name=l74 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1280 750 0 1 {name=l75 sig_type=std_logic lab=bothstack}
C {lab_pin.sym} 1280 720 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {NOR of upb and dnb, up and dn both high} 1200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 720 0 0 {name=Mbothp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l77 sig_type=std_logic lab=bothstack}
C {lab_pin.sym} 1560 720 0 0 {name=l78 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1600 750 0 1 {name=l79 sig_type=std_logic lab=both}
C {lab_pin.sym} 1600 720 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {NOR} 1520 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 720 0 0 {name=Mbothn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l81 sig_type=std_logic lab=both}
C {lab_pin.sym} 1880 720 0 0 {name=l82 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1920 750 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 720 0 1 {name=l84 sig_type=std_logic lab=vss}
T {NOR} 1840 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=Mbothn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l85 sig_type=std_logic lab=both}
C {lab_pin.sym} 280 940 0 0 {name=l86 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 320 970 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 940 0 1 {name=l88 sig_type=std_logic lab=vss}
T {NOR} 240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 940 0 0 {name=Mdelay1p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 940 0 0 {name=l90 sig_type=std_logic lab=both}
C {lab_pin.sym} 640 970 0 1 {name=l91 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 640 940 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {long L for the reset delay} 560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 940 0 0 {name=Mdelay1n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 910 0 1 {name=l93 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 920 940 0 0 {name=l94 sig_type=std_logic lab=both}
C {lab_pin.sym} 960 970 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 940 0 1 {name=l96 sig_type=std_logic lab=vss}
T {long L for the reset delay} 880 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 940 0 0 {name=Mdelay2p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 940 0 0 {name=l98 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1280 970 0 1 {name=l99 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1280 940 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {long L for the reset delay} 1200 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 940 0 0 {name=Mdelay2n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 910 0 1 {name=l101 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1560 940 0 0 {name=l102 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1600 970 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 940 0 1 {name=l104 sig_type=std_logic lab=vss}
T {long L for the reset delay} 1520 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 940 0 0 {name=Mdelay3p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 910 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 940 0 0 {name=l106 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1920 970 0 1 {name=l107 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 1920 940 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {long L for the reset delay} 1840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1160 0 0 {name=Mdelay3n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l109 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 280 1160 0 0 {name=l110 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 320 1190 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1160 0 1 {name=l112 sig_type=std_logic lab=vss}
T {long L for the reset delay} 240 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1160 0 0 {name=Mresetp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1130 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1160 0 0 {name=l114 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 640 1190 0 1 {name=l115 sig_type=std_logic lab=reset}
C {lab_pin.sym} 640 1160 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {NAND, reset on request or en low} 560 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1160 0 0 {name=Mresetp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1130 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1160 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 960 1190 0 1 {name=l119 sig_type=std_logic lab=reset}
C {lab_pin.sym} 960 1160 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {NAND} 880 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1160 0 0 {name=Mresetn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=l121 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1240 1160 0 0 {name=l122 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 1280 1190 0 1 {name=l123 sig_type=std_logic lab=resetstack}
C {lab_pin.sym} 1280 1160 0 1 {name=l124 sig_type=std_logic lab=vss}
T {NAND} 1200 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1160 0 0 {name=Mresetn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1130 0 1 {name=l125 sig_type=std_logic lab=resetstack}
C {lab_pin.sym} 1560 1160 0 0 {name=l126 sig_type=std_logic lab=en}
C {lab_pin.sym} 1600 1190 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1160 0 1 {name=l128 sig_type=std_logic lab=vss}
T {NAND} 1520 1210 0 0 0.2 0.2 {}
C {capa.sym} 1900 1160 0 0 {name=Cwire1 m=1 value=3f}
C {lab_pin.sym} 1900 1130 0 1 {name=l129 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1900 1190 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire estimate} 1840 1210 0 0 0.2 0.2 {}
