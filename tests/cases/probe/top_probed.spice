* Alcren top level with a loop-gain probe at NG
* Derived from the top level by scripts/probe_top.tcl. Do not edit.

.subckt alcren_probed VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NG_OTA NG
xstartup VDD VSS PG ng alcren_startup
xcore VDD VSS NG PG D2 alcren_core
XOTA VDD VSS PG D2 PG NG_OTA alcren_ota
xoutput VDD VSS PG VREF S0 S1 S2 S3 S4 S5 alcren_output
xtrim VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 S0 S1 S2 S3 S4 S5 alcren_trim
xwire_ng NG VSS cparasitic c=20f
.ends alcren_probed
