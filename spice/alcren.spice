* Alcren top level

.subckt alcren VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* blocks
xstartup VDD VSS PG NG alcren_startup
xcore VDD VSS NG PG D2 alcren_core
xota VDD VSS PG D2 PG NG alcren_ota
xoutput VDD VSS PG VREF S0 S1 S2 S3 S4 S5 alcren_output
xtrim VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 S0 S1 S2 S3 S4 S5 alcren_trim

.ends alcren
