v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_startup, hand-written} 40 -420 0 0 0.5 0.5 {}
T {sense, one MP1 unit, so the kick
holds until D2 falls below PG} 440 -290 0 0 0.2 0.2 {}
T {kick, long L limits
the current into NG} 870 -290 0 0 0.2 0.2 {}
T {pull-down stack,
about 0.5 uA at tt} 440 -130 0 0 0.2 0.2 {}
N 40 -320 120 -320 {lab=VDD}
N 120 -320 320 -320 {lab=VDD}
N 320 -320 400 -320 {lab=VDD}
N 400 -320 760 -320 {lab=VDD}
N 760 -320 840 -320 {lab=VDD}
N 320 -320 320 -280 {lab=VDD}
N 320 -250 400 -250 {lab=VDD}
N 400 -250 400 -320 {lab=VDD}
N 760 -320 760 -280 {lab=VDD}
N 760 -250 840 -250 {lab=VDD}
N 840 -250 840 -320 {lab=VDD}
N 120 -320 120 -120 {lab=VDD}
N 120 -120 120 -20 {lab=VDD}
N 120 -20 120 80 {lab=VDD}
N 120 80 120 180 {lab=VDD}
N 120 -120 280 -120 {lab=VDD}
N 120 -20 280 -20 {lab=VDD}
N 120 80 280 80 {lab=VDD}
N 120 180 280 180 {lab=VDD}
N 200 -250 280 -250 {lab=PG}
N 320 -220 320 -190 {lab=KG}
N 320 -190 320 -150 {lab=KG}
N 320 -190 520 -190 {lab=KG}
N 520 -190 680 -190 {lab=KG}
N 680 -190 680 -250 {lab=KG}
N 680 -250 720 -250 {lab=KG}
N 760 -220 760 -120 {lab=NG}
N 760 -120 960 -120 {lab=NG}
N 320 -90 320 -50 {lab=PD1}
N 320 10 320 50 {lab=PD2}
N 320 110 320 150 {lab=PD3}
N 320 210 320 280 {lab=VSS}
N 320 -120 400 -120 {lab=VSS}
N 320 -20 400 -20 {lab=VSS}
N 320 80 400 80 {lab=VSS}
N 320 180 400 180 {lab=VSS}
N 400 -120 400 -20 {lab=VSS}
N 400 -20 400 80 {lab=VSS}
N 400 80 400 180 {lab=VSS}
N 400 180 400 280 {lab=VSS}
N 40 280 320 280 {lab=VSS}
N 320 280 400 280 {lab=VSS}
C {devices/iopin.sym} 40 -320 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 280 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 200 -250 0 1 {name=p3 lab=PG}
C {devices/iopin.sym} 960 -120 0 0 {name=p4 lab=NG}
C {devices/lab_wire.sym} 520 -190 0 0 {name=l1 sig_type=std_logic lab=KG}
C {devices/lab_wire.sym} 320 -70 0 0 {name=l2 sig_type=std_logic lab=PD1}
C {devices/lab_wire.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=PD2}
C {devices/lab_wire.sym} 320 130 0 0 {name=l4 sig_type=std_logic lab=PD3}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -250 0 0 {name=MK w=0.5u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=MS w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=MPD1 w=0.3u l=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -20 0 0 {name=MPD2 w=0.3u l=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=MPD3 w=0.3u l=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 180 0 0 {name=MPD4 w=0.3u l=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floor on PG: MDP mirrors a quarter of MP1
against MDN while PG is live; once PG falls
below about VTN, MRD and MR (8:1) pull NG
down, so the OTA stays inside its input range} 1080 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -250 0 0 {name=MDP w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -250 0 1 {name=l10 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l11 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -120 0 0 {name=MDN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -120 0 1 {name=l14 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l15 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -20 0 0 {name=MRD w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -20 0 1 {name=l18 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l19 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1280 10 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -20 0 0 {name=MR w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l22 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1440 -50 0 0 {name=l23 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1440 10 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -20 0 0 {name=l25 sig_type=std_logic lab=VSS}
