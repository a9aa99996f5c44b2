Alcren loop stability
* scripts/stability.tcl replaces this include with the corner's header and
* the probed copy of the simulated top that it writes into the run folder
.include build/probe/alcren_probed.spice
.include benches/vref_load.spice

* The hints are the end of a power-up transient at the same corner, code
* and supply, so that no corner depends on values tuned to another.
* Gear integration: the trapezoidal rule leaves the kit's MOS internal
* nodes ringing from step to step, and an operating point from such
* hints can fail. The tighter tolerance keeps the power-up from stalling
* on the core's SR node in some mismatch samples.
.option method=gear reltol=1e-4
.param hint_ng=0 hint_pg=0 hint_d2=0 hint_vref=0 hint_s0=0 hint_tail=0 hint_bias=0
.param hint_s1=0 hint_s2=0 hint_s3=0 hint_s4=0 hint_s5=0
.param hint_kg=0 hint_cs=0 hint_xa=0 hint_sr=0
.nodeset v(ng)={hint_ng} v(ngo)={hint_ng} v(xdut.pg)={hint_pg} v(xdut.d2)={hint_d2}
.nodeset v(vref)={hint_vref} v(xdut.s0)={hint_s0}
.nodeset v(xload.tail)={hint_tail} v(xload.bias)={hint_bias}
.nodeset v(xdut.s1)={hint_s1} v(xdut.s2)={hint_s2} v(xdut.s3)={hint_s3} v(xdut.s4)={hint_s4} v(xdut.s5)={hint_s5}
.nodeset v(xdut.xstartup.kg)={hint_kg} v(xdut.xota.cs)={hint_cs} v(xdut.xota.xa)={hint_xa} v(xdut.xcore.sr)={hint_sr}

* supply and code 16
* The supplies ramp in the hinting transient, because a step from rest
* can stall it on the core's SR node with the supply filter.
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vbuf VBUF 0 dc {vdd} pwl(0 0 10u {vdd})
vt0 T0 0 0
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 0
vt4 T4 0 {vdd}

xdut VDD 0 VREF T0 T1 T2 T3 T4 NGO NG alcren_probed
xload VREF 0 VBUF alcren_vref_load

* Tian's probe between the OTA output (NGO) and the rest of NG
vprobe NG NGO dc 0 ac 1
iprobe 0 NG dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* power up from 0 V and hint the operating point with the end
save v(ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
tran 0.1u 100u 0 0.2u uic
let hint = v(ng)[length(v(ng)) - 1]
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

* voltage injection
ac dec 100 0.1 1g

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 0.1 1g

* loop gain, positive at low frequency for negative feedback
let tian = 2 * (ac1.i(vprobe) * v(ng) - ac1.v(ng) * i(vprobe)) + ac1.v(ng) + i(vprobe)
let loop_gain = tian / (1 - tian)

* Write the closed-loop impedance at NG too, so that the margin can be
* checked against the count of right-half-plane poles.
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
let node_re = real(v(ng))
let node_im = imag(v(ng))
wrdata loop_gain.txt loop_re loop_im node_re node_im
.endc
.end
