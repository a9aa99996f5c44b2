Stability bench case with the probed top twice
.include build/probe/alcren_probed.spice
.include build/probe/alcren_probed.spice
.end
