v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_startup, typed out by scripts/schematics.tcl} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} 0 -140 0 0 {name=p4 lab=NG}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MK w=0.5u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {kick, long L limits the current into NG} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 0 0 0 {name=MS w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 30 0 0 {name=l9 sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 630 0 0 0 {name=l10 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {sense, twice MP1 so it beats the pull-down at every corner} 710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MPD1 w=0.3u l=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l13 sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l15 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {pull-down stack, about 0.5 uA at tt} 1160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 0 0 0 {name=MPD2 w=0.3u l=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l17 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1570 30 0 0 {name=l19 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MPD3 w=0.3u l=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l21 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 180 160 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 190 0 0 {name=l23 sig_type=std_logic lab=PD3}
C {devices/lab_pin.sym} 220 160 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 160 0 0 {name=MPD4 w=0.3u l=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 130 0 0 {name=l25 sig_type=std_logic lab=PD3}
C {devices/lab_pin.sym} 630 160 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 190 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 160 0 0 {name=l28 sig_type=std_logic lab=VSS}
