Stability bench case with no probed top
.include benches/vref_load.spice
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
.end
