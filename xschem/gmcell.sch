v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gated transconductor} 0 -920 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -840 0 0 {name=p1 lab=hp}
C {devices/iopin.sym} 0 -810 0 0 {name=p2 lab=hn}
C {devices/iopin.sym} 0 -780 0 0 {name=p3 lab=pulse}
C {devices/iopin.sym} 0 -750 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 0 -720 0 0 {name=p5 lab=gm1}
C {devices/iopin.sym} 0 -690 0 0 {name=p6 lab=gm0}
C {devices/iopin.sym} 0 -660 0 0 {name=p7 lab=vctrl}
C {devices/iopin.sym} 0 -630 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} 0 -600 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 -570 0 0 {name=p10 lab=vss}
T {bias} 250 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -600 0 0 {name=Mbias l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -630 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 270 -570 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, 50 uA} 170 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=Mmirror l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA, 1:5 from ib} 420 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -600 0 0 {name=Mpdiode l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -600 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 -570 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {tail reference, 10 uA} 670 -550 0 0 0.2 0.2 {}
T {tail legs, 1 uA per 0.4 um, sized for steps of sqrt 2 in the pulsed gain} 250 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=Mtaila l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA, code 0} 170 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Mtailb l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l19 sig_type=std_logic lab=legb}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {6 uA, gm0} 420 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=Mswitchb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l21 sig_type=std_logic lab=legb}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l22 sig_type=std_logic lab=gm0b}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {static switch} 420 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=Mtailc l=1u w=10.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 -270 0 1 {name=l27 sig_type=std_logic lab=legc}
C {devices/lab_pin.sym} 770 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {27 uA, gm1} 670 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -180 0 0 {name=Mswitchc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -210 0 1 {name=l29 sig_type=std_logic lab=legc}
C {devices/lab_pin.sym} 730 -180 0 0 {name=l30 sig_type=std_logic lab=gm1b}
C {devices/lab_pin.sym} 770 -150 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 770 -180 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {static switch} 670 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=Mtaild l=1u w=14.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l35 sig_type=std_logic lab=legd}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {37 uA, gm0 and gm1} 920 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=Mswitchd0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l37 sig_type=std_logic lab=legd}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l38 sig_type=std_logic lab=gm0b}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l39 sig_type=std_logic lab=legd1}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {series pair forms the AND} 920 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=Mswitchd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l41 sig_type=std_logic lab=legd1}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l42 sig_type=std_logic lab=gm1b}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {static switch} 920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -180 0 0 {name=Menable l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -210 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 230 -180 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l47 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {en, a few mV at 80 uA} 170 -130 0 0 0.2 0.2 {}
T {input pair and loads} 250 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 120 0 0 {name=Minputp l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 90 0 1 {name=l49 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 230 120 0 0 {name=l50 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 270 150 0 1 {name=l51 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 270 120 0 1 {name=l52 sig_type=std_logic lab=common}
T {PMOS for the 0.2 V input level, strong inversion for range} 170 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=Minputn l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 1 {name=l53 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 480 120 0 0 {name=l54 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 520 150 0 1 {name=l55 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 520 120 0 1 {name=l56 sig_type=std_logic lab=common}
T {matches Minputp} 420 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 120 0 0 {name=Mloadp l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 90 0 1 {name=l57 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 730 120 0 0 {name=l58 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 770 150 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 120 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wide, keeps the pair saturated at 40 uA} 670 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=Mloadn l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l61 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 980 120 0 0 {name=l62 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matches Mloadp} 920 170 0 0 0.2 0.2 {}
T {output mirrors} 250 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 360 0 0 {name=Msink l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 1 {name=l65 sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 230 360 0 0 {name=l66 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 270 390 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 360 0 1 {name=l68 sig_type=std_logic lab=vss}
T {sinks the hp side current} 170 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=Mturn l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l69 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 480 360 0 0 {name=l70 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 520 390 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 360 0 1 {name=l72 sig_type=std_logic lab=vss}
T {turns the hn side current up} 420 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 360 0 0 {name=Mpgate l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 330 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 360 0 0 {name=l74 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 770 390 0 1 {name=l75 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 770 360 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {PMOS diode} 670 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=Msource l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 360 0 0 {name=l78 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l79 sig_type=std_logic lab=pout}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {sources the hn side current} 920 410 0 0 0.2 0.2 {}
T {output steering} 250 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=Mpassp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 1 {name=l81 sig_type=std_logic lab=pout}
C {devices/lab_pin.sym} 230 600 0 0 {name=l82 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 270 630 0 1 {name=l83 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 270 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {gate pass, wide for 40 uA} 170 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=Mpassp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l85 sig_type=std_logic lab=pout}
C {devices/lab_pin.sym} 480 600 0 0 {name=l86 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 520 630 0 1 {name=l87 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 520 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {same width as Mpassp to balance injection} 420 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=Mpassn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 1 {name=l89 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 730 600 0 0 {name=l90 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 770 630 0 1 {name=l91 sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 770 600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {matches Mpassp} 670 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mpassn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l93 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 980 600 0 0 {name=l94 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l95 sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {matches Mpassp2} 920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=Mdumpp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 1 {name=l97 sig_type=std_logic lab=pout}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l98 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1270 630 0 1 {name=l99 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1270 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {parks pout at vdd/2 between pulses} 1170 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mdumpn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l101 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l102 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l103 sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {parks nout at vdd/2 between pulses} 1420 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 360 0 0 {name=Mparkp l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 360 0 0 {name=l154 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1270 390 0 1 {name=l155 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1270 360 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {shorted inverter holds park near vdd/2} 1170 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=Mparkn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l157 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l158 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l160 sig_type=std_logic lab=vss}
T {long channel limits the crowbar current} 1420 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 840 0 0 {name=Mdumpp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 810 0 1 {name=l161 sig_type=std_logic lab=pout}
C {devices/lab_pin.sym} 1230 840 0 0 {name=l162 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1270 870 0 1 {name=l163 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1270 840 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {PMOS half of the pout park gate} 1170 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=Mdumpn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l165 sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 1480 840 0 0 {name=l166 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l167 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1520 840 0 1 {name=l168 sig_type=std_logic lab=vss}
T {NMOS half of the nout park gate} 1420 890 0 0 0.2 0.2 {}
T {gating logic} 250 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 840 0 0 {name=Mnandp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 810 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 840 0 0 {name=l106 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 270 870 0 1 {name=l107 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 270 840 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {NAND of pulse and en} 170 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 840 0 0 {name=Mnandp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 810 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 840 0 0 {name=l110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 870 0 1 {name=l111 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 520 840 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {minimum logic} 420 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 840 0 0 {name=Mnandn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 810 0 1 {name=l113 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 730 840 0 0 {name=l114 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 770 870 0 1 {name=l115 sig_type=std_logic lab=nandmid}
C {devices/lab_pin.sym} 770 840 0 1 {name=l116 sig_type=std_logic lab=vss}
T {stacked, twice the inverter width} 670 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=Mnandn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 810 0 1 {name=l117 sig_type=std_logic lab=nandmid}
C {devices/lab_pin.sym} 980 840 0 0 {name=l118 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l120 sig_type=std_logic lab=vss}
T {stacked} 920 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=Moninvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l122 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 270 1030 0 1 {name=l123 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 270 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {on inverter} 170 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=Moninvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l125 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l126 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
T {on inverter} 420 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=Meninvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 970 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l130 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 770 1030 0 1 {name=l131 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 770 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {en inverter} 670 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Meninvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l133 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l134 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
T {en inverter} 920 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1160 0 0 {name=Mgm0invp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1130 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 1160 0 0 {name=l138 sig_type=std_logic lab=gm0}
C {devices/lab_pin.sym} 270 1190 0 1 {name=l139 sig_type=std_logic lab=gm0b}
C {devices/lab_pin.sym} 270 1160 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {gm0 inverter} 170 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1160 0 0 {name=Mgm0invn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l141 sig_type=std_logic lab=gm0b}
C {devices/lab_pin.sym} 480 1160 0 0 {name=l142 sig_type=std_logic lab=gm0}
C {devices/lab_pin.sym} 520 1190 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1160 0 1 {name=l144 sig_type=std_logic lab=vss}
T {gm0 inverter} 420 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1160 0 0 {name=Mgm1invp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1130 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 1160 0 0 {name=l146 sig_type=std_logic lab=gm1}
C {devices/lab_pin.sym} 770 1190 0 1 {name=l147 sig_type=std_logic lab=gm1b}
C {devices/lab_pin.sym} 770 1160 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {gm1 inverter} 670 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=Mgm1invn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l149 sig_type=std_logic lab=gm1b}
C {devices/lab_pin.sym} 980 1160 0 0 {name=l150 sig_type=std_logic lab=gm1}
C {devices/lab_pin.sym} 1020 1190 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1160 0 1 {name=l152 sig_type=std_logic lab=vss}
T {gm1 inverter} 920 1210 0 0 0.2 0.2 {}
