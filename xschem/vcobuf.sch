v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator buffer into ct} -700 -560 0 0 0.5 0.5 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} -100 400 0 0 {name=p2 lab=inn}
C {iopin.sym} 520 -200 0 1 {name=p3 lab=ct}
C {iopin.sym} -700 700 0 0 {name=p4 lab=en}
C {iopin.sym} -700 500 0 0 {name=p5 lab=ib}
C {iopin.sym} -700 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 340 0 0 {name=p7 lab=vss}
N -100 -200 0 -200 {}
N 0 -350 0 -200 {}
N 0 -200 0 -50 {}
N 0 -350 30 -350 {}
N 0 -50 30 -50 {}
C {sg13g2_pr/cap_cmim.sym} 60 -350 1 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 -50 1 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {600 fF couplings} -60 -420 0 0 0.2 0.2 {}
N 90 -350 130 -350 {}
N 130 -350 180 -350 {}
C {lab_wire.sym} 130 -350 0 0 {name=l1 sig_type=std_logic lab=gp}
N 90 -50 130 -50 {}
N 130 -50 180 -50 {}
C {lab_wire.sym} 130 -50 0 0 {name=l2 sig_type=std_logic lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=M10 l=0.13u w=240u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -350 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {240 um PMOS pushes x while M8 is off. R5 makes its mean current equal to M8's, and x rests one Vsg below vdd, so both devices keep Vds above Vdsat} 240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=M8 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -20 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -50 0 1 {name=l6 sig_type=std_logic lab=vss}
T {80 um NMOS pulls x, source at vss, no tail. 53:1 from the ib diode, 2.0 to 3.4 mA at rest over the corners, 4 to 5 mA with the tank drive} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 -270 0 0 {name=R5 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 130 -350 130 -300 {}
N 130 -240 130 -200 {}
N 130 -200 220 -200 {}
C {lab_wire.sym} 130 -200 0 0 {name=l7 sig_type=std_logic lab=x}
T {2 kOhm self bias from x} -60 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 30 0 0 {name=R4 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 130 -50 130 0 {}
C {lab_pin.sym} 130 60 0 0 {name=l8 sig_type=std_logic lab=nb}
T {2 kOhm gate bias} 140 80 0 0 0.2 0.2 {}
N 220 -320 220 -200 {}
N 220 -200 220 -80 {}
N 220 -200 340 -200 {}
N 340 -200 370 -200 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 1 0 {name=C5 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {series MIM into ct, L match with the ct coil} 360 -260 0 0 0.2 0.2 {}
N 430 -200 480 -200 {}
N 480 -200 520 -200 {}
N 340 -200 340 -180 {}
C {capa.sym} 340 -150 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 -120 0 0 {name=l9 sig_type=std_logic lab=vss}
N 480 -200 480 -180 {}
C {capa.sym} 480 -150 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 -120 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wire estimates} 360 -90 0 0 0.2 0.2 {}
N -100 400 0 400 {}
N 0 250 0 400 {}
N 0 400 0 550 {}
N 0 250 30 250 {}
N 0 550 30 550 {}
C {sg13g2_pr/cap_cmim.sym} 60 250 1 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 550 1 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 90 250 120 250 {}
N 120 250 150 250 {}
N 150 250 180 250 {}
C {lab_wire.sym} 120 250 0 0 {name=l11 sig_type=std_logic lab=g1d}
N 90 550 110 550 {}
N 110 550 150 550 {}
N 150 550 180 550 {}
C {lab_wire.sym} 110 550 0 0 {name=l12 sig_type=std_logic lab=gpd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M11 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 280 0 1 {name=l15 sig_type=std_logic lab=vss}
T {dummy of M8, no current} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=M12 l=0.13u w=240u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 550 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 580 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {dummy of M10, no current} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 310 0 0 {name=R6 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 120 250 120 280 {}
C {lab_pin.sym} 120 340 0 0 {name=l19 sig_type=std_logic lab=nb}
C {sg13g2_pr/cap_cmim.sym} 150 190 0 0 {name=C9 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
N 150 220 150 250 {}
C {lab_pin.sym} 150 160 0 1 {name=l20 sig_type=std_logic lab=x}
T {C8 and C9 put the gate-drain charge of M10 and M8 on inn as well, so that x moves the tank only in common mode. Their sum is nulled on the stopped-divider pull at ss_hot, about 0.02 MHz per um2 of C8.} 180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 110 490 0 0 {name=R7 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 110 520 110 550 {}
C {lab_pin.sym} 110 460 0 0 {name=l21 sig_type=std_logic lab=x}
C {sg13g2_pr/cap_cmim.sym} 150 490 0 0 {name=C8 model=cap_cmim w=8.4e-6 l=8.4e-6 m=1 spiceprefix=X}
N 150 520 150 550 {}
C {lab_pin.sym} 150 460 0 1 {name=l22 sig_type=std_logic lab=x}
N -700 500 -600 500 {}
N -600 500 -540 500 {}
N -540 500 -500 500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 550 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -540 500 -540 520 {}
N -580 550 -600 550 {}
N -600 550 -600 500 {}
C {lab_pin.sym} -540 580 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 550 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ib diode, 50 uA, 1.5 um at the length of M8} -520 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -470 500 1 0 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate filter} -500 450 0 0 0.2 0.2 {}
N -440 500 -400 500 {}
N -400 500 -300 500 {}
N -400 500 -400 670 {}
C {lab_pin.sym} -300 500 0 1 {name=l25 sig_type=std_logic lab=nb}
N -700 700 -600 700 {}
N -600 650 -600 700 {}
N -600 700 -600 750 {}
N -600 650 -580 650 {}
N -600 750 -580 750 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 650 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 620 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 650 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 750 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 780 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 750 0 1 {name=l29 sig_type=std_logic lab=vss}
T {en inverter} -660 800 0 0 0.2 0.2 {}
N -540 680 -540 700 {}
N -540 700 -540 720 {}
C {lab_wire.sym} -540 700 0 0 {name=l30 sig_type=std_logic lab=enb}
N -540 700 -440 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 700 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 730 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 700 0 1 {name=l32 sig_type=std_logic lab=vss}
T {grounds nb when en = 0} -380 690 0 0 0.2 0.2 {}
