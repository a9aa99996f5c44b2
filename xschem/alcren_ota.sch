v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_ota, hand-written} 40 -500 0 0 0.5 0.5 {}
T {tail, three MP1 units so the OTA
outruns the Miller current at start-up} 730 -355 0 0 0.2 0.2 {}
T {weak inversion,
own well at CS} 430 -220 0 0 0.2 0.2 {}
T {same as MPA} 935 -145 0 0 0.2 0.2 {}
T {end dummies of the pair, tied off} 40 -300 0 0 0.2 0.2 {}
T {mirror load} 420 100 0 0 0.2 0.2 {}
T {same as MNA} 1020 100 0 0 0.2 0.2 {}
T {Miller, 0.15 pF (10x10 um): every fF from D2
to NG costs VREF on a supply fall; 10x10 leaves
5 mV of brown-out trip and 5 deg at ss_cold} 440 10 0 0 0.2 0.2 {}
N 40 -400 620 -400 {lab=VDD}
N 620 -400 700 -400 {lab=VDD}
N 620 -400 620 -360 {lab=VDD}
N 620 -330 700 -330 {lab=VDD}
N 700 -330 700 -400 {lab=VDD}
N 40 -330 580 -330 {lab=BIAS}
N 620 -300 620 -260 {lab=CS}
N 120 -260 160 -260 {lab=CS}
N 160 -260 220 -260 {lab=CS}
N 220 -260 320 -260 {lab=CS}
N 320 -260 400 -260 {lab=CS}
N 400 -260 620 -260 {lab=CS}
N 620 -260 760 -260 {lab=CS}
N 760 -260 920 -260 {lab=CS}
N 920 -260 1000 -260 {lab=CS}
N 1000 -260 1080 -260 {lab=CS}
N 1080 -260 1120 -260 {lab=CS}
N 1120 -260 1180 -260 {lab=CS}
N 120 -200 120 -260 {lab=CS}
N 160 -230 160 -260 {lab=CS}
N 160 -200 220 -200 {lab=CS}
N 220 -200 220 -260 {lab=CS}
N 160 -170 160 -150 {lab=CS}
N 160 -150 220 -150 {lab=CS}
N 220 -150 220 -200 {lab=CS}
N 320 -260 320 -230 {lab=CS}
N 320 -200 400 -200 {lab=CS}
N 400 -200 400 -260 {lab=CS}
N 920 -260 920 -230 {lab=CS}
N 920 -200 1000 -200 {lab=CS}
N 1000 -200 1000 -260 {lab=CS}
N 1080 -200 1080 -260 {lab=CS}
N 1120 -230 1120 -260 {lab=CS}
N 1120 -200 1180 -200 {lab=CS}
N 1180 -200 1180 -260 {lab=CS}
N 1120 -170 1120 -150 {lab=CS}
N 1120 -150 1180 -150 {lab=CS}
N 1180 -150 1180 -200 {lab=CS}
N 40 -110 260 -110 {lab=INP}
N 260 -110 260 -200 {lab=INP}
N 260 -200 280 -200 {lab=INP}
N 40 -70 440 -70 {lab=INN}
N 440 -70 840 -70 {lab=INN}
N 440 -10 920 -10 {lab=OUT}
N 840 -70 840 -200 {lab=INN}
N 840 -200 880 -200 {lab=INN}
N 920 -170 920 -10 {lab=OUT}
N 920 -10 920 50 {lab=OUT}
N 920 -10 1260 -10 {lab=OUT}
N 320 -170 320 20 {lab=XA}
N 320 20 320 50 {lab=XA}
N 320 20 400 20 {lab=XA}
N 400 20 400 80 {lab=XA}
N 360 80 400 80 {lab=XA}
N 400 80 640 80 {lab=XA}
N 640 80 880 80 {lab=XA}
N 320 80 240 80 {lab=VSS}
N 240 80 240 180 {lab=VSS}
N 320 110 320 180 {lab=VSS}
N 920 80 1000 80 {lab=VSS}
N 1000 80 1000 180 {lab=VSS}
N 920 110 920 180 {lab=VSS}
N 40 180 240 180 {lab=VSS}
N 240 180 320 180 {lab=VSS}
N 320 180 920 180 {lab=VSS}
N 920 180 1000 180 {lab=VSS}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 180 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -110 0 1 {name=p3 lab=INP}
C {devices/iopin.sym} 40 -70 0 1 {name=p4 lab=INN}
C {devices/iopin.sym} 40 -330 0 1 {name=p5 lab=BIAS}
C {devices/iopin.sym} 1260 -10 0 0 {name=p6 lab=OUT}
C {devices/lab_wire.sym} 760 -260 0 0 {name=l1 sig_type=std_logic lab=CS}
C {devices/lab_wire.sym} 640 80 0 0 {name=l2 sig_type=std_logic lab=XA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -330 0 0 {name=MPT w=12u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPA w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MPB w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 80 0 1 {name=MNA w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 80 0 0 {name=MNB w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -200 0 0 {name=MDUM1 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MDUM2 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 -40 2 1 {name=CC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
