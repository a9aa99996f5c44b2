Alcren output noise
.include spice/alcren.spice
.include benches/vref_load.spice

* Seed the main nodes near their balance, since source stepping alone
* misses it at some corners and falls back to a transient operating point.
.nodeset v(xdut.ng)=0.6 v(xdut.pg)={vdd-1.15} v(xdut.d2)={vdd-1.15}
.nodeset v(xdut.xstartup.kg)={vdd} v(vref)=1.0 v(xdut.s0)=0.7

* supply as the noise input, TRIM4 tied to VDD for code 16
vdd VDD 0 dc {vdd} ac 1
vbuf VBUF 0 {vdd}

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

* operating-point guard
let guard_idd = 0
let guard_vref = 0
op
let guard_idd = -i(vdd)
let guard_vref = v(vref)
let guard_budget = 6u
if (guard_idd > 0.5 * guard_budget) & (guard_idd < 2 * guard_budget) & (guard_vref > 0.85) & (guard_vref < 1.15)
  echo "guard passed: IDD $&guard_idd A, VREF $&guard_vref V"
else
  echo "guard failed: IDD $&guard_idd A, VREF $&guard_vref V"
  quit 1
end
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
