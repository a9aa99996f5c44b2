v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_core, typed out by scripts/schematics.tcl} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=NG}
C {devices/iopin.sym} 0 -140 0 0 {name=p4 lab=PG}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=D2}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP1 w=4u l=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {strong inversion, mirror matching, halves placed ABBA with MP2} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 0 0 0 {name=MP2 w=4u l=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 30 0 0 {name=l10 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 630 0 0 0 {name=l11 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {same as MP1} 710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MN1 w=40u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l14 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l15 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {unit, 40 um2, IC near 0.3, eight 5 um fingers} 1160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 0 0 0 {name=MN2_1 w=40u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l18 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l19 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1570 30 0 0 {name=l20 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {eight units, never m=} 1610 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MN2_2 w=40u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l22 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 180 160 0 0 {name=l23 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 190 0 0 {name=l24 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 220 160 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 160 0 0 {name=MN2_3 w=40u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 130 0 0 {name=l26 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 630 160 0 0 {name=l27 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 670 190 0 0 {name=l28 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 670 160 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 160 0 0 {name=MN2_4 w=40u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l30 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l31 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l32 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 160 0 0 {name=MN2_5 w=40u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 130 0 0 {name=l34 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1530 160 0 0 {name=l35 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1570 190 0 0 {name=l36 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1570 160 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MN2_6 w=40u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l38 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 180 320 0 0 {name=l39 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 350 0 0 {name=l40 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 220 320 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 320 0 0 {name=MN2_7 w=40u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 290 0 0 {name=l42 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 630 320 0 0 {name=l43 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 670 350 0 0 {name=l44 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 670 320 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 320 0 0 {name=MN2_8 w=40u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l46 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l47 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l48 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1550 320 0 0 {name=RRS1 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 290 0 0 {name=l50 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1550 350 0 0 {name=l51 sig_type=std_logic lab=RS_1}
T {RS, twelve string units} 1610 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RRS2 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 450 0 0 {name=l52 sig_type=std_logic lab=RS_1}
C {devices/lab_pin.sym} 200 510 0 0 {name=l53 sig_type=std_logic lab=RS_2}
C {sg13g2_pr/rppd.sym} 650 480 0 0 {name=RRS3 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 450 0 0 {name=l54 sig_type=std_logic lab=RS_2}
C {devices/lab_pin.sym} 650 510 0 0 {name=l55 sig_type=std_logic lab=RS_3}
C {sg13g2_pr/rppd.sym} 1100 480 0 0 {name=RRS4 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l56 sig_type=std_logic lab=RS_3}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l57 sig_type=std_logic lab=RS_4}
C {sg13g2_pr/rppd.sym} 1550 480 0 0 {name=RRS5 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 450 0 0 {name=l58 sig_type=std_logic lab=RS_4}
C {devices/lab_pin.sym} 1550 510 0 0 {name=l59 sig_type=std_logic lab=RS_5}
C {sg13g2_pr/rppd.sym} 200 640 0 0 {name=RRS6 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l60 sig_type=std_logic lab=RS_5}
C {devices/lab_pin.sym} 200 670 0 0 {name=l61 sig_type=std_logic lab=RS_6}
C {sg13g2_pr/rppd.sym} 650 640 0 0 {name=RRS7 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 610 0 0 {name=l62 sig_type=std_logic lab=RS_6}
C {devices/lab_pin.sym} 650 670 0 0 {name=l63 sig_type=std_logic lab=RS_7}
C {sg13g2_pr/rppd.sym} 1100 640 0 0 {name=RRS8 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 610 0 0 {name=l64 sig_type=std_logic lab=RS_7}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l65 sig_type=std_logic lab=RS_8}
C {sg13g2_pr/rppd.sym} 1550 640 0 0 {name=RRS9 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 610 0 0 {name=l66 sig_type=std_logic lab=RS_8}
C {devices/lab_pin.sym} 1550 670 0 0 {name=l67 sig_type=std_logic lab=RS_9}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RRS10 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l68 sig_type=std_logic lab=RS_9}
C {devices/lab_pin.sym} 200 830 0 0 {name=l69 sig_type=std_logic lab=RS_10}
C {sg13g2_pr/rppd.sym} 650 800 0 0 {name=RRS11 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 770 0 0 {name=l70 sig_type=std_logic lab=RS_10}
C {devices/lab_pin.sym} 650 830 0 0 {name=l71 sig_type=std_logic lab=RS_11}
C {sg13g2_pr/rppd.sym} 1100 800 0 0 {name=RRS12 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l72 sig_type=std_logic lab=RS_11}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 800 0 0 {name=MDUM w=40u l=1u ng=8 m=16 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 770 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1530 800 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1570 830 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1570 800 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {dummy ring, tied off} 1610 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 960 0 0 {name=MPDUM w=2u l=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 990 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 960 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 930 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 960 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {PMOS end dummies, tied off} 260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 960 0 0 {name=RDUM1 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 930 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 650 990 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {RS end dummies, tied off} 710 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 960 0 0 {name=RDUM2 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 990 0 0 {name=l85 sig_type=std_logic lab=VSS}
