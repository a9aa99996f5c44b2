* Probe test file without the top level

.SUBCKT alcren_x VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xstartup VDD VSS PG ng alcren_startup
xcore VDD VSS NG PG D2 alcren_core
* the OTA line is split on purpose
XOTA VDD VSS PG D2
+ PG NG alcren_ota ; output on NG
xoutput VDD VSS PG VREF S0 S1 S2 S3 S4 S5 alcren_output
xtrim VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 S0 S1 S2 S3 S4 S5 alcren_trim
xwire_ng NG VSS cparasitic c=20f
.ENDS alcren_x

.subckt other A B
xota A B A B A B alcren_ota
.ends other
