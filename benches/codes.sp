Alcren VREF against trim code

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

* supply, and trim pins that follow it
* the power-up transient ramps both in 10 us, as the function bench does;
* the operating points take the DC value
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vbuf VBUF 0 dc {vdd} pwl(0 0 10u {vdd})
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

* Every code runs at the run's own supply and temperature: give them with
* --at temp=27 --at vdd=3.3, because signoff voids a deck that sets its own.

* One power-up from 0 V at code 16, as the function bench runs it, hints
* the operating point of every code: the code moves only the string's
* taps, which the operating point solves from the same core. A power-up
* at each code met "timestep too small" at ff_hot (codes 7, 9 and 31).
alterparam code = 16
reset
save v(xdut.ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
tran 50n 200u 0 0.2u uic
.include benches/hints.control

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  save v(vref) i(vdd) v(vdd) v(xdut.pg) v(xdut.d2)
  op

  * guard the point, judged by the post script
  let guard_code = $code
  let guard_vdd = v(vdd)
  let guard_idd = -i(vdd)
  let guard_vref = v(vref)
  let guard_pg = v(xdut.pg)
  let guard_d2 = v(xdut.d2)
  echo "guard code=$code vdd=$&guard_vdd idd=$&guard_idd vref=$&guard_vref pg=$&guard_pg d2=$&guard_d2"

  * append the point to the data file
  wrdata codes.txt guard_code guard_vref guard_idd
  set appendwrite
  unset wr_vecnames

  * keep VREF at codes 0 and 31 for the mean step
  if $code = 0
    let vref_code0 = guard_vref
    set vref_first = "$&vref_code0"
  end
  let vref_code31 = guard_vref
  set vref_last = "$&vref_code31"
end

* mean step over the 31 steps from code 0 to code 31
let step_mv = ($vref_first - $vref_last) / 31 * 1000
print step_mv
.endc
.end
