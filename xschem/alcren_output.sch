v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alcren_output, typed out by scripts/schematics.tcl} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} 0 -140 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=S0}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=S1}
C {devices/iopin.sym} 0 -80 0 0 {name=p7 lab=S2}
C {devices/iopin.sym} 0 -60 0 0 {name=p8 lab=S3}
C {devices/iopin.sym} 0 -40 0 0 {name=p9 lab=S4}
C {devices/iopin.sym} 0 -20 0 0 {name=p10 lab=S5}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP3 w=4u l=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l12 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {mirror of MP1, 1:1, two 2 um fingers as MP1} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 0 0 0 {name=MD w=33.6u l=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l17 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 670 0 0 0 {name=l18 sig_type=std_logic lab=S0}
T {diode, own well at S0, sets the flat point, centred between ss and ff} 710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RF1 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l19 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l20 sig_type=std_logic lab=F_1}
T {fixed part, 30 units, centres the reach on the corners} 1160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 0 0 0 {name=RF2 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 -30 0 0 {name=l21 sig_type=std_logic lab=F_1}
C {devices/lab_pin.sym} 1550 30 0 0 {name=l22 sig_type=std_logic lab=F_2}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=RF3 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 130 0 0 {name=l23 sig_type=std_logic lab=F_2}
C {devices/lab_pin.sym} 200 190 0 0 {name=l24 sig_type=std_logic lab=F_3}
C {sg13g2_pr/rppd.sym} 650 160 0 0 {name=RF4 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 130 0 0 {name=l25 sig_type=std_logic lab=F_3}
C {devices/lab_pin.sym} 650 190 0 0 {name=l26 sig_type=std_logic lab=F_4}
C {sg13g2_pr/rppd.sym} 1100 160 0 0 {name=RF5 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l27 sig_type=std_logic lab=F_4}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l28 sig_type=std_logic lab=F_5}
C {sg13g2_pr/rppd.sym} 1550 160 0 0 {name=RF6 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 130 0 0 {name=l29 sig_type=std_logic lab=F_5}
C {devices/lab_pin.sym} 1550 190 0 0 {name=l30 sig_type=std_logic lab=F_6}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=RF7 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 290 0 0 {name=l31 sig_type=std_logic lab=F_6}
C {devices/lab_pin.sym} 200 350 0 0 {name=l32 sig_type=std_logic lab=F_7}
C {sg13g2_pr/rppd.sym} 650 320 0 0 {name=RF8 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 290 0 0 {name=l33 sig_type=std_logic lab=F_7}
C {devices/lab_pin.sym} 650 350 0 0 {name=l34 sig_type=std_logic lab=F_8}
C {sg13g2_pr/rppd.sym} 1100 320 0 0 {name=RF9 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l35 sig_type=std_logic lab=F_8}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l36 sig_type=std_logic lab=F_9}
C {sg13g2_pr/rppd.sym} 1550 320 0 0 {name=RF10 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 290 0 0 {name=l37 sig_type=std_logic lab=F_9}
C {devices/lab_pin.sym} 1550 350 0 0 {name=l38 sig_type=std_logic lab=F_10}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RF11 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 450 0 0 {name=l39 sig_type=std_logic lab=F_10}
C {devices/lab_pin.sym} 200 510 0 0 {name=l40 sig_type=std_logic lab=F_11}
C {sg13g2_pr/rppd.sym} 650 480 0 0 {name=RF12 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 450 0 0 {name=l41 sig_type=std_logic lab=F_11}
C {devices/lab_pin.sym} 650 510 0 0 {name=l42 sig_type=std_logic lab=F_12}
C {sg13g2_pr/rppd.sym} 1100 480 0 0 {name=RF13 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l43 sig_type=std_logic lab=F_12}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l44 sig_type=std_logic lab=F_13}
C {sg13g2_pr/rppd.sym} 1550 480 0 0 {name=RF14 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 450 0 0 {name=l45 sig_type=std_logic lab=F_13}
C {devices/lab_pin.sym} 1550 510 0 0 {name=l46 sig_type=std_logic lab=F_14}
C {sg13g2_pr/rppd.sym} 200 640 0 0 {name=RF15 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l47 sig_type=std_logic lab=F_14}
C {devices/lab_pin.sym} 200 670 0 0 {name=l48 sig_type=std_logic lab=F_15}
C {sg13g2_pr/rppd.sym} 650 640 0 0 {name=RF16 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 610 0 0 {name=l49 sig_type=std_logic lab=F_15}
C {devices/lab_pin.sym} 650 670 0 0 {name=l50 sig_type=std_logic lab=F_16}
C {sg13g2_pr/rppd.sym} 1100 640 0 0 {name=RF17 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 610 0 0 {name=l51 sig_type=std_logic lab=F_16}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l52 sig_type=std_logic lab=F_17}
C {sg13g2_pr/rppd.sym} 1550 640 0 0 {name=RF18 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 610 0 0 {name=l53 sig_type=std_logic lab=F_17}
C {devices/lab_pin.sym} 1550 670 0 0 {name=l54 sig_type=std_logic lab=F_18}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RF19 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l55 sig_type=std_logic lab=F_18}
C {devices/lab_pin.sym} 200 830 0 0 {name=l56 sig_type=std_logic lab=F_19}
C {sg13g2_pr/rppd.sym} 650 800 0 0 {name=RF20 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 770 0 0 {name=l57 sig_type=std_logic lab=F_19}
C {devices/lab_pin.sym} 650 830 0 0 {name=l58 sig_type=std_logic lab=F_20}
C {sg13g2_pr/rppd.sym} 1100 800 0 0 {name=RF21 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l59 sig_type=std_logic lab=F_20}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l60 sig_type=std_logic lab=F_21}
C {sg13g2_pr/rppd.sym} 1550 800 0 0 {name=RF22 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 770 0 0 {name=l61 sig_type=std_logic lab=F_21}
C {devices/lab_pin.sym} 1550 830 0 0 {name=l62 sig_type=std_logic lab=F_22}
C {sg13g2_pr/rppd.sym} 200 960 0 0 {name=RF23 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 930 0 0 {name=l63 sig_type=std_logic lab=F_22}
C {devices/lab_pin.sym} 200 990 0 0 {name=l64 sig_type=std_logic lab=F_23}
C {sg13g2_pr/rppd.sym} 650 960 0 0 {name=RF24 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 930 0 0 {name=l65 sig_type=std_logic lab=F_23}
C {devices/lab_pin.sym} 650 990 0 0 {name=l66 sig_type=std_logic lab=F_24}
C {sg13g2_pr/rppd.sym} 1100 960 0 0 {name=RF25 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l67 sig_type=std_logic lab=F_24}
C {devices/lab_pin.sym} 1100 990 0 0 {name=l68 sig_type=std_logic lab=F_25}
C {sg13g2_pr/rppd.sym} 1550 960 0 0 {name=RF26 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 930 0 0 {name=l69 sig_type=std_logic lab=F_25}
C {devices/lab_pin.sym} 1550 990 0 0 {name=l70 sig_type=std_logic lab=F_26}
C {sg13g2_pr/rppd.sym} 200 1120 0 0 {name=RF27 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1090 0 0 {name=l71 sig_type=std_logic lab=F_26}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l72 sig_type=std_logic lab=F_27}
C {sg13g2_pr/rppd.sym} 650 1120 0 0 {name=RF28 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 1090 0 0 {name=l73 sig_type=std_logic lab=F_27}
C {devices/lab_pin.sym} 650 1150 0 0 {name=l74 sig_type=std_logic lab=F_28}
C {sg13g2_pr/rppd.sym} 1100 1120 0 0 {name=RF29 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1090 0 0 {name=l75 sig_type=std_logic lab=F_28}
C {devices/lab_pin.sym} 1100 1150 0 0 {name=l76 sig_type=std_logic lab=F_29}
C {sg13g2_pr/rppd.sym} 1550 1120 0 0 {name=RF30 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 1090 0 0 {name=l77 sig_type=std_logic lab=F_29}
C {devices/lab_pin.sym} 1550 1150 0 0 {name=l78 sig_type=std_logic lab=S5}
C {sg13g2_pr/rppd.sym} 200 1280 0 0 {name=RB41 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l79 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l80 sig_type=std_logic lab=B4_1}
T {segment 4, 16 units} 260 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 1280 0 0 {name=RB42 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 1250 0 0 {name=l81 sig_type=std_logic lab=B4_1}
C {devices/lab_pin.sym} 650 1310 0 0 {name=l82 sig_type=std_logic lab=B4_2}
C {sg13g2_pr/rppd.sym} 1100 1280 0 0 {name=RB43 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1250 0 0 {name=l83 sig_type=std_logic lab=B4_2}
C {devices/lab_pin.sym} 1100 1310 0 0 {name=l84 sig_type=std_logic lab=B4_3}
C {sg13g2_pr/rppd.sym} 1550 1280 0 0 {name=RB44 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 1250 0 0 {name=l85 sig_type=std_logic lab=B4_3}
C {devices/lab_pin.sym} 1550 1310 0 0 {name=l86 sig_type=std_logic lab=B4_4}
C {sg13g2_pr/rppd.sym} 200 1440 0 0 {name=RB45 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1410 0 0 {name=l87 sig_type=std_logic lab=B4_4}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l88 sig_type=std_logic lab=B4_5}
C {sg13g2_pr/rppd.sym} 650 1440 0 0 {name=RB46 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 1410 0 0 {name=l89 sig_type=std_logic lab=B4_5}
C {devices/lab_pin.sym} 650 1470 0 0 {name=l90 sig_type=std_logic lab=B4_6}
C {sg13g2_pr/rppd.sym} 1100 1440 0 0 {name=RB47 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1410 0 0 {name=l91 sig_type=std_logic lab=B4_6}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l92 sig_type=std_logic lab=B4_7}
C {sg13g2_pr/rppd.sym} 1550 1440 0 0 {name=RB48 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 1410 0 0 {name=l93 sig_type=std_logic lab=B4_7}
C {devices/lab_pin.sym} 1550 1470 0 0 {name=l94 sig_type=std_logic lab=B4_8}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=RB49 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l95 sig_type=std_logic lab=B4_8}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l96 sig_type=std_logic lab=B4_9}
C {sg13g2_pr/rppd.sym} 650 1600 0 0 {name=RB410 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 1570 0 0 {name=l97 sig_type=std_logic lab=B4_9}
C {devices/lab_pin.sym} 650 1630 0 0 {name=l98 sig_type=std_logic lab=B4_10}
C {sg13g2_pr/rppd.sym} 1100 1600 0 0 {name=RB411 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l99 sig_type=std_logic lab=B4_10}
C {devices/lab_pin.sym} 1100 1630 0 0 {name=l100 sig_type=std_logic lab=B4_11}
C {sg13g2_pr/rppd.sym} 1550 1600 0 0 {name=RB412 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 1570 0 0 {name=l101 sig_type=std_logic lab=B4_11}
C {devices/lab_pin.sym} 1550 1630 0 0 {name=l102 sig_type=std_logic lab=B4_12}
C {sg13g2_pr/rppd.sym} 200 1760 0 0 {name=RB413 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l103 sig_type=std_logic lab=B4_12}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l104 sig_type=std_logic lab=B4_13}
C {sg13g2_pr/rppd.sym} 650 1760 0 0 {name=RB414 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 1730 0 0 {name=l105 sig_type=std_logic lab=B4_13}
C {devices/lab_pin.sym} 650 1790 0 0 {name=l106 sig_type=std_logic lab=B4_14}
C {sg13g2_pr/rppd.sym} 1100 1760 0 0 {name=RB415 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l107 sig_type=std_logic lab=B4_14}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l108 sig_type=std_logic lab=B4_15}
C {sg13g2_pr/rppd.sym} 1550 1760 0 0 {name=RB416 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 1730 0 0 {name=l109 sig_type=std_logic lab=B4_15}
C {devices/lab_pin.sym} 1550 1790 0 0 {name=l110 sig_type=std_logic lab=S4}
C {sg13g2_pr/rppd.sym} 200 1920 0 0 {name=RB31 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1890 0 0 {name=l111 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 200 1950 0 0 {name=l112 sig_type=std_logic lab=B3_1}
T {segment 3, 8 units} 260 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 1920 0 0 {name=RB32 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 1890 0 0 {name=l113 sig_type=std_logic lab=B3_1}
C {devices/lab_pin.sym} 650 1950 0 0 {name=l114 sig_type=std_logic lab=B3_2}
C {sg13g2_pr/rppd.sym} 1100 1920 0 0 {name=RB33 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1890 0 0 {name=l115 sig_type=std_logic lab=B3_2}
C {devices/lab_pin.sym} 1100 1950 0 0 {name=l116 sig_type=std_logic lab=B3_3}
C {sg13g2_pr/rppd.sym} 1550 1920 0 0 {name=RB34 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 1890 0 0 {name=l117 sig_type=std_logic lab=B3_3}
C {devices/lab_pin.sym} 1550 1950 0 0 {name=l118 sig_type=std_logic lab=B3_4}
C {sg13g2_pr/rppd.sym} 200 2080 0 0 {name=RB35 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l119 sig_type=std_logic lab=B3_4}
C {devices/lab_pin.sym} 200 2110 0 0 {name=l120 sig_type=std_logic lab=B3_5}
C {sg13g2_pr/rppd.sym} 650 2080 0 0 {name=RB36 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 2050 0 0 {name=l121 sig_type=std_logic lab=B3_5}
C {devices/lab_pin.sym} 650 2110 0 0 {name=l122 sig_type=std_logic lab=B3_6}
C {sg13g2_pr/rppd.sym} 1100 2080 0 0 {name=RB37 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2050 0 0 {name=l123 sig_type=std_logic lab=B3_6}
C {devices/lab_pin.sym} 1100 2110 0 0 {name=l124 sig_type=std_logic lab=B3_7}
C {sg13g2_pr/rppd.sym} 1550 2080 0 0 {name=RB38 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 2050 0 0 {name=l125 sig_type=std_logic lab=B3_7}
C {devices/lab_pin.sym} 1550 2110 0 0 {name=l126 sig_type=std_logic lab=S3}
C {sg13g2_pr/rppd.sym} 200 2240 0 0 {name=RB21 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 2210 0 0 {name=l127 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 200 2270 0 0 {name=l128 sig_type=std_logic lab=B2_1}
T {segment 2, 4 units} 260 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 2240 0 0 {name=RB22 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 2210 0 0 {name=l129 sig_type=std_logic lab=B2_1}
C {devices/lab_pin.sym} 650 2270 0 0 {name=l130 sig_type=std_logic lab=B2_2}
C {sg13g2_pr/rppd.sym} 1100 2240 0 0 {name=RB23 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2210 0 0 {name=l131 sig_type=std_logic lab=B2_2}
C {devices/lab_pin.sym} 1100 2270 0 0 {name=l132 sig_type=std_logic lab=B2_3}
C {sg13g2_pr/rppd.sym} 1550 2240 0 0 {name=RB24 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 2210 0 0 {name=l133 sig_type=std_logic lab=B2_3}
C {devices/lab_pin.sym} 1550 2270 0 0 {name=l134 sig_type=std_logic lab=S2}
C {sg13g2_pr/rppd.sym} 200 2400 0 0 {name=RB11 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l135 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l136 sig_type=std_logic lab=B1_1}
T {segment 1, 2 units} 260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 2400 0 0 {name=RB12 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 2370 0 0 {name=l137 sig_type=std_logic lab=B1_1}
C {devices/lab_pin.sym} 650 2430 0 0 {name=l138 sig_type=std_logic lab=S1}
C {sg13g2_pr/rppd.sym} 1100 2400 0 0 {name=RB01 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2370 0 0 {name=l139 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1100 2430 0 0 {name=l140 sig_type=std_logic lab=S0}
T {segment 0, 1 units} 1160 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 2400 0 0 {name=RDUM1 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 2370 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1550 2430 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {end dummy of the row, tied off} 1610 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2560 0 0 {name=RDUM2 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 2530 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 2590 0 0 {name=l144 sig_type=std_logic lab=VSS}
