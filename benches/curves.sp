Alcren VREF against temperature at the trimmed code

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

* supply, and trim pins that follow it; the power-up transients ramp
* both in 10 us, as the function bench does (a step from 0 V stalls the
* tt transient at 0.57 us with the timestep too small), and vsup moves the
* ramp's end and the DC value together
.param vsup={vdd}
vdd VDD 0 dc {vsup} pwl(0 0 10u {vsup})
vbuf VBUF 0 dc {vsup} pwl(0 0 10u {vsup})
etrim0 T0 0 VDD 0 {floor(code/1)%2}
etrim1 T1 0 VDD 0 {floor(code/2)%2}
etrim2 T2 0 VDD 0 {floor(code/4)%2}
etrim3 T3 0 VDD 0 {floor(code/8)%2}
etrim4 T4 0 VDD 0 {floor(code/16)%2}
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=27

* pick the code by successive approximation at 27 C and 3.3 V, for the plot
* only. One power-up from 0 V at code 16 hints the operating point of every
* trial code, as in the codes bench: the code moves only the string's taps.
* vectors made before the first analysis live in the const plot, which
* every later plot sees
let corner_supply = @vdd[dc]
let best = 0
let trial = 0
alterparam code = 16
alterparam vsup = 3.3
reset
option temp=27
save v(xdut.ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
tran 0.1u 100u 0 0.2u uic
.include benches/hints.control

foreach bit 16 8 4 2 1
  let trial = best + $bit
  alterparam code = $&trial
  reset
  option temp=27
  op
  if v(vref) >= 1.0
    let best = trial
  end
end

* Sweep the temperature at that code and the corner's supply, out from
* 27 C both ways, each from the hinted operating point
alterparam code = $&best
* start each power-up from rest: hints left from the last point
* would seed the transient's first time point
foreach zeroed hint_ng hint_pg hint_d2 hint_vref hint_s0 hint_tail hint_bias hint_s1 hint_s2 hint_s3 hint_s4 hint_s5 hint_kg hint_cs hint_xa hint_sr
  alterparam $zeroed = 0
end
alterparam vsup = $&corner_supply
reset
option temp=27
* power up from 0 V and hint the operating point with the end
save v(xdut.ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
tran 0.1u 100u 0 0.2u uic
.include benches/hints.control
alterparam vsup = $&corner_supply
reset
save v(vref) i(vdd) v(vdd) v(xdut.pg) v(xdut.d2)
option reltol=1e-4 gmin=1e-14
dc temp 27 125 1
set hot = $curplot
dc temp 27 -40 -1
set cold = $curplot

* guard every point of both sweeps, judged by the post script
set guard_supply = "$&corner_supply"
foreach sweep $cold $hot
  setplot $sweep
  let idd = -i(vdd)
  let point = 0
  while point < length(v(vref))
    let guard_idd = idd[point]
    let guard_vref = v(vref)[point]
    let guard_pg = v(xdut.pg)[point]
    let guard_d2 = v(xdut.d2)[point]
    echo "guard code=$&best vdd=$guard_supply idd=$&guard_idd vref=$&guard_vref pg=$&guard_pg d2=$&guard_d2"
    let point = point + 1
  end
end

* one file, cold half then hot half; the plot sorts by temperature
setplot $cold
wrdata curves.txt v(vref) idd
unset wr_vecnames
set appendwrite
setplot $hot
wrdata curves.txt v(vref) idd
let curve_code = best
let curve_supply = corner_supply
print curve_code curve_supply
.endc
.end
