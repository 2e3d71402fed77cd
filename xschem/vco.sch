v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC oscillator} -1500 -1640 0 0 0.4 0.4 {}
C {iopin.sym} -500 -525 0 0 {name=p1 lab=tp}
C {iopin.sym} 500 -525 0 1 {name=p2 lab=tn}
C {iopin.sym} 1300 -1200 0 1 {name=p3 lab=vctrl}
C {iopin.sym} 600 470 0 0 {name=p4 lab=band3}
C {iopin.sym} 600 510 0 0 {name=p5 lab=band2}
C {iopin.sym} 600 550 0 0 {name=p6 lab=band1}
C {iopin.sym} 600 590 0 0 {name=p7 lab=band0}
C {iopin.sym} -1480 -525 0 0 {name=p8 lab=en}
C {iopin.sym} -1480 -330 0 0 {name=p9 lab=ib}
C {iopin.sym} -1480 -800 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1480 -760 0 0 {name=p11 lab=vss}
T {en inverter, static load only} -1420 -700 0 0 0.2 0.2 {}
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
T {sinks ib, 4 um / 0.25 um} -1220 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -250 0 0 {name=M6
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {passes the mirror gate while en = 1,
10 um so it adds little to the gate
time constant} -840 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -300 0 0 {name=M7
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {parks the tail gate
at vss when off} -840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -130 0 0 {name=M8
l=0.13u
w=1u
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
T {5 mA set, 100:1 from ib. L = 0.25 um keeps its gate near 1.5 pF, so the mirror gate
settles within about 10 ns of start-up while the tail swing pulls on it.} 40 -250 0 0 0.2 0.2 {}
T {The tail runs short of headroom in oscillation (about 0.2 V at tt),
so the core current follows the pairs as well as ib.} 40 -190 0 0 0.2 0.2 {}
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
T {136 um PMOS pair, tank common mode near 0.67 V at tt} -230 -760 0 0 0.2 0.2 {}
T {168 um NMOS pair, keeps the tail out of deep triode} 220 -292 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -525 3 0 {name=C1
model=cap_cmim
w=5.2e-6
l=5.2e-6
m=1
spiceprefix=X}
T {about 40 fF across the tank,
sets band 8 near 7.5 GHz at tt} -100 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 -495 0 0 {name=Cw1 value=20f m=1}
C {devices/capa.sym} 400 -495 0 0 {name=Cw2 value=20f m=1}
T {wire estimates} 420 -470 0 0 0.2 0.2 {}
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
T {1.35 pF coupling per side} -600 -920 0 0 0.2 0.2 {}
C {devices/capa.sym} -480 -970 0 0 {name=Cw3 value=3f m=1}
C {devices/capa.sym} 480 -970 0 0 {name=Cw4 value=3f m=1}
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
T {1.8 kOhm gives 2.5 ns with the coupling MIM,
so the gate level settles soon after start-up.
It loads the tank by 3.6 kOhm differential.} -170 -930 0 0 0.2 0.2 {}
T {Varactors: four 30 um / 0.2 um rfmode devices per side,
gate coupled from the tank, source and drain on vtune} -330 -1640 0 0 0.2 0.2 {}
T {Split devices keep Q: the rfmode model puts 60 to 75 Ohm in series with each device
whatever its width. The gates sit at vgate, so the C-V step follows the replica
and not the tank common mode.} -330 -1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -490 -1120 3 0 {name=M11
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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -750 -1120 3 0 {name=M13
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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 490 -1120 3 0 {name=M21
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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 750 -1120 3 0 {name=M23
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
T {vctrl RC of about 1.1 kOhm into 0.6 pF with the varactors (pole near 230 MHz at tt)
keeps the varactors' charge at twice the tank frequency off vctrl. At 4 kOhm into
1 pF the pole sat near 38 MHz and took 10 deg of phase margin, so R14 and C13 are
kept this small.} 940 -1330 0 0 0.2 0.2 {}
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
C {devices/capa.sym} 1080 -1170 0 0 {name=Cw5 value=5f m=1}
T {vgate = vsrc + Vgs of a replica varactor device at about 5 uA,
so the C-V step tracks the threshold over corners and temperature} -1600 -1520 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} -1200 -1260 0 0 {name=R12
w=0.5e-6
l=38e-6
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
C {sg13g2_pr/cap_cmim.sym} -1520 -1170 0 0 {name=C12
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1200 -1000 0 0 {name=R13
w=0.5e-6
l=27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {Bank: a bit at 0 puts its pair of MIMs across the tank} 700 -20 0 0 0.2 0.2 {}
T {LSB 4.5 um square, about 30 fF per side, upper bits trimmed to binary steps. Areas are 0.7 of the first bank,
so the bands span about 7.0 to 8.0 GHz at tt.} 700 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 120 0 0 {name=C2
model=cap_cmim
w=18.07e-6
l=8.70e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 120 0 0 {name=C3
model=cap_cmim
w=18.07e-6
l=8.70e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 240 0 0 {name=R31
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 820 310 0 0 {name=R1
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1040 240 0 0 {name=R32
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 980 310 0 0 {name=R2
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 3 0 {name=M31
l=0.13u
w=96u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 790 420 0 0 {name=M35
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 540 0 0 {name=M36
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 120 0 0 {name=C4
model=cap_cmim
w=8.87e-6
l=8.87e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1480 120 0 0 {name=C5
model=cap_cmim
w=8.87e-6
l=8.87e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1260 240 0 0 {name=R33
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1320 310 0 0 {name=R3
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1540 240 0 0 {name=R34
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1480 310 0 0 {name=R4
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 3 0 {name=M32
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 420 0 0 {name=M37
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 540 0 0 {name=M38
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1820 120 0 0 {name=C6
model=cap_cmim
w=8.78e-6
l=4.52e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1980 120 0 0 {name=C7
model=cap_cmim
w=8.78e-6
l=4.52e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1760 240 0 0 {name=R35
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1820 310 0 0 {name=R5
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2040 240 0 0 {name=R36
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1980 310 0 0 {name=R6
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 240 3 0 {name=M33
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 420 0 0 {name=M39
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 540 0 0 {name=M40
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2320 120 0 0 {name=C8
model=cap_cmim
w=4.52e-6
l=4.52e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2480 120 0 0 {name=C9
model=cap_cmim
w=4.52e-6
l=4.52e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2260 240 0 0 {name=R37
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2320 310 0 0 {name=R7
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2540 240 0 0 {name=R38
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2480 310 0 0 {name=R8
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 3 0 {name=M34
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2290 420 0 0 {name=M41
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2290 540 0 0 {name=M42
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {switch width scales with its MIM} 700 280 0 0 0.2 0.2 {}
T {21 kOhm rppd holds the plates at vss (in) or, with the 31 kOhm to vss, at 0.6 vdd (out)} 700 380 0 0 0.2 0.2 {}
T {Off plates sit at 0.6 vdd, so the tank swing leaves them above vss and within the 1.65 V gate rating} 700 400 0 0 0.2 0.2 {}
T {bit inverters drive the switch gates} 700 600 0 0 0.2 0.2 {}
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
N 820 150 820 180 {}
N 820 180 820 220 {}
N 820 220 820 280 {}
N 820 180 760 180 {}
N 760 180 760 210 {}
N 820 220 870 220 {}
N 980 150 980 180 {}
N 980 180 980 220 {}
N 980 220 980 280 {}
N 980 180 1040 180 {}
N 1040 180 1040 210 {}
N 980 220 930 220 {}
N 810 390 810 360 {}
N 810 420 820 420 {}
N 820 420 820 360 {}
N 820 360 810 360 {}
N 810 570 810 600 {}
N 810 540 820 540 {}
N 820 540 820 600 {}
N 820 600 810 600 {}
N 810 450 810 480 {}
N 810 480 810 510 {}
N 810 480 900 480 {}
N 900 480 900 260 {}
N 770 420 750 420 {}
N 750 420 750 480 {}
N 750 480 750 540 {}
N 750 540 770 540 {}
N 750 480 710 480 {}
N 1320 150 1320 180 {}
N 1320 180 1320 220 {}
N 1320 220 1320 280 {}
N 1320 180 1260 180 {}
N 1260 180 1260 210 {}
N 1320 220 1370 220 {}
N 1480 150 1480 180 {}
N 1480 180 1480 220 {}
N 1480 220 1480 280 {}
N 1480 180 1540 180 {}
N 1540 180 1540 210 {}
N 1480 220 1430 220 {}
N 1310 390 1310 360 {}
N 1310 420 1320 420 {}
N 1320 420 1320 360 {}
N 1320 360 1310 360 {}
N 1310 570 1310 600 {}
N 1310 540 1320 540 {}
N 1320 540 1320 600 {}
N 1320 600 1310 600 {}
N 1310 450 1310 480 {}
N 1310 480 1310 510 {}
N 1310 480 1400 480 {}
N 1400 480 1400 260 {}
N 1270 420 1250 420 {}
N 1250 420 1250 480 {}
N 1250 480 1250 540 {}
N 1250 540 1270 540 {}
N 1250 480 1210 480 {}
N 1820 150 1820 180 {}
N 1820 180 1820 220 {}
N 1820 220 1820 280 {}
N 1820 180 1760 180 {}
N 1760 180 1760 210 {}
N 1820 220 1870 220 {}
N 1980 150 1980 180 {}
N 1980 180 1980 220 {}
N 1980 220 1980 280 {}
N 1980 180 2040 180 {}
N 2040 180 2040 210 {}
N 1980 220 1930 220 {}
N 1810 390 1810 360 {}
N 1810 420 1820 420 {}
N 1820 420 1820 360 {}
N 1820 360 1810 360 {}
N 1810 570 1810 600 {}
N 1810 540 1820 540 {}
N 1820 540 1820 600 {}
N 1820 600 1810 600 {}
N 1810 450 1810 480 {}
N 1810 480 1810 510 {}
N 1810 480 1900 480 {}
N 1900 480 1900 260 {}
N 1770 420 1750 420 {}
N 1750 420 1750 480 {}
N 1750 480 1750 540 {}
N 1750 540 1770 540 {}
N 1750 480 1710 480 {}
N 2320 150 2320 180 {}
N 2320 180 2320 220 {}
N 2320 220 2320 280 {}
N 2320 180 2260 180 {}
N 2260 180 2260 210 {}
N 2320 220 2370 220 {}
N 2480 150 2480 180 {}
N 2480 180 2480 220 {}
N 2480 220 2480 280 {}
N 2480 180 2540 180 {}
N 2540 180 2540 210 {}
N 2480 220 2430 220 {}
N 2310 390 2310 360 {}
N 2310 420 2320 420 {}
N 2320 420 2320 360 {}
N 2320 360 2310 360 {}
N 2310 570 2310 600 {}
N 2310 540 2320 540 {}
N 2320 540 2320 600 {}
N 2320 600 2310 600 {}
N 2310 450 2310 480 {}
N 2310 480 2310 510 {}
N 2310 480 2400 480 {}
N 2400 480 2400 260 {}
N 2270 420 2250 420 {}
N 2250 420 2250 480 {}
N 2250 480 2250 540 {}
N 2250 540 2270 540 {}
N 2250 480 2210 480 {}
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
C {lab_pin.sym} 820 90 0 0 {name=l45 sig_type=std_logic lab=tp}
C {lab_pin.sym} 980 90 0 1 {name=l46 sig_type=std_logic lab=tn}
C {lab_wire.sym} 820 180 0 0 {name=l47 sig_type=std_logic lab=plate3p}
C {lab_pin.sym} 760 270 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 340 0 0 {name=l49 sig_type=std_logic lab=band3}
C {lab_wire.sym} 980 180 0 0 {name=l50 sig_type=std_logic lab=plate3n}
C {lab_pin.sym} 1040 270 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 340 0 1 {name=l52 sig_type=std_logic lab=band3}
C {lab_pin.sym} 900 220 1 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 810 360 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 810 600 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 480 0 0 {name=l56 sig_type=std_logic lab=on3}
C {lab_pin.sym} 710 480 0 0 {name=l57 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1320 90 0 0 {name=l58 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1480 90 0 1 {name=l59 sig_type=std_logic lab=tn}
C {lab_wire.sym} 1320 180 0 0 {name=l60 sig_type=std_logic lab=plate2p}
C {lab_pin.sym} 1260 270 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 340 0 0 {name=l62 sig_type=std_logic lab=band2}
C {lab_wire.sym} 1480 180 0 0 {name=l63 sig_type=std_logic lab=plate2n}
C {lab_pin.sym} 1540 270 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 340 0 1 {name=l65 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1400 220 1 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1310 360 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 600 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1400 480 0 0 {name=l69 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1210 480 0 0 {name=l70 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1820 90 0 0 {name=l71 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1980 90 0 1 {name=l72 sig_type=std_logic lab=tn}
C {lab_wire.sym} 1820 180 0 0 {name=l73 sig_type=std_logic lab=plate1p}
C {lab_pin.sym} 1760 270 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 340 0 0 {name=l75 sig_type=std_logic lab=band1}
C {lab_wire.sym} 1980 180 0 0 {name=l76 sig_type=std_logic lab=plate1n}
C {lab_pin.sym} 2040 270 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 340 0 1 {name=l78 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1900 220 1 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 360 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1810 600 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1900 480 0 0 {name=l82 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1710 480 0 0 {name=l83 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2320 90 0 0 {name=l84 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2480 90 0 1 {name=l85 sig_type=std_logic lab=tn}
C {lab_wire.sym} 2320 180 0 0 {name=l86 sig_type=std_logic lab=plate0p}
C {lab_pin.sym} 2260 270 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 340 0 0 {name=l88 sig_type=std_logic lab=band0}
C {lab_wire.sym} 2480 180 0 0 {name=l89 sig_type=std_logic lab=plate0n}
C {lab_pin.sym} 2540 270 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 340 0 1 {name=l91 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2400 220 1 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2310 360 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2310 600 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2400 480 0 0 {name=l95 sig_type=std_logic lab=on0}
C {lab_pin.sym} 2210 480 0 0 {name=l96 sig_type=std_logic lab=band0}
