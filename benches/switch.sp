Alcren trim switch resistance
.include spice/alcren.spice
.include benches/vref_load.spice

.param code=17

* The hints are the end of a power-up transient at the same corner, code
* and supply, so that no corner depends on values tuned to another.
* Gear integration: the trapezoidal rule leaves the kit's MOS internal
* nodes ringing from step to step, and an operating point from such
* hints can fail. The tighter tolerance keeps the power-up from stalling
* on the core's SR node in some mismatch samples.
.option method=gear reltol=1e-4
.include benches/hints.spice

* supply with its source resistance
* The supplies ramp in the hinting transient, because a step from rest
* can stall it on the core's SR node with the supply filter.
vdd SUP 0 dc {vdd} pwl(0 0 10u {vdd})
rsup SUP VDD 10

* trim pins follow the supply
etrim0 TD0 0 VDD 0 {floor(code/1)%2}
etrim1 TD1 0 VDD 0 {floor(code/2)%2}
etrim2 TD2 0 VDD 0 {floor(code/4)%2}
etrim3 TD3 0 VDD 0 {floor(code/8)%2}
etrim4 TD4 0 VDD 0 {floor(code/16)%2}
rt0 TD0 T0 1k
rt1 TD1 T1 1k
rt2 TD2 T2 1k
rt3 TD3 T3 1k
rt4 TD4 T4 1k

* device and next stage
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
vbuf VBUF 0 dc {vdd} pwl(0 0 10u {vdd})
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1
let ron_ratio = 0

* Close one switch at a time with every lower segment in the string, so
* that the closed switch sits at its own tap voltage. Switches 0 to 3 are
* closed together with switch 4, the top segment: the taps of a switch
* depend only on MD and the segments below it.
foreach bit 0 1 2 3 4
  let units = 2^$bit
  let code = units + 16
  if $bit = 4
    let code = 16
  end
  let top = $bit + 1
  alterparam code = $&code
  * start each power-up from rest: hints left from the last point
  * would seed the transient's first time point
  foreach zeroed hint_ng hint_pg hint_d2 hint_vref hint_s0 hint_tail hint_bias hint_s1 hint_s2 hint_s3 hint_s4 hint_s5 hint_kg hint_cs hint_xa hint_sr
    alterparam $zeroed = 0
  end
  reset
  * power up from 0 V and hint the operating point with the end
  save v(xdut.ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
  tran 0.1u 100u 0 0.2u uic
  .include benches/hints.control
  reset
  save v(vref) i(vdd) v(vdd) v(xdut.pg) v(xdut.d2) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s$bit) v(xdut.s$&top)
  op

  * guard the operating point, judged by the post script
  let guard_idd = -i(vdd)
  let guard_vdd = v(vdd)
  echo "guard code=$&code vdd=$&guard_vdd idd=$&guard_idd vref=$&v(vref) pg=$&v(xdut.pg) d2=$&v(xdut.d2)"

  * One unit's drop is the string current times the unit resistance. Take
  * it from the one-unit segment, or from the two-unit one when switch 0
  * is the closed one.
  let unit = v(xdut.s1) - v(xdut.s0)
  if $bit = 0
    let unit = (v(xdut.s2) - v(xdut.s1)) / 2
  end

  * The closed switch carries the string current less its segment's share
  let drop = v(xdut.s$&top) - v(xdut.s$bit)
  let ratio = drop / (unit - drop / units)
  echo "switch $bit: drop $&drop V, unit drop $&unit V"
  echo "ron_ratio_sw$bit = $&ratio"
  if ratio > ron_ratio
    let ron_ratio = ratio
  end
end

print ron_ratio
.endc
.end
