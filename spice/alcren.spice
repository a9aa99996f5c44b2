* Alcren top level

.subckt alcren VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* supply filter
* Every block runs from VDDF, so supply ripple above the filter's corner
* is attenuated at every node of the loop, not only at VREF.
xfilter VDD VSS VDDF alcren_filter

* blocks
xstartup VDDF VSS PG NG alcren_startup
xcore VDDF VSS NG PG D2 alcren_core
xota VDDF VSS PG D2 PG NG alcren_ota
xoutput VDDF VSS PG VREF S0 S1 S2 S3 S4 S5 alcren_output
xtrim VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 S0 S1 S2 S3 S4 S5 alcren_trim

.ends alcren
