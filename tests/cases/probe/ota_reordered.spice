* OTA with its output first
.subckt alcren_ota OUT VDD VSS INP INN BIAS
XMPT CS BIAS VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1
.ends
