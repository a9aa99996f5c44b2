Alcren line regulation
.include spice/alcren.spice
.include benches/vref_load.spice

.param code=16 start=2.4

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
vdd SUP 0 dc {start} pwl(0 0 10u {start})
rsup SUP VDD 10

* trim pins follow the swept supply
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
let delta_mv = 0

* Each code is its own sweep, up from the lowest supply, so that every
* point continues from the live one below it.
foreach code 0 16 31
  alterparam code = $code
  * start each power-up from rest: hints left from the last point
  * would seed the transient's first time point
  foreach zeroed hint_ng hint_pg hint_d2 hint_vref hint_s0 hint_tail hint_bias hint_s1 hint_s2 hint_s3 hint_s4 hint_s5 hint_kg hint_cs hint_xa hint_sr
    alterparam $zeroed = 0
  end
  alterparam start = 2.4
  reset
  * power up from 0 V and hint the operating point with the end
  save v(xdut.ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
  tran 0.1u 100u 0 0.2u uic
  .include benches/hints.control
  reset

  save v(vref) v(vdd) i(vdd) v(xdut.pg) v(xdut.d2)
  dc vdd 2.4 3.6 0.02

  * guard every point, judged by the post script
  let idd = -i(vdd)
  let point = 0
  while point < length(v(vref))
    let guard_vdd = v(vdd)[point]
    let guard_idd = idd[point]
    let guard_vref = v(vref)[point]
    let guard_pg = v(xdut.pg)[point]
    let guard_d2 = v(xdut.d2)[point]
    echo "guard code=$code vdd=$&guard_vdd idd=$&guard_idd vref=$&guard_vref pg=$&guard_pg d2=$&guard_d2"
    let point = point + 1
  end
  wrdata line_code$code v(vref)

  * take the peak-to-peak of VREF over the sweep, not just the ends
  let swing_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1e3
  echo "delta_mv_code$code = $&swing_mv"
  if swing_mv > delta_mv
    let delta_mv = swing_mv
  end
end

print delta_mv
.endc
.end
