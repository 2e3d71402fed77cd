v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divide-by-2} 0 -160 0 0 0.5 0.5 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 30 0 0 {name=p2 lab=inn}
C {opin.sym} 40 60 0 0 {name=p3 lab=outp}
C {opin.sym} 40 90 0 0 {name=p4 lab=outn}
C {ipin.sym} 40 120 0 0 {name=p5 lab=en}
C {ipin.sym} 40 150 0 0 {name=p6 lab=ib}
C {iopin.sym} 40 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 210 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 60 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {mirror input at 0.86 to 0.95 V; wider leaves too little latch current at slow-cold and ss_hot} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} 600 60 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 640 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {takes the bias current when off} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 60 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 960 90 0 1 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {enable inverter, static} 880 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 60 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1240 60 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 90 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {enable inverter, static} 1200 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 60 0 0 {name=R1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 30 0 1 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 90 0 1 {name=l18 sig_type=std_logic lab=ckp}
T {10.5 k bias feed, pole 0.3 GHz} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 60 0 0 {name=R2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 30 0 1 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1900 90 0 1 {name=l20 sig_type=std_logic lab=ckn}
T {10.5 k bias feed, pole 0.3 GHz} 1840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 280 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 310 0 1 {name=l22 sig_type=std_logic lab=ckp}
T {37 fF coupling, 12 fF seen by tank} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 280 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 310 0 1 {name=l24 sig_type=std_logic lab=ckn}
T {37 fF coupling, 12 fF seen by tank} 560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 280 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 250 0 1 {name=l25 sig_type=std_logic lab=st1}
C {lab_pin.sym} 920 280 0 0 {name=l26 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 960 310 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {clock switch, 13x diode} 880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l29 sig_type=std_logic lab=sh1}
C {lab_pin.sym} 1240 280 0 0 {name=l30 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1280 310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {clock switch, 13x diode} 1200 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 280 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 250 0 1 {name=l33 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1560 280 0 0 {name=l34 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 310 0 1 {name=l35 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1600 280 0 1 {name=l36 sig_type=std_logic lab=vss}
T {track pair, low Vgs for headroom} 1520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 280 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 250 0 1 {name=l37 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1880 280 0 0 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1920 310 0 1 {name=l39 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1920 280 0 1 {name=l40 sig_type=std_logic lab=vss}
T {track pair, low Vgs for headroom} 1840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l41 sig_type=std_logic lab=mn}
C {lab_pin.sym} 280 500 0 0 {name=l42 sig_type=std_logic lab=mp}
C {lab_pin.sym} 320 530 0 1 {name=l43 sig_type=std_logic lab=sh1}
C {lab_pin.sym} 320 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {hold pair, loop gain > 1 at ss_hot} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 500 0 0 {name=M11 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l45 sig_type=std_logic lab=mp}
C {lab_pin.sym} 600 500 0 0 {name=l46 sig_type=std_logic lab=mn}
C {lab_pin.sym} 640 530 0 1 {name=l47 sig_type=std_logic lab=sh1}
C {lab_pin.sym} 640 500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {hold pair, loop gain > 1 at ss_hot} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 500 0 0 {name=R3 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 470 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 530 0 1 {name=l50 sig_type=std_logic lab=mp}
T {850 Ohm load, 0.5 V swing} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 500 0 0 {name=R4 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 470 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 530 0 1 {name=l52 sig_type=std_logic lab=mn}
T {850 Ohm load, 0.5 V swing} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 500 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l53 sig_type=std_logic lab=st2}
C {lab_pin.sym} 1560 500 0 0 {name=l54 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1600 530 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 500 0 1 {name=l56 sig_type=std_logic lab=vss}
T {clock switch, 13x diode} 1520 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l57 sig_type=std_logic lab=sh2}
C {lab_pin.sym} 1880 500 0 0 {name=l58 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1920 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {clock switch, 13x diode} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 720 0 0 {name=l62 sig_type=std_logic lab=mp}
C {lab_pin.sym} 320 750 0 1 {name=l63 sig_type=std_logic lab=st2}
C {lab_pin.sym} 320 720 0 1 {name=l64 sig_type=std_logic lab=vss}
T {track pair, low Vgs for headroom} 240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 720 0 0 {name=M15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 720 0 0 {name=l66 sig_type=std_logic lab=mn}
C {lab_pin.sym} 640 750 0 1 {name=l67 sig_type=std_logic lab=st2}
C {lab_pin.sym} 640 720 0 1 {name=l68 sig_type=std_logic lab=vss}
T {track pair, low Vgs for headroom} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 720 0 0 {name=M16 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 720 0 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 750 0 1 {name=l71 sig_type=std_logic lab=sh2}
C {lab_pin.sym} 960 720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {hold pair, loop gain > 1 at ss_hot} 880 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 720 0 0 {name=M17 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1240 720 0 0 {name=l74 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 750 0 1 {name=l75 sig_type=std_logic lab=sh2}
C {lab_pin.sym} 1280 720 0 1 {name=l76 sig_type=std_logic lab=vss}
T {hold pair, loop gain > 1 at ss_hot} 1200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 720 0 0 {name=R5 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 690 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 750 0 1 {name=l78 sig_type=std_logic lab=outp}
T {850 Ohm load, 0.5 V swing} 1520 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 720 0 0 {name=R6 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 690 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 750 0 1 {name=l80 sig_type=std_logic lab=outn}
T {850 Ohm load, 0.5 V swing} 1840 770 0 0 0.2 0.2 {}
C {capa.sym} 300 940 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 300 910 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 970 0 1 {name=l82 sig_type=std_logic lab=vss}
T {wire estimate, route to divmux} 240 990 0 0 0.2 0.2 {}
C {capa.sym} 620 940 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 620 910 0 1 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 970 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire estimate, route to divmux} 560 990 0 0 0.2 0.2 {}
