v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling clocks and gate pulse} 0 -920 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -840 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} 0 -810 0 0 {name=p2 lab=clks}
C {devices/iopin.sym} 0 -780 0 0 {name=p3 lab=clksb}
C {devices/iopin.sym} 0 -750 0 0 {name=p4 lab=pulse}
C {devices/iopin.sym} 0 -720 0 0 {name=p5 lab=clk125}
C {devices/iopin.sym} 0 -690 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} 0 -660 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -630 0 0 {name=p8 lab=vss}
T {reference buffer} 250 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -600 0 0 {name=Mref1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 270 -570 0 1 {name=l3 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 270 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small input load} 170 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=Mref1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l5 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small input load} 320 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -600 0 0 {name=Mref2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -600 0 0 {name=l10 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 570 -570 0 1 {name=l11 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 570 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives both clock paths and the divider} 470 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=Mref2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l13 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l14 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {as Mref2p} 620 -550 0 0 0.2 0.2 {}
T {clks path, three inversions} 250 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -360 0 0 {name=Mclk1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -390 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -360 0 0 {name=l18 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l19 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 270 -360 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {delay matched by the pass gate} 170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=Mclk1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l21 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l22 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as Mclk1p} 320 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -360 0 0 {name=Mclk2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -390 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -360 0 0 {name=l26 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 570 -330 0 1 {name=l27 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 570 -360 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {predriver, fan-out 2} 470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -360 0 0 {name=Mclk2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l29 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l30 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as Mclk2p} 620 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -360 0 0 {name=Mclk3p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -390 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 -360 0 0 {name=l34 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l35 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 870 -360 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {drives 16 um of switch gate} 770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -360 0 0 {name=Mclk3n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l37 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l38 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l40 sig_type=std_logic lab=vss}
T {sets the sampling edge} 920 -310 0 0 0.2 0.2 {}
T {clksb path, pass gate and two inversions} 250 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -120 0 0 {name=Mpassn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l41 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 230 -120 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -90 0 1 {name=l43 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l44 sig_type=std_logic lab=vss}
T {always on, stands in for Mclk1} 170 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=Mpassp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l45 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l47 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {always on} 320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -120 0 0 {name=Mclkb2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -150 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -120 0 0 {name=l50 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 570 -90 0 1 {name=l51 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 570 -120 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as Mclk2p} 470 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=Mclkb2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l53 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l54 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as Mclk2n} 620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -120 0 0 {name=Mclkb3p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -150 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 -120 0 0 {name=l58 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 870 -90 0 1 {name=l59 sig_type=std_logic lab=clksb}
C {devices/lab_pin.sym} 870 -120 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {as Mclk3p} 770 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=Mclkb3n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l61 sig_type=std_logic lab=clksb}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l62 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as Mclk3n} 920 -70 0 0 0.2 0.2 {}
T {edge alignment} 1200 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -360 0 0 {name=Malign1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=l66 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l67 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {weak, quarter of the predriver} 1120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -360 0 0 {name=Malign1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 -390 0 1 {name=l69 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1330 -360 0 0 {name=l70 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1370 -330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 -360 0 1 {name=l72 sig_type=std_logic lab=vss}
T {weak} 1270 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=Malign2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l74 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l75 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {weak} 1120 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -120 0 0 {name=Malign2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 -150 0 1 {name=l77 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1330 -120 0 0 {name=l78 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1370 -90 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 -120 0 1 {name=l80 sig_type=std_logic lab=vss}
T {weak} 1270 -70 0 0 0.2 0.2 {}
T {pulse start delay, lets the gmcell settle on the held value} 250 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 120 0 0 {name=Mdelay1p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 90 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 120 0 0 {name=l82 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 270 150 0 1 {name=l83 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 270 120 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {long channel for delay} 170 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=Mdelay1n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l85 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 380 120 0 0 {name=l86 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 420 150 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 120 0 1 {name=l88 sig_type=std_logic lab=vss}
T {long channel} 320 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 120 0 0 {name=Mdelay2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 90 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 120 0 0 {name=l90 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 570 150 0 1 {name=l91 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 570 120 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {long channel} 470 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=Mdelay2n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 90 0 1 {name=l93 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 680 120 0 0 {name=l94 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 720 150 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 120 0 1 {name=l96 sig_type=std_logic lab=vss}
T {long channel} 620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 120 0 0 {name=Mdelay3p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 90 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 120 0 0 {name=l98 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 870 150 0 1 {name=l99 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 870 120 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {long channel} 770 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=Mdelay3n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l101 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 980 120 0 0 {name=l102 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l104 sig_type=std_logic lab=vss}
T {long channel} 920 170 0 0 0.2 0.2 {}
T {ramp release} 250 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 360 0 0 {name=Mstart1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 360 0 0 {name=l122 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 270 390 0 1 {name=l123 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 270 360 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {drives Mreset} 170 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=Mstart1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l125 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 380 360 0 0 {name=l126 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 420 390 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l128 sig_type=std_logic lab=vss}
T {falling edge starts the ramp} 320 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 360 0 0 {name=Mstart2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 330 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 360 0 0 {name=l130 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 570 390 0 1 {name=l131 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 570 360 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {delay cancels the comparator delay} 470 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=Mstart2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l133 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 680 360 0 0 {name=l134 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 720 390 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 360 0 1 {name=l136 sig_type=std_logic lab=vss}
T {minimum} 620 410 0 0 0.2 0.2 {}
T {ramp current} 850 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 360 0 0 {name=Mbias l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 330 0 1 {name=l137 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 830 360 0 0 {name=l138 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 870 390 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 360 0 1 {name=l140 sig_type=std_logic lab=vss}
T {ib diode, 50 uA} 770 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=Mmirror l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l141 sig_type=std_logic lab=rampbias}
C {devices/lab_pin.sym} 980 360 0 0 {name=l142 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l144 sig_type=std_logic lab=vss}
T {1:1, 50 uA} 920 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 360 0 0 {name=Mrampdiode l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 330 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1130 360 0 0 {name=l146 sig_type=std_logic lab=rampbias}
C {devices/lab_pin.sym} 1170 390 0 1 {name=l147 sig_type=std_logic lab=rampbias}
C {devices/lab_pin.sym} 1170 360 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {PMOS diode} 1070 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=Mramp l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l150 sig_type=std_logic lab=rampbias}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l151 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {50 uA into the ramp} 1220 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 360 0 0 {name=Mreset l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 330 0 1 {name=l153 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1430 360 0 0 {name=l154 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1470 390 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 360 0 1 {name=l156 sig_type=std_logic lab=vss}
T {holds the ramp near 40 mV} 1370 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 360 0 0 {name=Cramp model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l157 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1600 390 0 0 {name=l158 sig_type=std_logic lab=vss}
T {22 fF, 0.4 ns pulse with 50 uA} 1620 400 0 0 0.2 0.2 {}
T {comparator and pulse gate} 250 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=Mcomparep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 600 0 0 {name=l160 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 270 630 0 1 {name=l161 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 270 600 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {threshold near vdd/2} 170 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mcomparen l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l163 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l164 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 420 630 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l166 sig_type=std_logic lab=vss}
T {small gate load on the ramp} 320 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 600 0 0 {name=Mgatep1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 570 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 600 0 0 {name=l168 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 570 630 0 1 {name=l169 sig_type=std_logic lab=pulseb}
C {devices/lab_pin.sym} 570 600 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {three-input NAND} 470 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=Mgatep2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l172 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 720 630 0 1 {name=l173 sig_type=std_logic lab=pulseb}
C {devices/lab_pin.sym} 720 600 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {parallel pull-up} 620 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 600 0 0 {name=Mgatep3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 570 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 600 0 0 {name=l176 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 870 630 0 1 {name=l177 sig_type=std_logic lab=pulseb}
C {devices/lab_pin.sym} 870 600 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {parallel pull-up} 770 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=Mgaten1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l179 sig_type=std_logic lab=pulseb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l180 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l181 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l182 sig_type=std_logic lab=vss}
T {rb on top, ends the pulse} 920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 600 0 0 {name=Mgaten2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 570 0 1 {name=l183 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1130 600 0 0 {name=l184 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1170 630 0 1 {name=l185 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1170 600 0 1 {name=l186 sig_type=std_logic lab=vss}
T {stacked} 1070 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Mgaten3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l187 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l188 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l190 sig_type=std_logic lab=vss}
T {stacked} 1220 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 600 0 0 {name=Mpulsep l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 570 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 600 0 0 {name=l192 sig_type=std_logic lab=pulseb}
C {devices/lab_pin.sym} 1470 630 0 1 {name=l193 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1470 600 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {pulse driver} 1370 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mpulsen l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l195 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l196 sig_type=std_logic lab=pulseb}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l198 sig_type=std_logic lab=vss}
T {pulse driver} 1520 650 0 0 0.2 0.2 {}
T {reference divided by two} 250 760 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 860 0 0 {name=Xdivide VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 310 840 0 0 {name=l199 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 310 860 0 0 {name=l200 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 310 880 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 490 840 0 1 {name=l202 sig_type=std_logic lab=clk125}
C {devices/lab_pin.sym} 490 860 0 1 {name=l203 sig_type=std_logic lab=qb}
T {kit flip-flop, toggles on ref rising} 320 920 0 0 0.2 0.2 {}
