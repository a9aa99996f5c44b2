v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_filter, hand-written} 40 -380 0 0 0.5 0.5 {}
T {RF, about 10 kOhm, holds the drop near
0.17 V at 17.3 uA (ss, 125 C), because a
larger drop leaves the start-up cycling
at 2.4 V and 125 C} 240 -190 0 0 0.2 0.2 {}
T {3905 um2 of gate at L = 10 um, about
17 pF, puts the corner near 0.94 MHz, so
the rectified shift at 5 MHz stays under
a third of its limit at ss_cold} 440 120 0 0 0.2 0.2 {}
T {MOS gates, three times as dense as
cap_cmim (4.4 against 1.5 fF/um2), in
11 fingers of 35.5 um, 8 in MC1 and 3
in MC2 for the two banks of the layout} 440 200 0 0 0.2 0.2 {}
N 40 -240 200 -240 {lab=VDD}
N 200 -240 200 -150 {lab=VDD}
N 200 -90 200 -40 {lab=VDDF}
N 200 -40 320 -40 {lab=VDDF}
N 320 -40 520 -40 {lab=VDDF}
N 520 -40 720 -40 {lab=VDDF}
N 320 -40 320 60 {lab=VDDF}
N 320 60 340 60 {lab=VDDF}
N 520 -40 520 60 {lab=VDDF}
N 520 60 540 60 {lab=VDDF}
N 380 30 420 30 {lab=VSS}
N 380 60 420 60 {lab=VSS}
N 380 90 420 90 {lab=VSS}
N 420 30 420 60 {lab=VSS}
N 420 60 420 90 {lab=VSS}
N 420 90 420 160 {lab=VSS}
N 580 30 620 30 {lab=VSS}
N 580 60 620 60 {lab=VSS}
N 580 90 620 90 {lab=VSS}
N 620 30 620 60 {lab=VSS}
N 620 60 620 90 {lab=VSS}
N 620 90 620 160 {lab=VSS}
N 40 160 420 160 {lab=VSS}
N 420 160 620 160 {lab=VSS}
C {devices/iopin.sym} 40 -240 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 160 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 720 -40 0 0 {name=p3 lab=VDDF}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=RF w=0.5u l=19.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 60 0 0 {name=MC1 w=284u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MC2 w=106.5u l=10u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
