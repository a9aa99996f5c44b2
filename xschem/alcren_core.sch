v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_core, hand-written} 40 -420 0 0 0.5 0.5 {}
T {strong inversion, mirror matching,
halves placed ABBA with MP2} 40 -215 0 0 0.2 0.2 {}
T {same as MP1} 480 -145 0 0 0.2 0.2 {}
T {PMOS end dummies, tied off} 760 -280 0 0 0.2 0.2 {}
T {unit, 60 um2 against offset,
IC near 0.5, eight 5 um fingers} 295 -125 0 0 0.2 0.2 {}
T {eight units, never m=} 640 -125 0 0 0.2 0.2 {}
T {gate RC, 53 kOhm in two halves with
MN2's gates: slows MN2's direct path to D2
below the PG pole, so 0.15 pF of Miller holds;
shorter than 57 kOhm for the margin the
supply filter takes; 45 kOhm cycles
at power-up at ss, 125 C, 2.4 V} 330 130 0 0 0.2 0.2 {}
T {RS, ten string units, sets the current} 1060 160 0 0 0.2 0.2 {}
T {RS end dummies, tied off} 1820 160 0 0 0.2 0.2 {}
T {dummy ring, tied off} 1900 -125 0 0 0.2 0.2 {}
N 40 -320 200 -320 {lab=VDD}
N 200 -320 280 -320 {lab=VDD}
N 280 -320 460 -320 {lab=VDD}
N 460 -320 540 -320 {lab=VDD}
N 540 -320 620 -320 {lab=VDD}
N 620 -320 660 -320 {lab=VDD}
N 660 -320 740 -320 {lab=VDD}
N 280 -320 280 -280 {lab=VDD}
N 280 -250 200 -250 {lab=VDD}
N 200 -250 200 -320 {lab=VDD}
N 460 -320 460 -280 {lab=VDD}
N 460 -250 540 -250 {lab=VDD}
N 540 -250 540 -320 {lab=VDD}
N 660 -320 660 -280 {lab=VDD}
N 620 -250 620 -320 {lab=VDD}
N 660 -220 660 -200 {lab=VDD}
N 660 -200 740 -200 {lab=VDD}
N 740 -200 740 -250 {lab=VDD}
N 660 -250 740 -250 {lab=VDD}
N 740 -250 740 -320 {lab=VDD}
N 320 -250 370 -250 {lab=PG}
N 370 -250 420 -250 {lab=PG}
N 280 -220 280 -170 {lab=PG}
N 280 -170 370 -170 {lab=PG}
N 370 -170 370 -250 {lab=PG}
N 280 -170 280 -30 {lab=PG}
N 370 -170 2180 -170 {lab=PG}
N 460 -220 460 -80 {lab=D2}
N 460 -80 660 -80 {lab=D2}
N 660 -80 820 -80 {lab=D2}
N 820 -80 980 -80 {lab=D2}
N 980 -80 1140 -80 {lab=D2}
N 1140 -80 1300 -80 {lab=D2}
N 1300 -80 1460 -80 {lab=D2}
N 1460 -80 1620 -80 {lab=D2}
N 1620 -80 1780 -80 {lab=D2}
N 1780 -80 2180 -80 {lab=D2}
N 660 -80 660 -30 {lab=D2}
N 820 -80 820 -30 {lab=D2}
N 980 -80 980 -30 {lab=D2}
N 1140 -80 1140 -30 {lab=D2}
N 1300 -80 1300 -30 {lab=D2}
N 1460 -80 1460 -30 {lab=D2}
N 1620 -80 1620 -30 {lab=D2}
N 1780 -80 1780 -30 {lab=D2}
N 40 0 200 0 {lab=NG}
N 200 0 240 0 {lab=NG}
N 200 0 200 110 {lab=NG}
N 200 110 380 110 {lab=NG}
N 440 110 470 110 {lab=NGM}
N 530 110 620 110 {lab=NGF}
N 620 110 780 110 {lab=NGF}
N 780 110 940 110 {lab=NGF}
N 940 110 1100 110 {lab=NGF}
N 1100 110 1260 110 {lab=NGF}
N 1260 110 1420 110 {lab=NGF}
N 1420 110 1580 110 {lab=NGF}
N 1580 110 1740 110 {lab=NGF}
N 620 0 620 110 {lab=NGF}
N 780 0 780 110 {lab=NGF}
N 940 0 940 110 {lab=NGF}
N 1100 0 1100 110 {lab=NGF}
N 1260 0 1260 110 {lab=NGF}
N 1420 0 1420 110 {lab=NGF}
N 1580 0 1580 110 {lab=NGF}
N 1740 0 1740 110 {lab=NGF}
N 660 30 660 60 {lab=SR}
N 820 30 820 60 {lab=SR}
N 980 30 980 60 {lab=SR}
N 1140 30 1140 60 {lab=SR}
N 1300 30 1300 60 {lab=SR}
N 1460 30 1460 60 {lab=SR}
N 1620 30 1620 60 {lab=SR}
N 1780 30 1780 60 {lab=SR}
N 660 60 820 60 {lab=SR}
N 820 60 980 60 {lab=SR}
N 980 60 1140 60 {lab=SR}
N 1140 60 1300 60 {lab=SR}
N 1300 60 1460 60 {lab=SR}
N 1460 60 1620 60 {lab=SR}
N 1620 60 1780 60 {lab=SR}
N 1780 60 1780 140 {lab=SR}
N 1780 140 1780 220 {lab=SR}
N 1720 220 1680 220 {lab=RS_1}
N 1620 220 1580 220 {lab=RS_2}
N 1520 220 1480 220 {lab=RS_3}
N 1420 220 1380 220 {lab=RS_4}
N 1320 220 1280 220 {lab=RS_5}
N 1220 220 1180 220 {lab=RS_6}
N 1120 220 1080 220 {lab=RS_7}
N 1020 220 980 220 {lab=RS_8}
N 920 220 880 220 {lab=RS_9}
N 820 220 620 220 {lab=VSS}
N 620 220 620 400 {lab=VSS}
N 660 0 720 0 {lab=VSS}
N 820 0 880 0 {lab=VSS}
N 980 0 1040 0 {lab=VSS}
N 1140 0 1200 0 {lab=VSS}
N 1300 0 1360 0 {lab=VSS}
N 1460 0 1520 0 {lab=VSS}
N 1620 0 1680 0 {lab=VSS}
N 1780 0 1840 0 {lab=VSS}
N 280 0 340 0 {lab=VSS}
N 340 0 340 60 {lab=VSS}
N 280 30 280 60 {lab=VSS}
N 280 60 340 60 {lab=VSS}
N 280 60 280 400 {lab=VSS}
N 490 220 490 400 {lab=VSS}
N 550 220 550 400 {lab=VSS}
N 1850 220 1850 400 {lab=VSS}
N 1910 220 1910 400 {lab=VSS}
N 1980 0 1980 400 {lab=VSS}
N 2020 30 2020 400 {lab=VSS}
N 2020 -30 2020 -50 {lab=VSS}
N 2020 -50 2080 -50 {lab=VSS}
N 2080 -50 2080 0 {lab=VSS}
N 2020 0 2080 0 {lab=VSS}
N 2080 0 2080 400 {lab=VSS}
N 40 400 280 400 {lab=VSS}
N 280 400 490 400 {lab=VSS}
N 490 400 550 400 {lab=VSS}
N 550 400 620 400 {lab=VSS}
N 620 400 1850 400 {lab=VSS}
N 1850 400 1910 400 {lab=VSS}
N 1910 400 1980 400 {lab=VSS}
N 1980 400 2020 400 {lab=VSS}
N 2020 400 2080 400 {lab=VSS}
C {devices/iopin.sym} 40 -320 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 400 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 0 0 1 {name=p3 lab=NG}
C {devices/iopin.sym} 2180 -170 0 0 {name=p4 lab=PG}
C {devices/iopin.sym} 2180 -80 0 0 {name=p5 lab=D2}
C {devices/lab_wire.sym} 1780 140 0 0 {name=l1 sig_type=std_logic lab=SR}
C {devices/lab_wire.sym} 1720 220 0 0 {name=l2 sig_type=std_logic lab=RS_1}
C {devices/lab_wire.sym} 1620 220 0 0 {name=l3 sig_type=std_logic lab=RS_2}
C {devices/lab_wire.sym} 1520 220 0 0 {name=l4 sig_type=std_logic lab=RS_3}
C {devices/lab_wire.sym} 1420 220 0 0 {name=l5 sig_type=std_logic lab=RS_4}
C {devices/lab_wire.sym} 1320 220 0 0 {name=l6 sig_type=std_logic lab=RS_5}
C {devices/lab_wire.sym} 1220 220 0 0 {name=l7 sig_type=std_logic lab=RS_6}
C {devices/lab_wire.sym} 1120 220 0 0 {name=l8 sig_type=std_logic lab=RS_7}
C {devices/lab_wire.sym} 1020 220 0 0 {name=l9 sig_type=std_logic lab=RS_8}
C {devices/lab_wire.sym} 920 220 0 0 {name=l10 sig_type=std_logic lab=RS_9}
C {devices/lab_pin.sym} 720 0 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 0 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 0 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 0 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 0 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 1 {name=MP1 w=4u l=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -250 0 0 {name=MP2 w=4u l=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN1 w=40u l=1.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MN2_1 w=40u l=1.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2_2 w=40u l=1.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN2_3 w=40u l=1.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MN2_4 w=40u l=1.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MN2_5 w=40u l=1.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MN2_6 w=40u l=1.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN2_7 w=40u l=1.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=MN2_8 w=40u l=1.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 410 110 1 0 {name=RG1 w=0.5u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 110 1 0 {name=RG2 w=0.5u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 455 110 0 0 {name=lngm sig_type=std_logic lab=NGM}
C {devices/lab_wire.sym} 575 110 0 0 {name=lngf sig_type=std_logic lab=NGF}
C {sg13g2_pr/rppd.sym} 1750 220 1 0 {name=RRS1 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 220 1 0 {name=RRS2 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1550 220 1 0 {name=RRS3 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 220 1 0 {name=RRS4 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1350 220 1 0 {name=RRS5 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1250 220 1 0 {name=RRS6 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1150 220 1 0 {name=RRS7 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1050 220 1 0 {name=RRS8 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 950 220 1 0 {name=RRS9 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 850 220 1 0 {name=RRS10 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MDUM w=40u l=1.5u ng=8 m=16 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -250 0 0 {name=MPDUM w=2u l=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1880 220 1 0 {name=RDUM1 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 220 1 0 {name=RDUM2 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
