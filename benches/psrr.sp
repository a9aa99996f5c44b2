Alcren supply rejection
.include spice/alcren.spice
.include benches/vref_load.spice

* The hints are the end of a power-up transient at the same corner, code
* and supply, so that no corner depends on values tuned to another.
* Gear integration: the trapezoidal rule leaves the kit's MOS internal
* nodes ringing from step to step, and an operating point from such
* hints can fail.
.option method=gear
.param hint_ng=0 hint_pg=0 hint_d2=0 hint_vref=0 hint_s0=0 hint_tail=0 hint_bias=0
.param hint_s1=0 hint_s2=0 hint_s3=0 hint_s4=0 hint_s5=0
.param hint_kg=0 hint_cs=0 hint_xa=0 hint_sr=0
.nodeset v(xdut.ng)={hint_ng} v(xdut.pg)={hint_pg} v(xdut.d2)={hint_d2}
.nodeset v(vref)={hint_vref} v(xdut.s0)={hint_s0}
.nodeset v(xload.tail)={hint_tail} v(xload.bias)={hint_bias}
.nodeset v(xdut.s1)={hint_s1} v(xdut.s2)={hint_s2} v(xdut.s3)={hint_s3} v(xdut.s4)={hint_s4} v(xdut.s5)={hint_s5}
.nodeset v(xdut.xstartup.kg)={hint_kg} v(xdut.xota.cs)={hint_cs} v(xdut.xota.xa)={hint_xa} v(xdut.xcore.sr)={hint_sr}

* Both supplies carry the ripple, and TRIM4 is tied to VDD so that
* code 16 ripples with it.
vdd VDD 0 dc {vdd} ac 1
vbuf VBUF 0 dc {vdd} ac 1

xdut VDD 0 VREF 0 0 0 0 VDD alcren
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1

* power up from 0 V and hint the operating point with the end
save v(xdut.ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
tran 0.1u 100u 0 0.2u uic
let hint = v(xdut.ng)[length(v(xdut.ng)) - 1]
alterparam hint_ng = $&hint
let hint = v(xdut.pg)[length(v(xdut.pg)) - 1]
alterparam hint_pg = $&hint
let hint = v(xdut.d2)[length(v(xdut.d2)) - 1]
alterparam hint_d2 = $&hint
let hint = v(vref)[length(v(vref)) - 1]
alterparam hint_vref = $&hint
let hint = v(xdut.s0)[length(v(xdut.s0)) - 1]
alterparam hint_s0 = $&hint
let hint = v(xload.tail)[length(v(xload.tail)) - 1]
alterparam hint_tail = $&hint
let hint = v(xload.bias)[length(v(xload.bias)) - 1]
alterparam hint_bias = $&hint
let hint = v(xdut.s1)[length(v(xdut.s1)) - 1]
alterparam hint_s1 = $&hint
let hint = v(xdut.s2)[length(v(xdut.s2)) - 1]
alterparam hint_s2 = $&hint
let hint = v(xdut.s3)[length(v(xdut.s3)) - 1]
alterparam hint_s3 = $&hint
let hint = v(xdut.s4)[length(v(xdut.s4)) - 1]
alterparam hint_s4 = $&hint
let hint = v(xdut.s5)[length(v(xdut.s5)) - 1]
alterparam hint_s5 = $&hint
let hint = v(xdut.xstartup.kg)[length(v(xdut.xstartup.kg)) - 1]
alterparam hint_kg = $&hint
let hint = v(xdut.xota.cs)[length(v(xdut.xota.cs)) - 1]
alterparam hint_cs = $&hint
let hint = v(xdut.xota.xa)[length(v(xdut.xota.xa)) - 1]
alterparam hint_xa = $&hint
let hint = v(xdut.xcore.sr)[length(v(xdut.xcore.sr)) - 1]
alterparam hint_sr = $&hint
reset

* operating point, judged by the post script's guard
save all
op
let guard_idd = -i(vdd)
let supply = v(vdd)
echo "guard code=16 vdd=$&supply idd=$&guard_idd vref=$&v(vref) pg=$&v(xdut.pg) d2=$&v(xdut.d2)"

* rejection at 10 kHz and its lowest value up to 10 MHz
ac dec 10 1 10meg
let rejection = -db(v(vref) / v(vdd))
wrdata psrr.txt rejection
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1hz_db find rejection at=1
meas ac psrr_min_db min rejection
.endc
.end
