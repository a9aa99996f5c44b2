Alcren lowest supply on a slow ramp
.include spice/alcren.spice
.include benches/vref_load.spice

* 1 V/ms ramp to the corner supply, then a hold for the settled value
vdd SUP 0 pwl(0 0 {vdd * 1m} {vdd})
rsup SUP VDD 10

* trim code 16, TRIM4 follows the supply
rt0 T0 0 1k
rt1 T1 0 1k
rt2 T2 0 1k
rt3 T3 0 1k
rt4 T4 VDD 1k

* device and next stage
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
vbuf VBUF 0 pwl(0 0 {vdd * 1m} {vdd})
xload VREF 0 VBUF alcren_vref_load

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)
* long enough for the ramp to 3.6 V and the hold after it
tran 0.2u 3.8m 0 0.5u uic
wrdata vddmin.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)
.endc
.end
