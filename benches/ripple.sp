Alcren supply ripple
.include spice/alcren.spice
.include benches/vref_load.spice

* The ripple sits inside the supply range, so a corner at 2.4 V runs
* at 2.45 V and one at 3.6 V at 3.55 V.
.param centre={min(max(vdd, 2.45), 3.55)}
.param amplitude=0 freq=1meg start=2u settled=0

* hints from the end of the power-up run
.option method=gear reltol=1e-4
.include benches/hints.spice

* supply ramp and ripple, two sources in series
vdd SUP 0 pwl(0 {settled * centre} 10u {centre})
vrip SUPR SUP sin(0 {amplitude} {freq} {start})
rsup SUPR VDD 10

* trim code 16, TRIM4 follows the supply
rt0 T0 0 1k
rt1 T1 0 1k
rt2 T2 0 1k
rt3 T3 0 1k
rt4 T4 VDD 1k

* device and next stage on the same supply
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
vbuf VBUF 0 pwl(0 {settled * centre} 10u {centre})
vbufrip VBUFR VBUF sin(0 {amplitude} {freq} {start})
xload VREF 0 VBUFR alcren_vref_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* power up without ripple and keep the settled end
save v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2) v(xdut.ng) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
tran 0.1u 100u 0 0.1u uic
wrdata ripple_quiet.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)
.include benches/hints.control

* ripple from the hinted operating point, 50 steps a period
save v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2) v(xdut.ng) v(xdut.xcore.sr) v(xdut.xcore.ngf)
alterparam settled = 1
alterparam amplitude = 50m
alterparam freq = 1meg
reset
tran 20n 32u 0 20n
wrdata ripple_1meg.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2) v(xdut.ng) v(xdut.xcore.sr) v(xdut.xcore.ngf)

alterparam freq = 5meg
reset
tran 4n 16u 0 4n
wrdata ripple_5meg.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2) v(xdut.ng) v(xdut.xcore.sr) v(xdut.xcore.ngf)

alterparam freq = 20meg
reset
tran 1n 16u 0 1n
wrdata ripple_20meg.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2) v(xdut.ng) v(xdut.xcore.sr) v(xdut.xcore.ngf)
.endc
.end
