v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_ota, typed out by scripts/schematics.tcl} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} 0 -140 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=BIAS}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPT w=12u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {tail, three MP1 units so the OTA outruns the Miller current at start-up} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 0 0 0 {name=MPA w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 30 0 0 {name=l11 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 630 0 0 0 {name=l12 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l13 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 670 0 0 0 {name=l14 sig_type=std_logic lab=CS}
T {weak inversion, own well at CS} 710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MPB w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l17 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 sig_type=std_logic lab=CS}
T {same as MPA} 1160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 0 0 0 {name=MNA w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l19 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l20 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1570 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {mirror load} 1610 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MNB w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 160 0 0 {name=l24 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 220 190 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 160 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {same as MNA} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 160 0 0 {name=MDUM1 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 190 0 0 {name=l27 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 630 160 0 0 {name=l28 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 670 130 0 0 {name=l29 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 670 160 0 0 {name=l30 sig_type=std_logic lab=CS}
T {end dummies of the pair, tied off} 710 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 160 0 0 {name=MDUM2 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l31 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l32 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l33 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l34 sig_type=std_logic lab=CS}
C {sg13g2_pr/cap_cmim.sym} 1550 160 0 0 {name=CC1 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 130 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1550 190 0 0 {name=l36 sig_type=std_logic lab=INN}
T {Miller, 2 pF in four units, chosen by the stability bench} 1610 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=CC2 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 290 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 200 350 0 0 {name=l38 sig_type=std_logic lab=INN}
C {sg13g2_pr/cap_cmim.sym} 650 320 0 0 {name=CC3 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 290 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 650 350 0 0 {name=l40 sig_type=std_logic lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1100 320 0 0 {name=CC4 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l42 sig_type=std_logic lab=INN}
