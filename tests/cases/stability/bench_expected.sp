Stability bench case
.include /run/header.spice
.include /run/alcren_probed.spice
.include /project/benches/vref_load.spice
.nodeset v(xdut.pg)=2.2 v(xdut.xstartup_kg)=0.1 v(xdut.xota_cs)=2.9
xdut VDD 0 VREF T0 T1 T2 T3 T4 NGO NG alcren_probed
.control
save v(xdut.xcore_sr) v(xload.tail)
.endc
.end
