v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Degenerated transconductor} 0 -1000 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -920 0 0 {name=p1 lab=hp}
C {devices/iopin.sym} 0 -890 0 0 {name=p2 lab=hn}
C {devices/iopin.sym} 0 -860 0 0 {name=p3 lab=pulse}
C {devices/iopin.sym} 0 -830 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 0 -800 0 0 {name=p5 lab=gm1}
C {devices/iopin.sym} 0 -770 0 0 {name=p6 lab=gm0}
C {devices/iopin.sym} 0 -740 0 0 {name=p7 lab=vctrl}
C {devices/iopin.sym} 0 -710 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} 0 -680 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 -650 0 0 {name=p10 lab=vss}
T {bias from ib} 250 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -500 0 0 {name=Mbias l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -530 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 270 -470 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode} 190 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=Mmirror l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1:1 into pbias} 440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -500 0 0 {name=Mpdiode l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 -470 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {tail reference} 690 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=Mcaspref l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l15 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {ib/8 into vcasn} 940 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -500 0 0 {name=Mcasnbias l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -530 0 1 {name=l17 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1230 -500 0 0 {name=l18 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1270 -470 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -500 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W/L 1 sets vcasn one Vdsat above the mirrors} 1190 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=Mcasnref l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l21 sig_type=std_logic lab=pcasp}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ib/4 from pcasp} 1440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -500 0 0 {name=Mcaspbias l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -530 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 -500 0 0 {name=l26 sig_type=std_logic lab=pcasp}
C {devices/lab_pin.sym} 1770 -470 0 1 {name=l27 sig_type=std_logic lab=pcasp}
C {devices/lab_pin.sym} 1770 -500 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {sets pcasp for the PMOS cascodes} 1690 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -500 0 0 {name=Cwpbias value=5f m=1}
C {devices/lab_pin.sym} 2000 -530 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2000 -470 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate} 1940 -450 0 0 0.2 0.2 {}
T {degenerated pair, always biased so that en does not change the hold-node load} 250 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=Mtailp l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l33 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {1.2 ib, long for low Vdsat at 1.14 V} 190 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=Mtailn l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l36 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l37 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {matches Mtailp} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=Minputp l=0.26u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l39 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l40 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l41 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l42 sig_type=std_logic lab=sp}
T {body on source: lower Vsg, 14 fF at the hold node} 690 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Minputn l=0.26u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l43 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l44 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l45 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l46 sig_type=std_logic lab=sn}
T {matches Minputp} 940 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 -200 0 0 {name=Cwsp value=2f m=1}
C {devices/lab_pin.sym} 1250 -230 0 0 {name=l47 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1250 -170 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate} 1190 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -200 0 0 {name=Cwsn value=2f m=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l49 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate} 1440 -150 0 0 0.2 0.2 {}
T {degeneration, gm[1:0] adds legs in steps of sqrt 2; switches sit at each leg's centre, where only common mode swings} 250 10 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 250 100 0 0 {name=Rdegen w=0.5e-6 l=53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 70 0 0 {name=l51 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 250 130 0 0 {name=l52 sig_type=std_logic lab=sn}
T {24 kOhm, code 0} 190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=Ra1 w=0.5e-6 l=53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l53 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 500 130 0 0 {name=l54 sig_type=std_logic lab=mida}
T {gm0 leg, 49 kOhm} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 100 0 0 {name=Mswitcha l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 1 {name=l55 sig_type=std_logic lab=mida}
C {devices/lab_pin.sym} 730 100 0 0 {name=l56 sig_type=std_logic lab=gm0b}
C {devices/lab_pin.sym} 770 130 0 1 {name=l57 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 770 100 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=Ra2 w=0.5e-6 l=53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l59 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l60 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} 1250 100 0 0 {name=Rb1 w=0.5e-6 l=19.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 70 0 0 {name=l61 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1250 130 0 0 {name=l62 sig_type=std_logic lab=midc}
T {gm1 leg, 18 kOhm} 1190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=Mswitchb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l63 sig_type=std_logic lab=midc}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l64 sig_type=std_logic lab=gm1b}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l65 sig_type=std_logic lab=midd}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1750 100 0 0 {name=Rb2 w=0.5e-6 l=19.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1750 70 0 0 {name=l67 sig_type=std_logic lab=midd}
C {devices/lab_pin.sym} 1750 130 0 0 {name=l68 sig_type=std_logic lab=sn}
T {code 3 leg} 250 310 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 250 400 0 0 {name=Rc1 w=0.5e-6 l=25.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 370 0 0 {name=l69 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 250 430 0 0 {name=l70 sig_type=std_logic lab=mide}
T {gm0 and gm1, 24 kOhm} 190 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=Mswitchc0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l71 sig_type=std_logic lab=mide}
C {devices/lab_pin.sym} 480 400 0 0 {name=l72 sig_type=std_logic lab=gm0b}
C {devices/lab_pin.sym} 520 430 0 1 {name=l73 sig_type=std_logic lab=midf}
C {devices/lab_pin.sym} 520 400 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=Mswitchc1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 370 0 1 {name=l75 sig_type=std_logic lab=midf}
C {devices/lab_pin.sym} 730 400 0 0 {name=l76 sig_type=std_logic lab=gm1b}
C {devices/lab_pin.sym} 770 430 0 1 {name=l77 sig_type=std_logic lab=midg}
C {devices/lab_pin.sym} 770 400 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=Rc2 w=0.5e-6 l=25.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l79 sig_type=std_logic lab=midg}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l80 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=Mgm0invp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 370 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l82 sig_type=std_logic lab=gm0}
C {devices/lab_pin.sym} 1270 430 0 1 {name=l83 sig_type=std_logic lab=gm0b}
C {devices/lab_pin.sym} 1270 400 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Mgm0invn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l85 sig_type=std_logic lab=gm0b}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l86 sig_type=std_logic lab=gm0}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 400 0 0 {name=Mgm1invp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 370 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 400 0 0 {name=l90 sig_type=std_logic lab=gm1}
C {devices/lab_pin.sym} 1770 430 0 1 {name=l91 sig_type=std_logic lab=gm1b}
C {devices/lab_pin.sym} 1770 400 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mgm1invn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l93 sig_type=std_logic lab=gm1b}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l94 sig_type=std_logic lab=gm1}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {low-voltage cascode mirrors; each reference carries a copy of its output's pulse switch} 250 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 700 0 0 {name=Mcasrp l=0.5u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 670 0 1 {name=l97 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 230 700 0 0 {name=l98 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 270 730 0 1 {name=l99 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 270 700 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=Mloadp l=0.5u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l101 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 480 700 0 0 {name=l102 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 520 730 0 1 {name=l103 sig_type=std_logic lab=srep}
C {devices/lab_pin.sym} 520 700 0 1 {name=l104 sig_type=std_logic lab=vss}
T {wide for 0.1 V Vdsat at vctrl 0.3 V} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 700 0 0 {name=Mrepn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 670 0 1 {name=l105 sig_type=std_logic lab=srep}
C {devices/lab_pin.sym} 730 700 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 730 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 700 0 1 {name=l108 sig_type=std_logic lab=vss}
T {copy of Mswitchn, on} 690 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=Mcasrn l=0.5u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l109 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 980 700 0 0 {name=l110 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l111 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 700 0 0 {name=Mloadn l=0.5u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 670 0 1 {name=l113 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 1230 700 0 0 {name=l114 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 1270 730 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 700 0 1 {name=l116 sig_type=std_logic lab=vss}
T {matches Mloadp} 1190 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=Mturncas l=0.5u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l117 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l118 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l119 sig_type=std_logic lab=botturn}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 700 0 0 {name=Mturn l=0.5u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 670 0 1 {name=l121 sig_type=std_logic lab=botturn}
C {devices/lab_pin.sym} 1730 700 0 0 {name=l122 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 1770 730 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1770 700 0 1 {name=l124 sig_type=std_logic lab=vss}
T {hn side into the PMOS mirror} 1690 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 700 0 0 {name=Cwdrainp value=3f m=1}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l125 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l126 sig_type=std_logic lab=vss}
T {wire estimate} 1940 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 2250 700 0 0 {name=Cwdrainn value=3f m=1}
C {devices/lab_pin.sym} 2250 670 0 0 {name=l127 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 2250 730 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire estimate} 2190 750 0 0 0.2 0.2 {}
T {PMOS mirror} 250 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=Mcaspg l=0.5u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 1 {name=l129 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l130 sig_type=std_logic lab=pcasp}
C {devices/lab_pin.sym} 270 1030 0 1 {name=l131 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 270 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=Mpgate l=0.5u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l133 sig_type=std_logic lab=prep}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l134 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l135 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {wide for 0.1 V Vdsat at vdd - 0.3 V} 440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=Mrepp l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 970 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 1030 0 1 {name=l139 sig_type=std_logic lab=prep}
C {devices/lab_pin.sym} 770 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {copy of Mswitchp, on} 690 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1000 0 0 {name=Cwpgate value=3f m=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l141 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l142 sig_type=std_logic lab=vss}
T {wire estimate} 940 1050 0 0 0.2 0.2 {}
T {outputs, switched at their sources so that every internal node keeps its level and no parked charge reaches vctrl} 250 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1300 0 0 {name=Mcassink l=0.5u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1270 0 1 {name=l143 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 230 1300 0 0 {name=l144 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 270 1330 0 1 {name=l145 sig_type=std_logic lab=ysink}
C {devices/lab_pin.sym} 270 1300 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=Msink l=0.5u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l147 sig_type=std_logic lab=ysink}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l148 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l149 sig_type=std_logic lab=nswitch}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l150 sig_type=std_logic lab=vss}
T {sinks the hp side} 440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1300 0 0 {name=Mswitchn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1270 0 1 {name=l151 sig_type=std_logic lab=nswitch}
C {devices/lab_pin.sym} 730 1300 0 0 {name=l152 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 770 1330 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 1300 0 1 {name=l154 sig_type=std_logic lab=vss}
T {about 10 mV drop} 690 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=Mcassource l=0.5u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l155 sig_type=std_logic lab=ysource}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l156 sig_type=std_logic lab=pcasp}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l157 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1300 0 0 {name=Msource l=0.5u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1270 0 1 {name=l159 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 1230 1300 0 0 {name=l160 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1270 1330 0 1 {name=l161 sig_type=std_logic lab=ysource}
C {devices/lab_pin.sym} 1270 1300 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {sources the hn side} 1190 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=Mswitchp l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l164 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l165 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {about 10 mV drop} 1440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 1300 0 0 {name=Cbalance model=cap_cmim w=5.3u l=5.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 1270 0 0 {name=l167 sig_type=std_logic lab=nswitch}
C {devices/lab_pin.sym} 1750 1330 0 0 {name=l168 sig_type=std_logic lab=vss}
T {42 fF, matches the sink's turn-off charge to the source's} 1690 1350 0 0 0.2 0.2 {}
T {gate: on = pulse and en} 250 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1600 0 0 {name=Mnandp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1570 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 1600 0 0 {name=l170 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 270 1630 0 1 {name=l171 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 270 1600 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=Mnandp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l174 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l175 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1600 0 0 {name=Mnandn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1570 0 1 {name=l177 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 730 1600 0 0 {name=l178 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 770 1630 0 1 {name=l179 sig_type=std_logic lab=nandmid}
C {devices/lab_pin.sym} 770 1600 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=Mnandn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l181 sig_type=std_logic lab=nandmid}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l182 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1600 0 0 {name=Moninvp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1570 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 1600 0 0 {name=l186 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1270 1630 0 1 {name=l187 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1270 1600 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=Moninvn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l189 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l190 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l192 sig_type=std_logic lab=vss}
