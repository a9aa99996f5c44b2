Alcren supply rejection
.include spice/alcren.spice
.include benches/vref_load.spice

* Seed the main nodes near their balance, since source stepping alone
* misses it at some corners and falls back to a transient operating point.
.nodeset v(xdut.ng)=0.6 v(xdut.pg)={vdd-1.15} v(xdut.d2)={vdd-1.15}
.nodeset v(xdut.xstartup.kg)={vdd} v(vref)=1.0 v(xdut.s0)=0.7

* Both supplies carry the ripple, and TRIM4 is tied to VDD so that
* code 16 ripples with it.
vdd VDD 0 dc {vdd} ac 1
vbuf VBUF 0 dc {vdd} ac 1

xdut VDD 0 VREF 0 0 0 0 VDD alcren
xload VREF 0 VBUF alcren_vref_load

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

* rejection at 10 kHz
ac dec 10 1 1meg
let rejection = -db(v(vref) / v(vdd))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1hz_db find rejection at=1
.endc
.end
