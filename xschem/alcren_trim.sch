v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_trim, typed out by scripts/schematics.tcl} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=TRIM0}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=TRIM1}
C {devices/iopin.sym} 0 -140 0 0 {name=p4 lab=TRIM2}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=TRIM3}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=TRIM4}
C {devices/iopin.sym} 0 -80 0 0 {name=p7 lab=S0}
C {devices/iopin.sym} 0 -60 0 0 {name=p8 lab=S1}
C {devices/iopin.sym} 0 -40 0 0 {name=p9 lab=S2}
C {devices/iopin.sym} 0 -20 0 0 {name=p10 lab=S3}
C {devices/iopin.sym} 0 0 0 0 {name=p11 lab=S4}
C {devices/iopin.sym} 0 20 0 0 {name=p12 lab=S5}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MSW0 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {W/L 44, Ron under 0.1 unit at ss 125 C 2.4 V} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 0 0 0 {name=MSW1 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l17 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 630 0 0 0 {name=l18 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 670 30 0 0 {name=l19 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 670 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MSW2 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l21 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l22 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l23 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 0 0 0 {name=MSW3 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l25 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l26 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1570 30 0 0 {name=l27 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MSW4 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l29 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 220 190 0 0 {name=l31 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
