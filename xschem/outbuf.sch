v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -400 -720 0 0 0.4 0.4 {}
T {37 fF coupling against about 16 fF of gate (estimate)} -60 -500 0 0 0.2 0.2 {}
T {20 kOhm bias, corner near 0.2 GHz} -60 -300 0 0 0.2 0.2 {}
T {vcm about 0.94 V, 60 uA} 180 -300 0 0 0.2 0.2 {}
T {holds vcm against tank common mode} 360 -120 0 0 0.2 0.2 {}
T {590 Ohm, 0.7 mA gives 0.4 V per side} 560 -500 0 0 0.2 0.2 {}
T {8 um pair switches fully from 0.35 V peak} 560 -140 0 0 0.2 0.2 {}
T {0.8 mA set, 16:1 from ib} 660 60 0 0 0.2 0.2 {}
T {186 Ohm, output cm near 1.0 V} 1160 -500 0 0 0.2 0.2 {}
T {20 um pair keeps tail2 above 0.2 V} 1160 -140 0 0 0.2 0.2 {}
T {2.4 mA set, 48:1 from ib} 1260 60 0 0 0.2 0.2 {}
T {sinks ib, 4 um / 0.5 um unit} 260 60 0 0 0.2 0.2 {}
T {wire estimate} -40 250 0 0 0.2 0.2 {}
T {wire estimate} 560 250 0 0 0.2 0.2 {}
T {wire estimate} 1160 250 0 0 0.2 0.2 {}
T {Tails sit at 0.2 to 0.3 V, where the mirror gives about 0.9 of its ratio (schematic, outbuf bench at tt).} 660 110 0 0 0.2 0.2 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -590 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -530 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -470 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=gatep}
C {sg13g2_pr/cap_cmim.sym} 100 -400 0 0 {name=C2
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -430 0 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 -370 0 1 {name=l4 sig_type=std_logic lab=gaten}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l5 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 0 -170 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R2
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 -230 0 1 {name=l7 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 100 -170 0 1 {name=l8 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R3
w=0.5e-6
l=8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -170 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R4
w=0.5e-6
l=30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 300 -170 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C3
model=cap_cmim
w=8.0e-6
l=8.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 -170 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R5
w=1e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -370 0 0 {name=l20 sig_type=std_logic lab=midn}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=R6
w=1e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 -430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -370 0 1 {name=l22 sig_type=std_logic lab=midp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l23 sig_type=std_logic lab=midn}
C {lab_pin.sym} 580 -200 0 0 {name=l24 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 620 -170 0 1 {name=l25 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 620 -200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l27 sig_type=std_logic lab=midp}
C {lab_pin.sym} 780 -200 0 0 {name=l28 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 820 -170 0 1 {name=l29 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 820 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M3
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l31 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 680 0 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=R7
w=4e-6
l=2.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -370 0 0 {name=l36 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=R8
w=4e-6
l=2.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1400 -430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -370 0 1 {name=l38 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M5
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 -200 0 0 {name=l40 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1220 -170 0 1 {name=l41 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1220 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M6
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 -200 0 0 {name=l44 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1420 -170 0 1 {name=l45 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1420 -200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M7
l=0.5u
w=192u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l47 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1280 0 0 0 {name=l48 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1320 30 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 0 200 0 0 {name=Cw1
m=1
value=3f}
C {lab_pin.sym} 0 170 0 0 {name=l51 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 230 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 100 200 0 0 {name=Cw2
m=1
value=3f}
C {lab_pin.sym} 100 170 0 1 {name=l53 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 600 200 0 0 {name=Cw3
m=1
value=2f}
C {lab_pin.sym} 600 170 0 0 {name=l55 sig_type=std_logic lab=midp}
C {lab_pin.sym} 600 230 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 700 200 0 0 {name=Cw4
m=1
value=2f}
C {lab_pin.sym} 700 170 0 1 {name=l57 sig_type=std_logic lab=midn}
C {lab_pin.sym} 700 230 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 1200 200 0 0 {name=Cw5
m=1
value=5f}
C {lab_pin.sym} 1200 170 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 230 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 1300 200 0 0 {name=Cw6
m=1
value=5f}
C {lab_pin.sym} 1300 170 0 1 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 230 0 1 {name=l62 sig_type=std_logic lab=vss}
