Stability bench case
.include build/probe/alcren_probed.spice
.include benches/vref_load.spice
.nodeset v(xdut.pg)=2.2 v(xdut.xstartup.kg)=0.1 v(xdut.xota.cs)=2.9
xdut VDD 0 VREF T0 T1 T2 T3 T4 NGO NG alcren_probed
.control
save v(xdut.xcore.sr) v(xload.tail)
.endc
.end
