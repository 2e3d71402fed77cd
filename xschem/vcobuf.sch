v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator buffer into ct} -820 -470 0 0 0.5 0.5 {}
C {iopin.sym} -820 0 0 1 {name=p1 lab=inp}
C {iopin.sym} 820 0 0 0 {name=p2 lab=inn}
C {iopin.sym} 280 320 0 0 {name=p3 lab=ct}
C {iopin.sym} -820 790 0 1 {name=p4 lab=en}
C {iopin.sym} -820 450 0 1 {name=p5 lab=ib}
C {iopin.sym} -820 -380 0 1 {name=p6 lab=vdd}
C {iopin.sym} -820 -340 0 1 {name=p7 lab=vss}
N -820 0 -750 0 {lab=inp}
N -750 -100 -750 0 {lab=inp}
N -750 0 -750 100 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} -720 -100 1 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -720 100 1 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {600 fF couplings} -790 -220 0 0 0.2 0.2 {}
N -690 -100 -380 -100 {lab=gp}
N -380 -100 -240 -100 {lab=gp}
C {lab_wire.sym} -600 -100 0 0 {name=l1 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} -380 -40 0 0 {name=R5 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -380 -100 -380 -70 {lab=gp}
N -380 -10 -380 0 {lab=x}
T {2 kOhm self bias from x} -560 -50 0 0 0.2 0.2 {}
N -690 100 -380 100 {lab=g1}
N -380 100 -240 100 {lab=g1}
C {lab_wire.sym} -600 100 0 0 {name=l2 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} -380 160 0 0 {name=R4 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -380 100 -380 130 {lab=g1}
N -380 190 -380 210 {lab=nb}
C {lab_pin.sym} -380 210 3 0 {name=l8 sig_type=std_logic lab=nb}
T {2 kOhm gate bias} -560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -100 0 0 {name=M10 l=0.13u w=240u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -100 -190 -100 {lab=vdd}
N -190 -130 -190 -100 {lab=vdd}
N -200 -130 -190 -130 {lab=vdd}
N -200 -150 -200 -130 {lab=vdd}
C {lab_pin.sym} -200 -150 1 0 {name=l3 sig_type=std_logic lab=vdd}
T {240 um PMOS pushes x while M8 is off. R5 makes its
mean current equal to M8's, and x rests one Vsg below
vdd, so both devices keep Vds above Vdsat} -600 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 100 0 0 {name=M8 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 100 -190 100 {lab=vss}
N -190 100 -190 130 {lab=vss}
N -200 130 -190 130 {lab=vss}
N -200 130 -200 150 {lab=vss}
C {lab_pin.sym} -200 150 3 0 {name=l5 sig_type=std_logic lab=vss}
T {80 um NMOS pulls x, source at vss, no tail. 53:1 from
the ib diode, 2.0 to 3.4 mA at rest over the corners,
4 to 5 mA with the tank drive} -330 230 0 0 0.2 0.2 {}
N -200 -70 -200 0 {lab=x}
N -200 0 -200 70 {lab=x}
N -380 0 -200 0 {lab=x}
N -200 0 0 0 {lab=x}
N 0 0 380 0 {lab=x}
N 380 0 540 0 {lab=x}
C {lab_wire.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=x}
N 0 0 0 320 {lab=x}
N 0 320 50 320 {lab=x}
C {sg13g2_pr/cap_cmim.sym} 80 320 1 0 {name=C5 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {series MIM into ct, L match with the ct coil} 100 260 0 0 0.2 0.2 {}
N 110 320 180 320 {lab=ct}
N 180 320 280 320 {lab=ct}
C {capa.sym} 0 350 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 380 3 0 {name=l9 sig_type=std_logic lab=vss}
C {capa.sym} 180 350 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 180 380 3 0 {name=l10 sig_type=std_logic lab=vss}
T {wire estimates} -140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -100 0 1 {name=M12 l=0.13u w=240u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 190 -100 200 -100 {lab=vdd}
N 190 -70 200 -70 {lab=vdd}
N 190 -100 190 -70 {lab=vdd}
N 190 -130 190 -100 {lab=vdd}
N 190 -130 200 -130 {lab=vdd}
N 200 -150 200 -130 {lab=vdd}
C {lab_pin.sym} 200 -150 1 0 {name=l16 sig_type=std_logic lab=vdd}
T {dummy of M10, no current} 40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 1 {name=M11 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 190 100 200 100 {lab=vss}
N 190 70 200 70 {lab=vss}
N 190 70 190 100 {lab=vss}
N 190 100 190 130 {lab=vss}
N 190 130 200 130 {lab=vss}
N 200 130 200 150 {lab=vss}
C {lab_pin.sym} 200 150 3 0 {name=l13 sig_type=std_logic lab=vss}
T {dummy of M8, no current} 40 170 0 0 0.2 0.2 {}
N 820 0 750 0 {lab=inn}
N 750 -100 750 0 {lab=inn}
N 750 0 750 100 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 720 -100 3 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 100 3 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 240 -100 380 -100 {lab=gpd}
N 380 -100 540 -100 {lab=gpd}
N 540 -100 690 -100 {lab=gpd}
C {lab_wire.sym} 640 -100 0 0 {name=l12 sig_type=std_logic lab=gpd}
N 240 100 380 100 {lab=g1d}
N 380 100 540 100 {lab=g1d}
N 540 100 690 100 {lab=g1d}
C {lab_wire.sym} 640 100 0 0 {name=l11 sig_type=std_logic lab=g1d}
C {sg13g2_pr/rppd.sym} 380 -40 2 1 {name=R7 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 380 -100 380 -70 {lab=gpd}
N 380 -10 380 0 {lab=x}
C {sg13g2_pr/cap_cmim.sym} 540 -50 2 1 {name=C8 model=cap_cmim w=8.4e-6 l=8.4e-6 m=1 spiceprefix=X}
N 540 -100 540 -80 {lab=gpd}
N 540 -20 540 0 {lab=x}
C {sg13g2_pr/rppd.sym} 380 160 0 0 {name=R6 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 380 100 380 130 {lab=g1d}
N 380 190 380 210 {lab=nb}
C {lab_pin.sym} 380 210 3 0 {name=l19 sig_type=std_logic lab=nb}
C {sg13g2_pr/cap_cmim.sym} 540 50 0 0 {name=C9 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
N 540 0 540 20 {lab=x}
N 540 80 540 100 {lab=g1d}
T {C8 and C9 put the gate-drain charge of M10 and M8 on inn as well,
so that x moves the tank only in common mode. Their sum is nulled
on the stopped-divider pull at ss_hot, about 0.02 MHz per um2 of C8.} 280 -330 0 0 0.2 0.2 {}
N -820 450 -740 450 {lab=ib}
N -740 450 -680 450 {lab=ib}
N -680 450 -550 450 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 520 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -680 450 -680 490 {lab=ib}
N -740 450 -740 520 {lab=ib}
N -740 520 -720 520 {lab=ib}
N -680 520 -670 520 {lab=vss}
N -670 520 -670 550 {lab=vss}
N -680 550 -670 550 {lab=vss}
N -680 550 -680 570 {lab=vss}
C {lab_pin.sym} -680 570 3 0 {name=l23 sig_type=std_logic lab=vss}
T {ib diode, 50 uA, 1.5 um at the length of M8} -820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -520 450 1 0 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate filter} -550 400 0 0 0.2 0.2 {}
N -490 450 -440 450 {lab=nb}
N -440 450 -380 450 {lab=nb}
N -440 450 -440 760 {lab=nb}
C {lab_pin.sym} -380 450 0 1 {name=l25 sig_type=std_logic lab=nb}
N -820 790 -760 790 {lab=en}
N -760 740 -760 790 {lab=en}
N -760 790 -760 840 {lab=en}
N -760 740 -720 740 {lab=en}
N -760 840 -720 840 {lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 740 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -680 740 -670 740 {lab=vdd}
N -670 710 -670 740 {lab=vdd}
N -680 710 -670 710 {lab=vdd}
N -680 690 -680 710 {lab=vdd}
C {lab_pin.sym} -680 690 1 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 840 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -680 840 -670 840 {lab=vss}
N -670 840 -670 870 {lab=vss}
N -680 870 -670 870 {lab=vss}
N -680 870 -680 890 {lab=vss}
C {lab_pin.sym} -680 890 3 0 {name=l28 sig_type=std_logic lab=vss}
T {en inverter} -820 920 0 0 0.2 0.2 {}
N -680 770 -680 790 {lab=enb}
N -680 790 -680 810 {lab=enb}
N -680 790 -480 790 {lab=enb}
C {lab_wire.sym} -560 790 0 0 {name=l30 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 790 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -440 790 -430 790 {lab=vss}
N -430 790 -430 820 {lab=vss}
N -440 820 -430 820 {lab=vss}
N -440 820 -440 840 {lab=vss}
C {lab_pin.sym} -440 840 3 0 {name=l31 sig_type=std_logic lab=vss}
T {grounds nb when en = 0} -470 890 0 0 0.2 0.2 {}
