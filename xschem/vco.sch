v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC oscillator} -900 -1100 0 0 0.4 0.4 {}
T {en inverter, static load only} -780 -520 0 0 0.2 0.2 {}
T {parks the tail gate at vss when off} -560 -230 0 0 0.2 0.2 {}
T {passes the mirror gate while en = 1, 10 um so it adds little to the gate time constant} -400 -380 0 0 0.2 0.2 {}
T {sinks ib, 4 um / 0.25 um} -260 -230 0 0 0.2 0.2 {}
T {5 mA set, 100:1 from ib. L = 0.25 um keeps its gate near 1.5 pF, so the mirror gate settles within about 10 ns of start-up while the tail swing pulls on it.} -60 -230 0 0 0.2 0.2 {}
T {The tail runs short of headroom in oscillation (about 0.2 V at tt), so the core current follows the pairs as well as ib.} -60 -200 0 0 0.2 0.2 {}
T {136 um PMOS pair, tank common mode near 0.67 V at tt} -60 -740 0 0 0.2 0.2 {}
T {168 um NMOS pair, keeps the tail out of deep triode} -60 -410 0 0 0.2 0.2 {}
T {about 40 fF across the tank, sets band 8 near 7.5 GHz at tt} 340 -620 0 0 0.2 0.2 {}
T {Bank: a bit at 0 puts its pair of MIMs across the tank} 560 -360 0 0 0.2 0.2 {}
T {LSB 4.5 um square, about 30 fF per side, upper bits trimmed to binary steps. Areas are 0.7 of the first bank, so the bands span about 7.0 to 8.0 GHz at tt.} 560 -330 0 0 0.2 0.2 {}
T {switch width scales with its MIM} 560 -60 0 0 0.2 0.2 {}
T {21 kOhm rppd holds the plates at vss (in) or, with the 31 kOhm to vss below, at 0.6 vdd (out)} 560 100 0 0 0.2 0.2 {}
T {bit inverters drive the switch gates} 560 400 0 0 0.2 0.2 {}
C {iopin.sym} -900 -1000 0 0 {name=p1 lab=tp}
C {iopin.sym} -900 -970 0 0 {name=p2 lab=tn}
C {iopin.sym} -900 -940 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -900 -910 0 0 {name=p4 lab=band3}
C {iopin.sym} -900 -880 0 0 {name=p5 lab=band2}
C {iopin.sym} -900 -850 0 0 {name=p6 lab=band1}
C {iopin.sym} -900 -820 0 0 {name=p7 lab=band0}
C {iopin.sym} -900 -790 0 0 {name=p8 lab=en}
C {iopin.sym} -900 -760 0 0 {name=p9 lab=ib}
C {iopin.sym} -900 -730 0 0 {name=p10 lab=vdd}
C {iopin.sym} -900 -700 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -450 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -680 -480 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -450 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 -420 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} -680 -450 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -300 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -680 -330 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -720 -300 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -300 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} -520 -300 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} -480 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 -300 0 0 {name=M7
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -330 -330 0 1 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} -370 -300 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} -330 -270 0 1 {name=l15 sig_type=std_logic lab=bias}
C {lab_pin.sym} -330 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=M6
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} -220 -300 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} -180 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M5
l=0.25u
w=400u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -300 0 0 {name=l22 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=M1
l=0.13u
w=136u
ng=34
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -650 0 0 {name=l26 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 -620 0 1 {name=l27 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 -650 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -650 0 0 {name=M2
l=0.13u
w=136u
ng=34
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -680 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -650 0 0 {name=l30 sig_type=std_logic lab=tp}
C {lab_pin.sym} 220 -620 0 1 {name=l31 sig_type=std_logic lab=tn}
C {lab_pin.sym} 220 -650 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=M3
l=0.13u
w=168u
ng=42
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l33 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 -480 0 0 {name=l34 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 -450 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -480 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=M4
l=0.13u
w=168u
ng=42
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=l37 sig_type=std_logic lab=tn}
C {lab_pin.sym} 180 -480 0 0 {name=l38 sig_type=std_logic lab=tp}
C {lab_pin.sym} 220 -450 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -480 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -550 0 0 {name=C1
model=cap_cmim
w=5.2e-6
l=5.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -580 0 0 {name=l41 sig_type=std_logic lab=tp}
C {lab_pin.sym} 400 -520 0 0 {name=l42 sig_type=std_logic lab=tn}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=C2
model=cap_cmim
w=18.07e-6
l=8.70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l123 sig_type=std_logic lab=tp}
C {lab_pin.sym} 600 -220 0 0 {name=l124 sig_type=std_logic lab=plate3p}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=C3
model=cap_cmim
w=18.07e-6
l=8.70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l125 sig_type=std_logic lab=tn}
C {lab_pin.sym} 700 -220 0 1 {name=l126 sig_type=std_logic lab=plate3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -100 0 0 {name=M31
l=0.13u
w=96u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 670 -130 0 1 {name=l127 sig_type=std_logic lab=plate3p}
C {lab_pin.sym} 630 -100 0 0 {name=l128 sig_type=std_logic lab=on3}
C {lab_pin.sym} 670 -70 0 1 {name=l129 sig_type=std_logic lab=plate3n}
C {lab_pin.sym} 670 -100 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 50 0 0 {name=R1
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 20 0 0 {name=l131 sig_type=std_logic lab=plate3p}
C {lab_pin.sym} 600 80 0 0 {name=l132 sig_type=std_logic lab=band3}
C {sg13g2_pr/rppd.sym} 700 50 0 0 {name=R2
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 20 0 1 {name=l133 sig_type=std_logic lab=plate3n}
C {lab_pin.sym} 700 80 0 1 {name=l134 sig_type=std_logic lab=band3}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 200 0 0 {name=M35
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 670 170 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 630 200 0 0 {name=l136 sig_type=std_logic lab=band3}
C {lab_pin.sym} 670 230 0 1 {name=l137 sig_type=std_logic lab=on3}
C {lab_pin.sym} 670 200 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 330 0 0 {name=M36
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 670 300 0 1 {name=l139 sig_type=std_logic lab=on3}
C {lab_pin.sym} 630 330 0 0 {name=l140 sig_type=std_logic lab=band3}
C {lab_pin.sym} 670 360 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 330 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -250 0 0 {name=C4
model=cap_cmim
w=8.87e-6
l=8.87e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -280 0 0 {name=l143 sig_type=std_logic lab=tp}
C {lab_pin.sym} 900 -220 0 0 {name=l144 sig_type=std_logic lab=plate2p}
C {sg13g2_pr/cap_cmim.sym} 1000 -250 0 0 {name=C5
model=cap_cmim
w=8.87e-6
l=8.87e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 1 {name=l145 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1000 -220 0 1 {name=l146 sig_type=std_logic lab=plate2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -100 0 0 {name=M32
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 970 -130 0 1 {name=l147 sig_type=std_logic lab=plate2p}
C {lab_pin.sym} 930 -100 0 0 {name=l148 sig_type=std_logic lab=on2}
C {lab_pin.sym} 970 -70 0 1 {name=l149 sig_type=std_logic lab=plate2n}
C {lab_pin.sym} 970 -100 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 900 50 0 0 {name=R3
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 20 0 0 {name=l151 sig_type=std_logic lab=plate2p}
C {lab_pin.sym} 900 80 0 0 {name=l152 sig_type=std_logic lab=band2}
C {sg13g2_pr/rppd.sym} 1000 50 0 0 {name=R4
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 20 0 1 {name=l153 sig_type=std_logic lab=plate2n}
C {lab_pin.sym} 1000 80 0 1 {name=l154 sig_type=std_logic lab=band2}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 200 0 0 {name=M37
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 970 170 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 930 200 0 0 {name=l156 sig_type=std_logic lab=band2}
C {lab_pin.sym} 970 230 0 1 {name=l157 sig_type=std_logic lab=on2}
C {lab_pin.sym} 970 200 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 330 0 0 {name=M38
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 970 300 0 1 {name=l159 sig_type=std_logic lab=on2}
C {lab_pin.sym} 930 330 0 0 {name=l160 sig_type=std_logic lab=band2}
C {lab_pin.sym} 970 360 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 330 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -250 0 0 {name=C6
model=cap_cmim
w=8.78e-6
l=4.52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 0 {name=l163 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1200 -220 0 0 {name=l164 sig_type=std_logic lab=plate1p}
C {sg13g2_pr/cap_cmim.sym} 1300 -250 0 0 {name=C7
model=cap_cmim
w=8.78e-6
l=4.52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 1 {name=l165 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1300 -220 0 1 {name=l166 sig_type=std_logic lab=plate1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -100 0 0 {name=M33
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 1 {name=l167 sig_type=std_logic lab=plate1p}
C {lab_pin.sym} 1230 -100 0 0 {name=l168 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1270 -70 0 1 {name=l169 sig_type=std_logic lab=plate1n}
C {lab_pin.sym} 1270 -100 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 50 0 0 {name=R5
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 20 0 0 {name=l171 sig_type=std_logic lab=plate1p}
C {lab_pin.sym} 1200 80 0 0 {name=l172 sig_type=std_logic lab=band1}
C {sg13g2_pr/rppd.sym} 1300 50 0 0 {name=R6
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 20 0 1 {name=l173 sig_type=std_logic lab=plate1n}
C {lab_pin.sym} 1300 80 0 1 {name=l174 sig_type=std_logic lab=band1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=M39
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 200 0 0 {name=l176 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1270 230 0 1 {name=l177 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1270 200 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 330 0 0 {name=M40
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1270 300 0 1 {name=l179 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1230 330 0 0 {name=l180 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1270 360 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 330 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -250 0 0 {name=C8
model=cap_cmim
w=4.52e-6
l=4.52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 0 {name=l183 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1500 -220 0 0 {name=l184 sig_type=std_logic lab=plate0p}
C {sg13g2_pr/cap_cmim.sym} 1600 -250 0 0 {name=C9
model=cap_cmim
w=4.52e-6
l=4.52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 -280 0 1 {name=l185 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1600 -220 0 1 {name=l186 sig_type=std_logic lab=plate0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -100 0 0 {name=M34
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1570 -130 0 1 {name=l187 sig_type=std_logic lab=plate0p}
C {lab_pin.sym} 1530 -100 0 0 {name=l188 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1570 -70 0 1 {name=l189 sig_type=std_logic lab=plate0n}
C {lab_pin.sym} 1570 -100 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 50 0 0 {name=R7
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 20 0 0 {name=l191 sig_type=std_logic lab=plate0p}
C {lab_pin.sym} 1500 80 0 0 {name=l192 sig_type=std_logic lab=band0}
C {sg13g2_pr/rppd.sym} 1600 50 0 0 {name=R8
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1600 20 0 1 {name=l193 sig_type=std_logic lab=plate0n}
C {lab_pin.sym} 1600 80 0 1 {name=l194 sig_type=std_logic lab=band0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 200 0 0 {name=M41
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1570 170 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 200 0 0 {name=l196 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1570 230 0 1 {name=l197 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1570 200 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 330 0 0 {name=M42
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1570 300 0 1 {name=l199 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1530 330 0 0 {name=l200 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1570 360 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 330 0 1 {name=l202 sig_type=std_logic lab=vss}
T {Varactors: four 30 um / 0.2 um rfmode devices per side, gate coupled from the tank, source and drain on vtune} 600 -1580 0 0 0.2 0.2 {}
T {Split devices keep Q: the rfmode model puts 60 to 75 Ohm in series with each device whatever its width. The gates sit at vgate, so the C-V step follows the replica and not the tank common mode.} 600 -1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -1450 0 0 {name=M11
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {lab_pin.sym} 620 -1480 0 1 {name=lv1 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 580 -1450 0 0 {name=lv2 sig_type=std_logic lab=gvp}
C {lab_pin.sym} 620 -1420 0 1 {name=lv3 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 620 -1450 0 1 {name=lv4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -1280 0 0 {name=M21
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {lab_pin.sym} 620 -1310 0 1 {name=lv5 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 580 -1280 0 0 {name=lv6 sig_type=std_logic lab=gvn}
C {lab_pin.sym} 620 -1250 0 1 {name=lv7 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 620 -1280 0 1 {name=lv8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 720 -1450 0 0 {name=M12
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {lab_pin.sym} 740 -1480 0 1 {name=lv9 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 700 -1450 0 0 {name=lv10 sig_type=std_logic lab=gvp}
C {lab_pin.sym} 740 -1420 0 1 {name=lv11 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 740 -1450 0 1 {name=lv12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 720 -1280 0 0 {name=M22
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {lab_pin.sym} 740 -1310 0 1 {name=lv13 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 700 -1280 0 0 {name=lv14 sig_type=std_logic lab=gvn}
C {lab_pin.sym} 740 -1250 0 1 {name=lv15 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 740 -1280 0 1 {name=lv16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 840 -1450 0 0 {name=M13
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {lab_pin.sym} 860 -1480 0 1 {name=lv17 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 820 -1450 0 0 {name=lv18 sig_type=std_logic lab=gvp}
C {lab_pin.sym} 860 -1420 0 1 {name=lv19 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 860 -1450 0 1 {name=lv20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 840 -1280 0 0 {name=M23
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {lab_pin.sym} 860 -1310 0 1 {name=lv21 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 820 -1280 0 0 {name=lv22 sig_type=std_logic lab=gvn}
C {lab_pin.sym} 860 -1250 0 1 {name=lv23 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 860 -1280 0 1 {name=lv24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 960 -1450 0 0 {name=M14
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {lab_pin.sym} 980 -1480 0 1 {name=lv25 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 940 -1450 0 0 {name=lv26 sig_type=std_logic lab=gvp}
C {lab_pin.sym} 980 -1420 0 1 {name=lv27 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 980 -1450 0 1 {name=lv28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 960 -1280 0 0 {name=M24
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {lab_pin.sym} 980 -1310 0 1 {name=lv29 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 940 -1280 0 0 {name=lv30 sig_type=std_logic lab=gvn}
C {lab_pin.sym} 980 -1250 0 1 {name=lv31 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 980 -1280 0 1 {name=lv32 sig_type=std_logic lab=vss}
T {1.35 pF coupling per side} 1180 -1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 -1450 0 0 {name=C10
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 -1480 0 0 {name=lv33 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1180 -1420 0 0 {name=lv34 sig_type=std_logic lab=gvp}
C {sg13g2_pr/cap_cmim.sym} 1180 -1280 0 0 {name=C11
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 -1310 0 0 {name=lv35 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1180 -1250 0 0 {name=lv36 sig_type=std_logic lab=gvn}
T {1.8 kOhm gives 2.5 ns with the coupling MIM, so the gate level settles soon after start-up. It loads the tank by 3.6 kOhm differential.} 1330 -1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1330 -1450 0 0 {name=R9
w=0.5e-6
l=3.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1330 -1480 0 0 {name=lv37 sig_type=std_logic lab=gvp}
C {lab_pin.sym} 1330 -1420 0 0 {name=lv38 sig_type=std_logic lab=vgate}
C {sg13g2_pr/rppd.sym} 1330 -1280 0 0 {name=R10
w=0.5e-6
l=3.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1330 -1310 0 0 {name=lv39 sig_type=std_logic lab=gvn}
C {lab_pin.sym} 1330 -1250 0 0 {name=lv40 sig_type=std_logic lab=vgate}
T {vgate = vsrc + Vgs of a replica varactor device at about 5 uA, so the C-V step tracks the threshold over corners and temperature} 600 -1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1030 0 0 {name=M43
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 -1060 0 1 {name=lv41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -1030 0 0 {name=lv42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 -1000 0 1 {name=lv43 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 620 -1030 0 1 {name=lv44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 750 -1030 0 0 {name=R11
w=0.5e-6
l=76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 750 -1060 0 0 {name=lv45 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 750 -1000 0 0 {name=lv46 sig_type=std_logic lab=vgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1030 0 0 {name=M44
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -1060 0 1 {name=lv47 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 880 -1030 0 0 {name=lv48 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 920 -1000 0 1 {name=lv49 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 920 -1030 0 1 {name=lv50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1050 -1030 0 0 {name=R12
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1050 -1060 0 0 {name=lv51 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1050 -1000 0 0 {name=lv52 sig_type=std_logic lab=vsrc}
C {sg13g2_pr/rppd.sym} 1200 -1030 0 0 {name=R13
w=0.5e-6
l=27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -1060 0 0 {name=lv53 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1200 -1000 0 0 {name=lv54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 -1030 0 0 {name=C12
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1350 -1060 0 0 {name=lv55 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 1350 -1000 0 0 {name=lv56 sig_type=std_logic lab=vss}
T {vctrl RC of about 1.1 kOhm into 0.6 pF with the varactors (pole near 230 MHz at tt) keeps the varactors' charge at twice the tank frequency off vctrl. At 4 kOhm into 1 pF the pole sat near 38 MHz and took 10 deg of phase margin, so R14 and C13 are kept this small.} 1500 -1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -1030 0 0 {name=R14
w=0.5e-6
l=1.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -1060 0 0 {name=lv57 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1500 -1000 0 0 {name=lv58 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 1650 -1030 0 0 {name=C13
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1650 -1060 0 0 {name=lv59 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1650 -1000 0 0 {name=lv60 sig_type=std_logic lab=vss}
T {wire estimates} 1800 -1130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -1030 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1800 -1060 0 0 {name=lv61 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1800 -1000 0 0 {name=lv62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1900 -1030 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1900 -1060 0 0 {name=lv63 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1900 -1000 0 0 {name=lv64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 -1030 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 2000 -1060 0 0 {name=lv65 sig_type=std_logic lab=gvp}
C {lab_pin.sym} 2000 -1000 0 0 {name=lv66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 -1030 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 2100 -1060 0 0 {name=lv67 sig_type=std_logic lab=gvn}
C {lab_pin.sym} 2100 -1000 0 0 {name=lv68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 -1030 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 2200 -1060 0 0 {name=lv69 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2200 -1000 0 0 {name=lv70 sig_type=std_logic lab=vss}
T {Off plates sit at 0.6 vdd, so the tank swing leaves them above vss and within the 1.65 V gate rating} 560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R31
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 470 0 0 {name=l300 sig_type=std_logic lab=plate3p}
C {lab_pin.sym} 600 530 0 0 {name=l301 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=R32
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 470 0 1 {name=l302 sig_type=std_logic lab=plate3n}
C {lab_pin.sym} 700 530 0 1 {name=l303 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R33
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 470 0 0 {name=l304 sig_type=std_logic lab=plate2p}
C {lab_pin.sym} 900 530 0 0 {name=l305 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=R34
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 470 0 1 {name=l306 sig_type=std_logic lab=plate2n}
C {lab_pin.sym} 1000 530 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R35
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l308 sig_type=std_logic lab=plate1p}
C {lab_pin.sym} 1200 530 0 0 {name=l309 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=R36
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 470 0 1 {name=l310 sig_type=std_logic lab=plate1n}
C {lab_pin.sym} 1300 530 0 1 {name=l311 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R37
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l312 sig_type=std_logic lab=plate0p}
C {lab_pin.sym} 1500 530 0 0 {name=l313 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=R38
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1600 470 0 1 {name=l314 sig_type=std_logic lab=plate0n}
C {lab_pin.sym} 1600 530 0 1 {name=l315 sig_type=std_logic lab=vss}
