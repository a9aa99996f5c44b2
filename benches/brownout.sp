Alcren brown-out supply events
.include spice/alcren.spice
.include benches/vref_load.spice

* supply with its source resistance
.param start=3.6 final=2.0
vdd SUP 0 pwl(0 0 10u {start} 300u {start} 310u {final})
rsup SUP VDD 10

* trim code 16, TRIM4 follows the supply
rt0 T0 0 1k
rt1 T1 0 1k
rt2 T2 0 1k
rt3 T3 0 1k
rt4 T4 VDD 1k

* device and next stage
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
vbuf VBUF 0 pwl(0 0 10u {start} 300u {start} 310u {final})
xload VREF 0 VBUF alcren_vref_load

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)

* fall through the trip point to 2.0 V
tran 50n 450u 0 0.2u uic
wrdata brownout_fall.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)

* rise inside the range
alterparam start = 2.4
alterparam final = 3.6
reset
tran 50n 450u 0 0.2u uic
wrdata brownout_rise.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)
.endc
.end
