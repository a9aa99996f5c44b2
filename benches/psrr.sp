Alcren supply rejection
.include spice/alcren.spice
.include benches/vref_load.spice

* The hints are the end of a power-up transient at the same corner, code
* and supply, so that no corner depends on values tuned to another.
* Gear integration: the trapezoidal rule leaves the kit's MOS internal
* nodes ringing from step to step, and an operating point from such
* hints can fail. The tighter tolerance keeps the power-up from stalling
* on the core's SR node in some mismatch samples.
.option method=gear reltol=1e-4
.include benches/hints.spice

* Both supplies carry the ripple, and TRIM4 is tied to VDD so that
* code 16 ripples with it.
* The supplies ramp in the hinting transient, because a step from rest
* can stall it on the core's SR node with the supply filter.
vdd VDD 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
vbuf VBUF 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})

xdut VDD 0 VREF 0 0 0 0 VDD alcren
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1

* power up from 0 V and hint the operating point with the end
save v(xdut.ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
tran 0.1u 100u 0 0.2u uic
.include benches/hints.control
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
