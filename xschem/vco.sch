v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC oscillator} -1500 -1640 0 0 0.4 0.4 {}
T {en inverter, static load only} -1420 -700 0 0 0.2 0.2 {}
T {sinks ib, 4 um / 0.25 um} -1330 -275 0 0 0.2 0.2 {}
T {passes the mirror gate while en = 1,
10 um so it adds little to the gate
time constant} -840 -390 0 0 0.2 0.2 {}
T {parks the tail gate
at vss when off} -840 -90 0 0 0.2 0.2 {}
T {5 mA set, 100:1 from ib. L = 0.25 um keeps its gate near 1.5 pF, so the mirror gate
settles within about 10 ns of start-up while the tail swing pulls on it.} 90 -250 0 0 0.2 0.2 {}
T {The tail runs short of headroom in oscillation (about 0.2 V at tt),
so the core current follows the pairs as well as ib.} 90 -190 0 0 0.2 0.2 {}
T {136 um PMOS pair, tank common mode near 0.67 V at tt} -230 -760 0 0 0.2 0.2 {}
T {168 um NMOS pair, keeps the tail out of deep triode} 220 -292 0 0 0.2 0.2 {}
T {about 40 fF across
the tank, sets band 8
near 7.5 GHz at tt} 225 -515 0 0 0.2 0.2 {}
T {wire estimates} 350 -430 0 0 0.2 0.2 {}
T {1.35 pF coupling per side} -380 -890 0 0 0.2 0.2 {}
T {1.8 kOhm gives 2.5 ns with the coupling MIM,
so the gate level settles soon after start-up.
It loads the tank by 3.6 kOhm differential.} -170 -1075 0 0 0.2 0.2 {}
T {Varactors: four 30 um / 0.2 um rfmode devices per side,
gate coupled from the tank, source and drain on vtune} -330 -1640 0 0 0.2 0.2 {}
T {Split devices keep Q: the rfmode model puts 60 to 75 Ohm in series with each device
whatever its width. The gates sit at vgate, so the C-V step follows the replica
and not the tank common mode.} -330 -1580 0 0 0.2 0.2 {}
T {vctrl RC of about 1.1 kOhm into 0.6 pF with the varactors (pole near 230 MHz at tt)
keeps the varactors' charge at twice the tank frequency off vctrl. At 4 kOhm into
1 pF the pole sat near 38 MHz and took 10 deg of phase margin, so R14 and C13 are
kept this small.} 940 -1330 0 0 0.2 0.2 {}
T {vgate = vsrc + Vgs of a replica varactor device at about 5 uA,
so the C-V step tracks the threshold over corners and temperature} -1600 -1520 0 0 0.2 0.2 {}
T {Bank: a bit at 0 puts its pair of MIMs across the tank} 700 -60 0 0 0.2 0.2 {}
T {LSB 4.5 um square, about 30 fF per side, upper bits trimmed to binary steps. Areas are 0.7 of the first bank,
so the bands span about 7.0 to 8.0 GHz at tt.} 700 -30 0 0 0.2 0.2 {}
T {switch width scales with its MIM} 700 10 0 0 0.2 0.2 {}
T {21 kOhm rppd holds the plates at vss (in) or, with the 31 kOhm to vss, at 0.6 vdd (out)} 700 660 0 0 0.2 0.2 {}
T {Off plates sit at 0.6 vdd, so the tank swing leaves them above vss and within the 1.65 V gate rating} 700 680 0 0 0.2 0.2 {}
T {bit inverters drive the switch gates} 700 640 0 0 0.2 0.2 {}
C {iopin.sym} -500 -525 0 0 {name=p1 lab=tp}
C {iopin.sym} 500 -525 0 1 {name=p2 lab=tn}
C {iopin.sym} 1300 -1200 0 1 {name=p3 lab=vctrl}
C {iopin.sym} 450 470 0 0 {name=p4 lab=band3}
C {iopin.sym} 450 510 0 0 {name=p5 lab=band2}
C {iopin.sym} 450 550 0 0 {name=p6 lab=band1}
C {iopin.sym} 450 590 0 0 {name=p7 lab=band0}
C {iopin.sym} -1480 -525 0 0 {name=p8 lab=en}
C {iopin.sym} -1480 -330 0 0 {name=p9 lab=ib}
C {iopin.sym} -1480 -800 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1480 -760 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -600 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -450 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -130 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -300 0 0 {name=M7
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -250 0 0 {name=M6
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=M5
l=0.25u
w=400u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -650 0 1 {name=M1
l=0.13u
w=136u
ng=34
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -650 0 0 {name=M2
l=0.13u
w=136u
ng=34
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -400 0 1 {name=M3
l=0.13u
w=168u
ng=42
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -400 0 0 {name=M4
l=0.13u
w=168u
ng=42
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -525 3 0 {name=C1
model=cap_cmim
w=5.2e-6
l=5.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 790 120 0 0 {name=C2
model=cap_cmim
w=18.07e-6
l=8.70e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1010 120 0 0 {name=C3
model=cap_cmim
w=18.07e-6
l=8.70e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 3 0 {name=M31
l=0.13u
w=96u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 790 310 0 0 {name=R1
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1010 310 0 0 {name=R2
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 790 450 0 0 {name=M35
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 570 0 0 {name=M36
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1290 120 0 0 {name=C4
model=cap_cmim
w=8.87e-6
l=8.87e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1510 120 0 0 {name=C5
model=cap_cmim
w=8.87e-6
l=8.87e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 3 0 {name=M32
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1290 310 0 0 {name=R3
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1510 310 0 0 {name=R4
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 450 0 0 {name=M37
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 570 0 0 {name=M38
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1790 120 0 0 {name=C6
model=cap_cmim
w=8.78e-6
l=4.52e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2010 120 0 0 {name=C7
model=cap_cmim
w=8.78e-6
l=4.52e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 240 3 0 {name=M33
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1790 310 0 0 {name=R5
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2010 310 0 0 {name=R6
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 450 0 0 {name=M39
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 570 0 0 {name=M40
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2290 120 0 0 {name=C8
model=cap_cmim
w=4.52e-6
l=4.52e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2510 120 0 0 {name=C9
model=cap_cmim
w=4.52e-6
l=4.52e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 3 0 {name=M34
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2290 310 0 0 {name=R7
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2510 310 0 0 {name=R8
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2290 450 0 0 {name=M41
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2290 570 0 0 {name=M42
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -490 -1120 3 0 {name=M11
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 490 -1120 3 0 {name=M21
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -620 -1120 3 0 {name=M12
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 620 -1120 3 0 {name=M22
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -750 -1120 3 0 {name=M13
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 750 -1120 3 0 {name=M23
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -880 -1120 3 0 {name=M14
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 880 -1120 3 0 {name=M24
l=0.2u
w=30u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 -900 2 0 {name=C10
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -900 2 0 {name=C11
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -170 -1000 3 0 {name=R9
w=0.5e-6
l=3.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 170 -1000 1 0 {name=R10
w=0.5e-6
l=3.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -1400 0 0 {name=M43
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1380 -1260 0 0 {name=R11
w=0.5e-6
l=76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -1140 0 0 {name=M44
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1200 -1260 0 0 {name=R12
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -1200 -1000 0 0 {name=R13
w=0.5e-6
l=27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} -1520 -1170 0 0 {name=C12
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1190 -1200 1 0 {name=R14
w=0.5e-6
l=1.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 -1170 0 0 {name=C13
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/capa.sym} -400 -495 0 0 {name=Cw1 value=20f m=1}
C {devices/capa.sym} 400 -495 0 0 {name=Cw2 value=20f m=1}
C {devices/capa.sym} -480 -970 0 0 {name=Cw3 value=3f m=1}
C {devices/capa.sym} 480 -970 0 0 {name=Cw4 value=3f m=1}
C {devices/capa.sym} 1080 -1170 0 0 {name=Cw5 value=5f m=1}
C {sg13g2_pr/rppd.sym} 730 240 0 0 {name=R31
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1070 240 0 0 {name=R32
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1230 240 0 0 {name=R33
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1570 240 0 0 {name=R34
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1730 240 0 0 {name=R35
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2070 240 0 0 {name=R36
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2230 240 0 0 {name=R37
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2570 240 0 0 {name=R38
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -1280 -630 -1280 -660 {}
N -1280 -600 -1270 -600 {}
N -1270 -600 -1270 -660 {}
N -1270 -660 -1280 -660 {}
N -1280 -420 -1280 -390 {}
N -1280 -450 -1270 -450 {}
N -1270 -450 -1270 -390 {}
N -1270 -390 -1280 -390 {}
N -1280 -570 -1280 -525 {}
N -1280 -525 -1280 -480 {}
N -1280 -525 -1180 -525 {}
N -1320 -600 -1340 -600 {}
N -1340 -600 -1340 -525 {}
N -1340 -525 -1340 -450 {}
N -1340 -450 -1320 -450 {}
N -1480 -525 -1340 -525 {}
N -1080 -220 -1080 -190 {}
N -1080 -250 -1070 -250 {}
N -1070 -250 -1070 -190 {}
N -1070 -190 -1080 -190 {}
N -1120 -250 -1140 -250 {}
N -1140 -250 -1140 -300 {}
N -1140 -300 -1080 -300 {}
N -1080 -280 -1080 -300 {}
N -1080 -300 -1080 -330 {}
N -1480 -330 -1080 -330 {}
N -1080 -330 -880 -330 {}
N -880 -270 -880 -200 {}
N -880 -200 -880 -160 {}
N -880 -100 -880 -70 {}
N -880 -130 -870 -130 {}
N -870 -130 -870 -70 {}
N -870 -70 -880 -70 {}
N 0 -170 0 -140 {}
N 0 -200 10 -200 {}
N 10 -200 10 -140 {}
N 10 -140 0 -140 {}
N -880 -200 -40 -200 {}
N -200 -680 -200 -710 {}
N -200 -650 -210 -650 {}
N -210 -650 -210 -710 {}
N -210 -710 -200 -710 {}
N 200 -680 200 -710 {}
N 200 -650 210 -650 {}
N 210 -650 210 -710 {}
N 210 -710 200 -710 {}
N -200 -620 -200 -590 {}
N -200 -590 -200 -525 {}
N -200 -525 -200 -460 {}
N -200 -460 -200 -430 {}
N 200 -620 200 -590 {}
N 200 -590 200 -525 {}
N 200 -525 200 -460 {}
N 200 -460 200 -430 {}
N -160 -650 -140 -650 {}
N -140 -650 140 -590 {}
N 140 -590 200 -590 {}
N 160 -650 140 -650 {}
N 140 -650 -140 -590 {}
N -140 -590 -200 -590 {}
N -160 -400 -140 -400 {}
N -140 -400 140 -460 {}
N 140 -460 200 -460 {}
N 160 -400 140 -400 {}
N 140 -400 -140 -460 {}
N -140 -460 -200 -460 {}
N -200 -370 -200 -300 {}
N -200 -300 0 -300 {}
N 0 -300 200 -300 {}
N 200 -300 200 -370 {}
N 0 -300 0 -230 {}
N -200 -525 -30 -525 {}
N 30 -525 200 -525 {}
N -500 -525 -400 -525 {}
N -400 -525 -200 -525 {}
N 500 -525 400 -525 {}
N 400 -525 200 -525 {}
N -400 -525 -400 -870 {}
N 400 -525 400 -870 {}
N -400 -930 -400 -1000 {}
N -400 -1000 -300 -1000 {}
N -300 -1000 -200 -1000 {}
N 400 -930 400 -1000 {}
N 400 -1000 300 -1000 {}
N 300 -1000 200 -1000 {}
N -400 -1000 -480 -1000 {}
N 400 -1000 480 -1000 {}
N -140 -1000 0 -1000 {}
N 0 -1000 140 -1000 {}
N 0 -1000 0 -960 {}
N -400 -1000 -400 -1100 {}
N -520 -1140 -520 -1200 {}
N -460 -1140 -460 -1200 {}
N -650 -1140 -650 -1200 {}
N -590 -1140 -590 -1200 {}
N -780 -1140 -780 -1200 {}
N -720 -1140 -720 -1200 {}
N -910 -1140 -910 -1200 {}
N -850 -1140 -850 -1200 {}
N -400 -1100 -490 -1100 {}
N -490 -1100 -620 -1100 {}
N -620 -1100 -750 -1100 {}
N -750 -1100 -880 -1100 {}
N -910 -1200 -850 -1200 {}
N -850 -1200 -780 -1200 {}
N -780 -1200 -720 -1200 {}
N -720 -1200 -650 -1200 {}
N -650 -1200 -590 -1200 {}
N -590 -1200 -520 -1200 {}
N -520 -1200 -460 -1200 {}
N 400 -1000 400 -1100 {}
N 460 -1140 460 -1200 {}
N 520 -1140 520 -1200 {}
N 590 -1140 590 -1200 {}
N 650 -1140 650 -1200 {}
N 720 -1140 720 -1200 {}
N 780 -1140 780 -1200 {}
N 850 -1140 850 -1200 {}
N 910 -1140 910 -1200 {}
N 400 -1100 490 -1100 {}
N 490 -1100 620 -1100 {}
N 620 -1100 750 -1100 {}
N 750 -1100 880 -1100 {}
N 460 -1200 520 -1200 {}
N 520 -1200 590 -1200 {}
N 590 -1200 650 -1200 {}
N 650 -1200 720 -1200 {}
N 720 -1200 780 -1200 {}
N 780 -1200 850 -1200 {}
N 850 -1200 910 -1200 {}
N -910 -1200 -940 -1200 {}
N 910 -1200 1000 -1200 {}
N 1000 -1200 1080 -1200 {}
N 1080 -1200 1160 -1200 {}
N 1220 -1200 1300 -1200 {}
N -1380 -1430 -1380 -1460 {}
N -1380 -1400 -1370 -1400 {}
N -1370 -1400 -1370 -1460 {}
N -1370 -1460 -1380 -1460 {}
N -1380 -1370 -1380 -1320 {}
N -1380 -1320 -1380 -1290 {}
N -1380 -1320 -1200 -1320 {}
N -1200 -1320 -1200 -1290 {}
N -1380 -1230 -1380 -1200 {}
N -1380 -1200 -1380 -1170 {}
N -1420 -1140 -1440 -1140 {}
N -1440 -1140 -1440 -1200 {}
N -1440 -1200 -1380 -1200 {}
N -1440 -1200 -1520 -1200 {}
N -1380 -1110 -1380 -1060 {}
N -1380 -1060 -1200 -1060 {}
N -1200 -1230 -1200 -1060 {}
N -1200 -1060 -1200 -1030 {}
N 790 150 790 180 {}
N 790 180 790 220 {}
N 790 220 790 280 {}
N 790 180 730 180 {}
N 730 180 730 210 {}
N 790 220 870 220 {}
N 1010 150 1010 180 {}
N 1010 180 1010 220 {}
N 1010 220 1010 280 {}
N 1010 180 1070 180 {}
N 1070 180 1070 210 {}
N 1010 220 930 220 {}
N 810 420 810 390 {}
N 810 450 820 450 {}
N 820 450 820 390 {}
N 820 390 810 390 {}
N 810 600 810 630 {}
N 810 570 820 570 {}
N 820 570 820 630 {}
N 820 630 810 630 {}
N 810 480 810 510 {}
N 810 510 810 540 {}
N 810 510 900 510 {}
N 900 510 900 260 {}
N 770 450 750 450 {}
N 750 450 750 510 {}
N 750 510 750 570 {}
N 750 570 770 570 {}
N 750 510 710 510 {}
N 1290 150 1290 180 {}
N 1290 180 1290 220 {}
N 1290 220 1290 280 {}
N 1290 180 1230 180 {}
N 1230 180 1230 210 {}
N 1290 220 1370 220 {}
N 1510 150 1510 180 {}
N 1510 180 1510 220 {}
N 1510 220 1510 280 {}
N 1510 180 1570 180 {}
N 1570 180 1570 210 {}
N 1510 220 1430 220 {}
N 1310 420 1310 390 {}
N 1310 450 1320 450 {}
N 1320 450 1320 390 {}
N 1320 390 1310 390 {}
N 1310 600 1310 630 {}
N 1310 570 1320 570 {}
N 1320 570 1320 630 {}
N 1320 630 1310 630 {}
N 1310 480 1310 510 {}
N 1310 510 1310 540 {}
N 1310 510 1400 510 {}
N 1400 510 1400 260 {}
N 1270 450 1250 450 {}
N 1250 450 1250 510 {}
N 1250 510 1250 570 {}
N 1250 570 1270 570 {}
N 1250 510 1210 510 {}
N 1790 150 1790 180 {}
N 1790 180 1790 220 {}
N 1790 220 1790 280 {}
N 1790 180 1730 180 {}
N 1730 180 1730 210 {}
N 1790 220 1870 220 {}
N 2010 150 2010 180 {}
N 2010 180 2010 220 {}
N 2010 220 2010 280 {}
N 2010 180 2070 180 {}
N 2070 180 2070 210 {}
N 2010 220 1930 220 {}
N 1810 420 1810 390 {}
N 1810 450 1820 450 {}
N 1820 450 1820 390 {}
N 1820 390 1810 390 {}
N 1810 600 1810 630 {}
N 1810 570 1820 570 {}
N 1820 570 1820 630 {}
N 1820 630 1810 630 {}
N 1810 480 1810 510 {}
N 1810 510 1810 540 {}
N 1810 510 1900 510 {}
N 1900 510 1900 260 {}
N 1770 450 1750 450 {}
N 1750 450 1750 510 {}
N 1750 510 1750 570 {}
N 1750 570 1770 570 {}
N 1750 510 1710 510 {}
N 2290 150 2290 180 {}
N 2290 180 2290 220 {}
N 2290 220 2290 280 {}
N 2290 180 2230 180 {}
N 2230 180 2230 210 {}
N 2290 220 2370 220 {}
N 2510 150 2510 180 {}
N 2510 180 2510 220 {}
N 2510 220 2510 280 {}
N 2510 180 2570 180 {}
N 2570 180 2570 210 {}
N 2510 220 2430 220 {}
N 2310 420 2310 390 {}
N 2310 450 2320 450 {}
N 2320 450 2320 390 {}
N 2320 390 2310 390 {}
N 2310 600 2310 630 {}
N 2310 570 2320 570 {}
N 2320 570 2320 630 {}
N 2320 630 2310 630 {}
N 2310 480 2310 510 {}
N 2310 510 2310 540 {}
N 2310 510 2400 510 {}
N 2400 510 2400 260 {}
N 2270 450 2250 450 {}
N 2250 450 2250 510 {}
N 2250 510 2250 570 {}
N 2250 570 2270 570 {}
N 2250 510 2210 510 {}
C {lab_pin.sym} -1280 -660 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 -390 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 -525 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1080 -190 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -300 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 -300 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_wire.sym} -880 -200 0 0 {name=l7 sig_type=std_logic lab=bias}
C {lab_pin.sym} -880 -70 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 -130 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 0 -140 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -710 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -710 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -400 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -400 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 -300 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_wire.sym} -400 -525 0 0 {name=l16 sig_type=std_logic lab=tp}
C {lab_wire.sym} 400 -525 0 0 {name=l17 sig_type=std_logic lab=tn}
C {lab_pin.sym} -400 -465 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -465 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -940 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -940 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} -400 -1000 0 0 {name=l22 sig_type=std_logic lab=gvp}
C {lab_wire.sym} 400 -1000 0 0 {name=l23 sig_type=std_logic lab=gvn}
C {lab_pin.sym} 0 -960 3 0 {name=l24 sig_type=std_logic lab=vgate}
C {lab_pin.sym} -490 -1140 1 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -1140 1 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -750 -1140 1 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -1140 1 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 -1140 1 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -1140 1 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 -1140 1 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -1140 1 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -940 -1200 0 0 {name=l33 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1000 -1140 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -1140 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1000 -1200 0 0 {name=l36 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -1380 -1460 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1420 -1400 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_wire.sym} -1380 -1320 0 0 {name=l39 sig_type=std_logic lab=vtop}
C {lab_pin.sym} -1380 -1140 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1440 -1200 0 0 {name=l41 sig_type=std_logic lab=vgate}
C {lab_pin.sym} -1520 -1140 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1200 -1060 0 0 {name=l43 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} -1200 -970 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 790 90 0 0 {name=l45 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1010 90 0 1 {name=l46 sig_type=std_logic lab=tn}
C {lab_wire.sym} 790 180 0 0 {name=l47 sig_type=std_logic lab=plate3p}
C {lab_pin.sym} 730 270 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 790 340 0 0 {name=l49 sig_type=std_logic lab=band3}
C {lab_wire.sym} 1010 180 0 0 {name=l50 sig_type=std_logic lab=plate3n}
C {lab_pin.sym} 1070 270 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 340 0 1 {name=l52 sig_type=std_logic lab=band3}
C {lab_pin.sym} 900 220 1 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 810 390 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 810 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 510 0 0 {name=l56 sig_type=std_logic lab=on3}
C {lab_pin.sym} 710 510 0 0 {name=l57 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1290 90 0 0 {name=l58 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1510 90 0 1 {name=l59 sig_type=std_logic lab=tn}
C {lab_wire.sym} 1290 180 0 0 {name=l60 sig_type=std_logic lab=plate2p}
C {lab_pin.sym} 1230 270 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1290 340 0 0 {name=l62 sig_type=std_logic lab=band2}
C {lab_wire.sym} 1510 180 0 0 {name=l63 sig_type=std_logic lab=plate2n}
C {lab_pin.sym} 1570 270 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1510 340 0 1 {name=l65 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1400 220 1 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1310 390 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 630 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1400 510 0 0 {name=l69 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1210 510 0 0 {name=l70 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1790 90 0 0 {name=l71 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2010 90 0 1 {name=l72 sig_type=std_logic lab=tn}
C {lab_wire.sym} 1790 180 0 0 {name=l73 sig_type=std_logic lab=plate1p}
C {lab_pin.sym} 1730 270 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1790 340 0 0 {name=l75 sig_type=std_logic lab=band1}
C {lab_wire.sym} 2010 180 0 0 {name=l76 sig_type=std_logic lab=plate1n}
C {lab_pin.sym} 2070 270 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2010 340 0 1 {name=l78 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1900 220 1 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 390 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1810 630 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1900 510 0 0 {name=l82 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1710 510 0 0 {name=l83 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2290 90 0 0 {name=l84 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2510 90 0 1 {name=l85 sig_type=std_logic lab=tn}
C {lab_wire.sym} 2290 180 0 0 {name=l86 sig_type=std_logic lab=plate0p}
C {lab_pin.sym} 2230 270 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2290 340 0 0 {name=l88 sig_type=std_logic lab=band0}
C {lab_wire.sym} 2510 180 0 0 {name=l89 sig_type=std_logic lab=plate0n}
C {lab_pin.sym} 2570 270 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 340 0 1 {name=l91 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2400 220 1 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2310 390 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2310 630 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2400 510 0 0 {name=l95 sig_type=std_logic lab=on0}
C {lab_pin.sym} 2210 510 0 0 {name=l96 sig_type=std_logic lab=band0}
