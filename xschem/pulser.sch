v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling clocks and gate pulse} 0 -1000 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -920 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} 0 -890 0 0 {name=p2 lab=clks}
C {devices/iopin.sym} 0 -860 0 0 {name=p3 lab=clksb}
C {devices/iopin.sym} 0 -830 0 0 {name=p4 lab=pulse}
C {devices/iopin.sym} 0 -800 0 0 {name=p5 lab=clk125}
C {devices/iopin.sym} 0 -770 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} 0 -740 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -710 0 0 {name=p8 lab=vss}
T {reference buffer} 250 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -500 0 0 {name=Mref1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 270 -470 0 1 {name=l3 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 270 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small input load} 190 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=Mref1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l5 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -500 0 0 {name=Mref2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l10 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 770 -470 0 1 {name=l11 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 770 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives both clock paths and the divider} 690 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=Mref2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l13 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l14 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {clks path, three inversions} 250 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=Mclk1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l18 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l19 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=Mclk1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=Mclk2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l26 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l27 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=Mclk2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l29 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l30 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -200 0 0 {name=Mclk3p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l34 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=l35 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 1270 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {drives the main switches} 1190 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=Mclk3n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l37 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l38 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {clksb path, delay matched by the pass gate} 250 10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=Mpassn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 70 0 1 {name=l41 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 230 100 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 130 0 1 {name=l43 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 270 100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matches the delay of Mclk1p} 190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=Mpassp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l45 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 480 100 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 130 0 1 {name=l47 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 520 100 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 100 0 0 {name=Mclkb2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 100 0 0 {name=l50 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 770 130 0 1 {name=l51 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 770 100 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=Mclkb2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l53 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 980 100 0 0 {name=l54 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 100 0 0 {name=Mclkb3p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 70 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l58 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1270 130 0 1 {name=l59 sig_type=std_logic lab=clksb}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives the dummy switches} 1190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=Mclkb3n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l61 sig_type=std_logic lab=clksb}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l62 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 100 0 0 {name=Malign1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 70 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l66 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1770 130 0 1 {name=l67 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1770 100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {weak cross-coupling aligns the two paths} 1690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=Malign1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l69 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l70 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 100 0 0 {name=Malign2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 70 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2230 100 0 0 {name=l74 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2270 130 0 1 {name=l75 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2270 100 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {clksb path, delay matched by the pass gate, continued} 250 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=Malign2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 1 {name=l77 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 230 400 0 0 {name=l78 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 270 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {bias} 250 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 700 0 0 {name=Mbias l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 670 0 1 {name=l81 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 230 700 0 0 {name=l82 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 270 730 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 700 0 1 {name=l84 sig_type=std_logic lab=vss}
T {ib diode} 190 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=Mmirror l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l85 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 700 0 0 {name=l86 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 730 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 700 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 700 0 0 {name=Mpdiode l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 670 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 700 0 0 {name=l90 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 730 0 1 {name=l91 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 700 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1:1 reference for every leg} 690 750 0 0 0.2 0.2 {}
T {two ramps from equal currents, released at the sampling edge} 250 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=Mramp1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l94 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 1030 0 1 {name=l95 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 270 1000 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {ib/2 into each ramp} 190 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=Mreset1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l97 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l98 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l100 sig_type=std_logic lab=vss}
T {empties the ramp in the track phase} 440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=Mcramp1 l=1.4u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 970 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l102 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 770 1030 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 1000 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {PMOS gate capacitance: its corners move against rppd, a MIM's with it} 690 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=Mramp2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l106 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l107 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {matches Mramp1} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1000 0 0 {name=Mreset2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 970 0 1 {name=l109 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 1230 1000 0 0 {name=l110 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1270 1030 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 1000 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=Mcramp2 l=1.4u w=3.73u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l114 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {larger by the pulse width's share of ramp capacitance} 1440 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1750 1000 0 0 {name=Cwramp1 value=1f m=1}
C {devices/lab_pin.sym} 1750 970 0 0 {name=l117 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 1750 1030 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire estimate} 1690 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1000 0 0 {name=Cwramp2 value=1f m=1}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l119 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l120 sig_type=std_logic lab=vss}
T {wire estimate} 1940 1050 0 0 0.2 0.2 {}
T {threshold} 250 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1300 0 0 {name=Mthresh l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1270 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 1300 0 0 {name=l122 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 1330 0 1 {name=l123 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 270 1300 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {ib/4 into Rthresh} 190 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1300 0 0 {name=Rthresh w=0.5e-6 l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l125 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 500 1330 0 0 {name=l126 sig_type=std_logic lab=vss}
T {22 kOhm, sets vt near 0.32 V at tt} 440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1300 0 0 {name=Mcvt l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1270 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 1300 0 0 {name=l128 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 770 1330 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 1300 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {decouples vt from the comparators' kick} 690 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1300 0 0 {name=Cwvt value=2f m=1}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l131 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 1000 1330 0 0 {name=l132 sig_type=std_logic lab=vss}
T {wire estimate} 940 1350 0 0 0.2 0.2 {}
T {comparators} 250 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1600 0 0 {name=Mtail1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1570 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 1600 0 0 {name=l134 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 1630 0 1 {name=l135 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 270 1600 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {2 ib keeps the comparator delay near 0.15 ns} 190 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=Min1a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l137 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l138 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l139 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l140 sig_type=std_logic lab=s1}
T {body on source for headroom at vt 0.44 V} 440 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1600 0 0 {name=Min1b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1570 0 1 {name=l141 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 730 1600 0 0 {name=l142 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 770 1630 0 1 {name=l143 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 770 1600 0 1 {name=l144 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=Mld1a l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l145 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l146 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l148 sig_type=std_logic lab=vss}
T {mirror load} 940 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1600 0 0 {name=Mld1b l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1570 0 1 {name=l149 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 1230 1600 0 0 {name=l150 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 1270 1630 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 1600 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=Mtail2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l154 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l155 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {matches Mtail1} 1440 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1600 0 0 {name=Min2a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1570 0 1 {name=l157 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1730 1600 0 0 {name=l158 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 1770 1630 0 1 {name=l159 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 1770 1600 0 1 {name=l160 sig_type=std_logic lab=s2}
T {matches Min1a} 1690 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=Min2b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l161 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l162 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l163 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l164 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1600 0 0 {name=Mld2a l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 1570 0 1 {name=l165 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 2230 1600 0 0 {name=l166 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 2270 1630 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 1600 0 1 {name=l168 sig_type=std_logic lab=vss}
T {matches Mld1a} 2190 1650 0 0 0.2 0.2 {}
T {comparators, continued} 250 1810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1900 0 0 {name=Mld2b l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1870 0 1 {name=l169 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 230 1900 0 0 {name=l170 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 270 1930 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 1900 0 1 {name=l172 sig_type=std_logic lab=vss}
T {pulse = out1 and not out2; both outputs are squared by equal inverters first} 250 2110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2200 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2170 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 2200 0 0 {name=l174 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 270 2230 0 1 {name=l175 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 270 2200 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {squares out1} 190 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2170 0 1 {name=l177 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l178 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 520 2230 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2200 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2200 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 2170 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 2200 0 0 {name=l182 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 770 2230 0 1 {name=l183 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 770 2200 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {squares out2, as Mi1p} 690 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l185 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l186 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2200 0 0 {name=Mi3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 2170 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 2200 0 0 {name=l190 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1270 2230 0 1 {name=l191 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1270 2200 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {inverts n2 for the NOR} 1190 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2170 0 1 {name=l193 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l194 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 2230 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 2200 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 2200 0 0 {name=Mnorp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 2170 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 2200 0 0 {name=l198 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1770 2230 0 1 {name=l199 sig_type=std_logic lab=norm}
C {devices/lab_pin.sym} 1770 2200 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2200 0 0 {name=Mnorp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 1 {name=l201 sig_type=std_logic lab=norm}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l202 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2020 2230 0 1 {name=l203 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 2020 2200 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2200 0 0 {name=Mnorn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 2170 0 1 {name=l205 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 2230 2200 0 0 {name=l206 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2270 2230 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 2200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {pulse = out1 and not out2; both outputs are squared by equal inverters first, continued} 250 2410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2500 0 0 {name=Mnorn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2470 0 1 {name=l209 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 230 2500 0 0 {name=l210 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 270 2530 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 2500 0 1 {name=l212 sig_type=std_logic lab=vss}
T {ramp reset, high while clks is high} 250 2710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2800 0 0 {name=Mrstp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2770 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 2800 0 0 {name=l214 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 270 2830 0 1 {name=l215 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 270 2800 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {reset follows clks} 190 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2800 0 0 {name=Mrstn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2770 0 1 {name=l217 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 480 2800 0 0 {name=l218 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 520 2830 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2800 0 1 {name=l220 sig_type=std_logic lab=vss}
T {TSPC divide-by-2 on r2 rising} 250 3010 0 0 0.3 0.3 {}
C {devices/capa.sym} 250 3100 0 0 {name=Cwr2 value=5f m=1}
C {devices/lab_pin.sym} 250 3070 0 0 {name=l221 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 250 3130 0 0 {name=l222 sig_type=std_logic lab=vss}
T {wire estimate} 190 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3100 0 0 {name=Mt1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3070 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 3100 0 0 {name=l224 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 3130 0 1 {name=l225 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 520 3100 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {TSPC stage 1} 440 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 3100 0 0 {name=Mt2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 3070 0 1 {name=l227 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 730 3100 0 0 {name=l228 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 770 3130 0 1 {name=l229 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 770 3100 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3100 0 0 {name=Mt3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3070 0 1 {name=l231 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 980 3100 0 0 {name=l232 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 3130 0 1 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 3100 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 3100 0 0 {name=Mt4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 3070 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 3100 0 0 {name=l236 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1270 3130 0 1 {name=l237 sig_type=std_logic lab=ty}
C {devices/lab_pin.sym} 1270 3100 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {TSPC stage 2} 1190 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3100 0 0 {name=Mt5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3070 0 1 {name=l239 sig_type=std_logic lab=ty}
C {devices/lab_pin.sym} 1480 3100 0 0 {name=l240 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 1520 3130 0 1 {name=l241 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1520 3100 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 3100 0 0 {name=Mt6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 3070 0 1 {name=l243 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1730 3100 0 0 {name=l244 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1770 3130 0 1 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1770 3100 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3100 0 0 {name=Mt7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3070 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 3100 0 0 {name=l248 sig_type=std_logic lab=ty}
C {devices/lab_pin.sym} 2020 3130 0 1 {name=l249 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 3100 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {TSPC stage 3, toggles on every r2 rise} 1940 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 3100 0 0 {name=Mt8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 3070 0 1 {name=l251 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2230 3100 0 0 {name=l252 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2270 3130 0 1 {name=l253 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 2270 3100 0 1 {name=l254 sig_type=std_logic lab=vss}
T {TSPC divide-by-2 on r2 rising, continued} 250 3310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3400 0 0 {name=Mt9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 3370 0 1 {name=l255 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 230 3400 0 0 {name=l256 sig_type=std_logic lab=ty}
C {devices/lab_pin.sym} 270 3430 0 1 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 3400 0 1 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3400 0 0 {name=Mdivp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3370 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 3400 0 0 {name=l260 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 3430 0 1 {name=l261 sig_type=std_logic lab=clk125}
C {devices/lab_pin.sym} 520 3400 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {drives clk125} 440 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 3400 0 0 {name=Mdivn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 3370 0 1 {name=l263 sig_type=std_logic lab=clk125}
C {devices/lab_pin.sym} 730 3400 0 0 {name=l264 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 770 3430 0 1 {name=l265 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 3400 0 1 {name=l266 sig_type=std_logic lab=vss}
