Alcren power-up peaks
.include spice/alcren.spice
.include benches/vref_load.spice

* ramp from 0 V to the corner supply
.param edge=1u
vdd SUP 0 pwl(0 0 {edge} {vdd})
rsup SUP VDD 10

* trim code 16, TRIM4 follows the supply
rt0 T0 0 1k
rt1 T1 0 1k
rt2 T2 0 1k
rt3 T3 0 1k
rt4 T4 VDD 1k

* device and next stage
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
vbuf VBUF 0 pwl(0 0 {edge} {vdd})
xload VREF 0 VBUF alcren_vref_load

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)

* ramp of 1 us
tran 50n 300u 0 0.2u uic
wrdata ramp_1u.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)

* ramp of 10 us
alterparam edge = 10u
reset
tran 50n 310u 0 0.2u uic
wrdata ramp_10u.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)

* ramp of 1 ms
alterparam edge = 1m
reset
tran 0.2u 1.3m 0 0.5u uic
wrdata ramp_1m.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)
.endc
.end
