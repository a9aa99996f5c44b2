v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_trim, hand-written} 40 -380 0 0 0.5 0.5 {}
T {W/L 44, Ron under 0.1 unit
at ss 125 C 2.4 V} 440 180 0 0 0.2 0.2 {}
N 40 -200 280 -200 {lab=TRIM4}
N 40 -100 280 -100 {lab=TRIM3}
N 40 0 280 0 {lab=TRIM2}
N 40 100 280 100 {lab=TRIM1}
N 40 200 280 200 {lab=TRIM0}
N 320 -250 320 -230 {lab=S5}
N 320 -250 640 -250 {lab=S5}
N 320 -170 320 -150 {lab=S4}
N 320 -150 320 -130 {lab=S4}
N 320 -150 640 -150 {lab=S4}
N 320 -70 320 -50 {lab=S3}
N 320 -50 320 -30 {lab=S3}
N 320 -50 640 -50 {lab=S3}
N 320 30 320 50 {lab=S2}
N 320 50 320 70 {lab=S2}
N 320 50 640 50 {lab=S2}
N 320 130 320 150 {lab=S1}
N 320 150 320 170 {lab=S1}
N 320 150 640 150 {lab=S1}
N 320 230 320 250 {lab=S0}
N 320 250 640 250 {lab=S0}
N 320 -200 420 -200 {lab=VSS}
N 320 -100 420 -100 {lab=VSS}
N 320 0 420 0 {lab=VSS}
N 320 100 420 100 {lab=VSS}
N 320 200 420 200 {lab=VSS}
N 420 -200 420 -100 {lab=VSS}
N 420 -100 420 0 {lab=VSS}
N 420 0 420 100 {lab=VSS}
N 420 100 420 200 {lab=VSS}
N 420 200 420 320 {lab=VSS}
N 40 320 420 320 {lab=VSS}
C {devices/iopin.sym} 40 320 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} 40 200 0 1 {name=p2 lab=TRIM0}
C {devices/iopin.sym} 40 100 0 1 {name=p3 lab=TRIM1}
C {devices/iopin.sym} 40 0 0 1 {name=p4 lab=TRIM2}
C {devices/iopin.sym} 40 -100 0 1 {name=p5 lab=TRIM3}
C {devices/iopin.sym} 40 -200 0 1 {name=p6 lab=TRIM4}
C {devices/iopin.sym} 640 250 0 0 {name=p7 lab=S0}
C {devices/iopin.sym} 640 150 0 0 {name=p8 lab=S1}
C {devices/iopin.sym} 640 50 0 0 {name=p9 lab=S2}
C {devices/iopin.sym} 640 -50 0 0 {name=p10 lab=S3}
C {devices/iopin.sym} 640 -150 0 0 {name=p11 lab=S4}
C {devices/iopin.sym} 640 -250 0 0 {name=p12 lab=S5}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MSW0 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MSW1 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MSW2 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MSW3 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MSW4 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
