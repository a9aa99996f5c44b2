Alcren output branch flat point

.include spice/alcren.spice
.include benches/vref_load.spice

.param code=16
* The hints are the end of a power-up transient at the same corner, code
* and supply, so that no corner depends on values tuned to another.
* Gear integration: the trapezoidal rule leaves the kit's MOS internal
* nodes ringing from step to step, and an operating point from such
* hints can fail. The tighter tolerance keeps the power-up from stalling
* on the core's SR node in some mismatch samples.
.option method=gear reltol=1e-4
.include benches/hints.spice

* The supplies ramp in the hinting transient, because a step from rest
* can stall it on the core's SR node with the supply filter.
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vbuf VBUF 0 dc {vdd} pwl(0 0 10u {vdd})
vtrim0 T0 0 0
vtrim1 T1 0 0
vtrim2 T2 0 0
vtrim3 T3 0 0
etrim4 T4 0 VDD 0 1
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1

* Sweep the temperature at 3.3 V and code 16, whatever the corner's
* supply, out from 27 C both ways, each from the hinted operating point
alter vdd dc=3.3
alter vbuf dc=3.3
option temp=27
* power up from 0 V and hint the operating point with the end
save v(xdut.ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
tran 0.1u 100u 0 0.2u uic
.include benches/hints.control
reset
alter vdd dc=3.3
alter vbuf dc=3.3
save v(vref) i(vdd) v(vdd) v(xdut.s0) v(xdut.pg) v(xdut.d2)
option reltol=1e-4 gmin=1e-14
dc temp 27 125 1
set hot = $curplot
dc temp 27 -40 -1
set cold = $curplot

* guard every point of both sweeps, judged by the post script
set guard_supply = 3.3
foreach sweep $cold $hot
  setplot $sweep
  let idd = -i(vdd)
  let point = 0
  while point < length(v(vref))
    let guard_idd = idd[point]
    let guard_vref = v(vref)[point]
    let guard_pg = v(xdut.pg)[point]
    let guard_d2 = v(xdut.d2)[point]
    echo "guard code=16 vdd=$guard_supply idd=$&guard_idd vref=$&guard_vref pg=$&guard_pg d2=$&guard_d2"
    let point = point + 1
  end
end

* the cold sweep ends at -40 C, the hot one at 125 C; both start at 27 C
setplot $cold
let cold_last = length(v(vref)) - 1
let diode_cold = v(xdut.s0)[cold_last]
let ptat_cold = v(vref)[cold_last] - v(xdut.s0)[cold_last]
let diode_v = v(xdut.s0)[0]
let ptat_v = v(vref)[0] - v(xdut.s0)[0]
let cold_diode = v(xdut.s0)
let cold_ptat = v(vref) - v(xdut.s0)
setplot $hot
let hot_last = length(v(vref)) - 1
let diode_hot = v(xdut.s0)[hot_last]
let ptat_hot = v(vref)[hot_last] - v(xdut.s0)[hot_last]

* scale the PTAT term to cancel the diode's slope end to end
let scale = -(diode_hot - {$cold}.diode_cold) / (ptat_hot - {$cold}.ptat_cold)
let flat_hot = v(xdut.s0) + scale * (v(vref) - v(xdut.s0))
let flat_cold = {$cold}.cold_diode + scale * {$cold}.cold_ptat
let flat_high = vecmax(flat_hot)
let flat_low = vecmin(flat_hot)
if vecmax(flat_cold) > flat_high
  let flat_high = vecmax(flat_cold)
end
if vecmin(flat_cold) < flat_low
  let flat_low = vecmin(flat_cold)
end
let flat_v = {$cold}.diode_v + scale * {$cold}.ptat_v
let box_mv = (flat_high - flat_low) * 1000
let diode_v = {$cold}.diode_v
let ptat_v = {$cold}.ptat_v
print flat_v box_mv scale diode_v ptat_v
.endc
.end
