Alcren output branch flat point

.include spice/alcren.spice
.include benches/vref_load.spice

.param code=16
.nodeset v(xdut.ng)=0.6 v(xdut.pg)={vdd-1.15} v(xdut.d2)={vdd-1.15}
.nodeset v(xdut.xstartup.kg)={vdd} v(vref)=1.0 v(xdut.s0)=0.7

vdd VDD 0 {vdd}
vbuf VBUF 0 {vdd}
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
* supply, out from 27 C both ways. A sweep started at -40 C can stop at its
* first point in an unstable balance of the loop, which moved the flat
* point at tt from 0.997 V to 0.884 V between two runs.
alter vdd dc=3.3
alter vbuf dc=3.3
option reltol=1e-4 gmin=1e-14
dc temp 27 125 1
set hot = $curplot
dc temp 27 -40 -1
set cold = $curplot

* guard both sweeps: IDD from half to twice the 6 uA budget, VREF live
foreach sweep $cold $hot
  setplot $sweep
  let idd = -i(vdd)
  let idd_low = vecmin(idd)
  let idd_high = vecmax(idd)
  let vref_low = vecmin(v(vref))
  let vref_high = vecmax(v(vref))
  echo "sweep $sweep: IDD $&idd_low to $&idd_high A, VREF $&vref_low to $&vref_high V"
  if (idd_low > 3e-6) & (idd_high < 12e-6) & (vref_low > 0.85) & (vref_high < 1.15)
    echo "guard passed"
  else
    echo "guard failed: sweep $sweep"
    quit 1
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
