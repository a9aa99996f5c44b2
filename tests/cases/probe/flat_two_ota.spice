* Flat probe test top level with a second OTA on NG

.subckt alcren VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
X0 VDD PG xstartup_kg VDD sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=8u pre_layout=0
X1 NG xstartup_kg VDD VDD sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X2 xstartup_pd1 VDD xstartup_kg VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=50u pre_layout=0
X3 xstartup_pd1 VDD VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=50u pre_layout=0
X4 D2 NG xcore_sr VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X5 xcore_sr NG D2 VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X6 PG NG VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X7 VSS NG PG VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X8 VDD PG PG VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u pre_layout=0
X9 VDD PG D2 VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u pre_layout=0
X10 xcore_net_33_3_13_87 xcore_net_35_3_1_44 VSS rppd l=12u w=1u
X11 VSS VSS VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=1u pre_layout=0
X12 xota_cs xota_cs xota_cs xota_cs sg13_hv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=1u pre_layout=0
X13 xota_cs D2 NG xota_cs sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X14 VSS xota_xa NG VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=2u l=4u pre_layout=0
X15 xota_cs PG xota_xa xota_cs sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X16 NG D2 cap_cmim l=18.25u w=18.25u
X17 NG D2 cap_cmim l=18.25u w=18.25u
X18 NG D2 xota_cs xota_cs sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u
+ w=10u l=1u pre_layout=0
X19 VDD PG xota_cs VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X20 VSS xota_xa xota_xa VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X21 NG xota_xa VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=2u l=4u pre_layout=0
X22 D2 NG cap_cmim l=18.25u w=18.25u
X23 xota_xa PG xota_cs xota_cs sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X24 xoutput_net_4_44_12_43 S5 VSS rppd l=12u w=1u
X25 VREF PG VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u pre_layout=0
X26 S2 TRIM1 S1 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X27 S5 TRIM4 S4 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X28 xotb_cs D2 NG xotb_cs sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X29 NG xotb_xa VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=2u l=4u pre_layout=0
X30 xotb_cs PG xotb_xa xotb_cs sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X31 VSS xotb_xa xotb_xa VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X32 VDD PG xotb_cs VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X33 NG D2 cap_cmim l=18.25u w=18.25u
Cw0 D2 NG 2.9546e-14
Cw1 NG VSS 5.92947e-14
Cw2 NG xcore_sr 1.70769e-14
Cw3 NG xota_cs 4.99532e-15
Cw4 NG xota_xa 1.18318e-15
Cw5 NG xstartup_kg 1.611e-17
Cw6 D2 VSS 1.04633e-14
Cw7 PG VSS 5.03981e-15
Cw8 VSS xota_cs 2.15291e-15
Cw9 xota_cs xota_xa 4.32547e-15
.ends alcren
.end
