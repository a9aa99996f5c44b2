Alcren output noise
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

* supply as the noise input, TRIM4 tied to VDD for code 16
* Both supplies ramp in the hinting transient, because a step from rest
* stalled it at ss_hot_bcs with the supply filter.
vdd VDD 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
vbuf VBUF 0 dc {vdd} pwl(0 0 10u {vdd})

xdut VDD 0 VREF 0 0 0 0 VDD alcren
xload VREF 0 VBUF alcren_vref_load

* One string unit and an ideal resistor of the same value, apart from the
* reference, to show that the kit's rppd makes thermal noise here.
vunit UNIT_IN 0 dc 0 ac 1
xunit UNIT_IN UNIT 0 rppd w=1u l=20u b=0 m=1
cunit UNIT 0 1n
videal IDEAL_IN 0 dc 0 ac 1
rideal IDEAL_IN IDEAL 5k
cideal IDEAL 0 1n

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
let unit_ohm = @n.xunit.nr1[r_dc]
alter rideal = unit_ohm

* resistor noise at 1 kHz
* Each noise run opens new plots, so carry the densities as variables.
noise v(unit) vunit lin 1 1k 1k
set unit_noise = "$&onoise_spectrum"
noise v(ideal) videal lin 1 1k 1k
set ideal_noise = "$&onoise_spectrum"
let unit_ratio = $unit_noise / $ideal_noise
if (unit_ratio > 0.9) & (unit_ratio < 1.1)
  echo "noise check passed: rppd unit $unit_noise V/rtHz, ideal $ideal_noise V/rtHz"
else
  echo "noise check failed: rppd unit $unit_noise V/rtHz against $ideal_noise V/rtHz for its resistance"
  quit 1
end

* output noise at 1 kHz
noise v(vref) vdd lin 1 1k 1k
let vn = onoise_spectrum
* A fully-on trim switch can give negative thermal noise in this kit, so
* a result below one string unit, or nan, fails the run.
if (vn > $unit_noise)
  let vn_1k_uv = vn * 1e6
  print vn_1k_uv
else
  echo "noise check failed: VREF noise $&vn V/rtHz is below one string unit"
  quit 1
end
.endc
.end
