v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=up}
C {iopin.sym} 40 30 0 0 {name=p2 lab=dn}
C {iopin.sym} 40 60 0 0 {name=p3 lab=en}
C {iopin.sym} 40 90 0 0 {name=p4 lab=vctrl}
C {iopin.sym} 40 120 0 0 {name=p5 lab=ib}
C {iopin.sym} 40 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 180 0 0 {name=p7 lab=vss}
T {switch drive} 240 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=Menablep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 90 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 640 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 60 0 0 {name=Menablen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 60 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 960 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 880 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=Mupnandp1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 60 0 0 {name=l10 sig_type=std_logic lab=up}
C {lab_pin.sym} 1280 90 0 1 {name=l11 sig_type=std_logic lab=upswitchb}
C {lab_pin.sym} 1280 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {weak, delays the up switch's turn-off to meet the down switch's} 1200 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 60 0 0 {name=Mupnandp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 60 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1600 90 0 1 {name=l15 sig_type=std_logic lab=upswitchb}
C {lab_pin.sym} 1600 60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {NAND} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=Mupnandn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l17 sig_type=std_logic lab=upswitchb}
C {lab_pin.sym} 1880 60 0 0 {name=l18 sig_type=std_logic lab=up}
C {lab_pin.sym} 1920 90 0 1 {name=l19 sig_type=std_logic lab=upstack}
C {lab_pin.sym} 1920 60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {NAND} 1840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=Mupnandn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l21 sig_type=std_logic lab=upstack}
C {lab_pin.sym} 280 280 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 310 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {NAND} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 280 0 0 {name=Mdnnandp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 280 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 310 0 1 {name=l27 sig_type=std_logic lab=dnnand}
C {lab_pin.sym} 640 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {dn and en} 560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 280 0 0 {name=Mdnnandp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 280 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 960 310 0 1 {name=l31 sig_type=std_logic lab=dnnand}
C {lab_pin.sym} 960 280 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {NAND} 880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=Mdnnandn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l33 sig_type=std_logic lab=dnnand}
C {lab_pin.sym} 1240 280 0 0 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1280 310 0 1 {name=l35 sig_type=std_logic lab=dnstack}
C {lab_pin.sym} 1280 280 0 1 {name=l36 sig_type=std_logic lab=vss}
T {NAND} 1200 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 280 0 0 {name=Mdnnandn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 250 0 1 {name=l37 sig_type=std_logic lab=dnstack}
C {lab_pin.sym} 1560 280 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1600 310 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 280 0 1 {name=l40 sig_type=std_logic lab=vss}
T {NAND} 1520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 280 0 0 {name=Mdninvp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 250 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 280 0 0 {name=l42 sig_type=std_logic lab=dnnand}
C {lab_pin.sym} 1920 310 0 1 {name=l43 sig_type=std_logic lab=dnswitch}
C {lab_pin.sym} 1920 280 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {drives the NMOS switch} 1840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Mdninvn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l45 sig_type=std_logic lab=dnswitch}
C {lab_pin.sym} 280 500 0 0 {name=l46 sig_type=std_logic lab=dnnand}
C {lab_pin.sym} 320 530 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {fast, keeps the down switch close behind the up switch} 240 550 0 0 0.2 0.2 {}
T {mirror from ib} 560 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 500 0 0 {name=Mdiode l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 470 0 1 {name=l49 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 500 0 0 {name=l50 sig_type=std_logic lab=ib}
C {lab_pin.sym} 960 530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {50 uA diode, low overdrive for headroom} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 500 0 0 {name=Mgatepass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l53 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1240 500 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 530 0 1 {name=l55 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 500 0 1 {name=l56 sig_type=std_logic lab=vss}
T {static gate switch} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 500 0 0 {name=Mgateoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1560 500 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1600 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {sink gate to vss when off} 1520 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=Mreference l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l61 sig_type=std_logic lab=referencestack}
C {lab_pin.sym} 1880 500 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1920 530 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1:1, 50 uA into the PMOS diode} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=Mreferenceen l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l65 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 720 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 750 0 1 {name=l67 sig_type=std_logic lab=referencestack}
C {lab_pin.sym} 320 720 0 1 {name=l68 sig_type=std_logic lab=vss}
T {opens the reference branch when off, wide so Mreference sees the drain voltage of Msink} 240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 720 0 0 {name=Mpdiode l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 720 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 640 750 0 1 {name=l71 sig_type=std_logic lab=pdiodedrain}
C {lab_pin.sym} 640 720 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {50 uA PMOS diode, gate below the replica switch} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 720 0 0 {name=Mpoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 720 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} 960 750 0 1 {name=l75 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 960 720 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {source gate to vdd when off} 880 770 0 0 0.2 0.2 {}
T {output} 1200 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 720 0 0 {name=Msource l=0.5u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 720 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1600 750 0 1 {name=l79 sig_type=std_logic lab=sourcedrain}
C {lab_pin.sym} 1600 720 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {0.5 mA, 10:1, about 0.2 V overdrive} 1520 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 720 0 0 {name=Mupswitch l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l81 sig_type=std_logic lab=sourcedrain}
C {lab_pin.sym} 1880 720 0 0 {name=l82 sig_type=std_logic lab=upswitchb}
C {lab_pin.sym} 1920 750 0 1 {name=l83 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1920 720 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {its gate-drain tunnelling sets the off leakage at ss_hot, so no wider} 1840 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=Mkeepup l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l85 sig_type=std_logic lab=sourcedrain}
C {lab_pin.sym} 280 940 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 970 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 940 0 1 {name=l88 sig_type=std_logic lab=vss}
T {off: up switch gate above both terminals, mirror leak to vss} 240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 940 0 0 {name=Mkeepdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 940 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 970 0 1 {name=l91 sig_type=std_logic lab=sinkdrain}
C {lab_pin.sym} 640 940 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {off: down switch gate below both terminals, mirror leak from vdd} 560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 940 0 0 {name=Mdnswitch l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 910 0 1 {name=l93 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 920 940 0 0 {name=l94 sig_type=std_logic lab=dnswitch}
C {lab_pin.sym} 960 970 0 1 {name=l95 sig_type=std_logic lab=sinkdrain}
C {lab_pin.sym} 960 940 0 1 {name=l96 sig_type=std_logic lab=vss}
T {under 0.1 V drop at 0.5 mA} 880 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 940 0 0 {name=Msink l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 1 {name=l97 sig_type=std_logic lab=sinkdrain}
C {lab_pin.sym} 1240 940 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 970 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 940 0 1 {name=l100 sig_type=std_logic lab=vss}
T {0.5 mA, 10:1 with Mdiode} 1200 990 0 0 0.2 0.2 {}
C {capa.sym} 1580 940 0 0 {name=Cwire1 m=1 value=20f}
C {lab_pin.sym} 1580 910 0 1 {name=l101 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 970 0 1 {name=l102 sig_type=std_logic lab=vss}
T {wire estimate} 1520 990 0 0 0.2 0.2 {}
T {mirror gate decoupling} 1840 860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 1160 0 0 {name=Cpbias model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1130 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1190 0 1 {name=l104 sig_type=std_logic lab=pbias}
T {5 pF, absorbs the Cgd kick when a switch closes} 240 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1160 0 0 {name=Cnbias model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1130 0 1 {name=l105 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 1190 0 1 {name=l106 sig_type=std_logic lab=vss}
T {5 pF} 560 1210 0 0 0.2 0.2 {}
T {replica of the up switch at a tenth of its current} 1840 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1160 0 0 {name=Mpreplica l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1130 0 1 {name=l107 sig_type=std_logic lab=pdiodedrain}
C {lab_pin.sym} 1880 1160 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1190 0 1 {name=l109 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1920 1160 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {same drop as Mupswitch, so Mpdiode and Msource share their drain voltage near vctrl = pbias} 1840 1210 0 0 0.2 0.2 {}
T {current steering while up and dn are low} 240 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1380 0 0 {name=Mupinvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1380 0 0 {name=l112 sig_type=std_logic lab=upswitchb}
C {lab_pin.sym} 320 1410 0 1 {name=l113 sig_type=std_logic lab=upswitch}
C {lab_pin.sym} 320 1380 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {minimum inverter} 240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1380 0 0 {name=Mupinvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1350 0 1 {name=l115 sig_type=std_logic lab=upswitch}
C {lab_pin.sym} 600 1380 0 0 {name=l116 sig_type=std_logic lab=upswitchb}
C {lab_pin.sym} 640 1410 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1380 0 1 {name=l118 sig_type=std_logic lab=vss}
T {minimum inverter} 560 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1380 0 0 {name=Mupdump l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1350 0 1 {name=l119 sig_type=std_logic lab=sourcedrain}
C {lab_pin.sym} 920 1380 0 0 {name=l120 sig_type=std_logic lab=upswitch}
C {lab_pin.sym} 960 1410 0 1 {name=l121 sig_type=std_logic lab=updump}
C {lab_pin.sym} 960 1380 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {as Mupswitch} 880 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1380 0 0 {name=Mupdumpload l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1350 0 1 {name=l123 sig_type=std_logic lab=updump}
C {lab_pin.sym} 1240 1380 0 0 {name=l124 sig_type=std_logic lab=updump}
C {lab_pin.sym} 1280 1410 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1380 0 1 {name=l126 sig_type=std_logic lab=vss}
T {diode, holds sourcedrain near its level in a pulse} 1200 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1380 0 0 {name=Mdndump l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1350 0 1 {name=l127 sig_type=std_logic lab=dndump}
C {lab_pin.sym} 1560 1380 0 0 {name=l128 sig_type=std_logic lab=dnnand}
C {lab_pin.sym} 1600 1410 0 1 {name=l129 sig_type=std_logic lab=sinkdrain}
C {lab_pin.sym} 1600 1380 0 1 {name=l130 sig_type=std_logic lab=vss}
T {as Mdnswitch} 1520 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1380 0 0 {name=Mdndumpload l=0.5u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1350 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1380 0 0 {name=l132 sig_type=std_logic lab=dndump}
C {lab_pin.sym} 1920 1410 0 1 {name=l133 sig_type=std_logic lab=dndump}
C {lab_pin.sym} 1920 1380 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {diode as Msource, holds sinkdrain near its level in a pulse} 1840 1430 0 0 0.2 0.2 {}
