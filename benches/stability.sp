Alcren loop stability
.include build/probe/alcren_probed.spice
.include benches/vref_load.spice

* Seed the main nodes near their balance, since source stepping alone
* misses it at some corners and falls back to a transient operating point.
.nodeset v(ng)=0.6 v(ngo)=0.6 v(xdut.pg)={vdd-1.15} v(xdut.d2)={vdd-1.15}
.nodeset v(xdut.xstartup.kg)={vdd} v(vref)=1.0 v(xdut.s0)=0.7

* supply and code 16
vdd VDD 0 {vdd}
vbuf VBUF 0 {vdd}
vt0 T0 0 0
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 0
vt4 T4 0 {vdd}

xdut VDD 0 VREF T0 T1 T2 T3 T4 NGO NG alcren_probed
xload VREF 0 VBUF alcren_vref_load

* Tian's probe between the OTA output (NGO) and the rest of NG
vprobe NG NGO dc 0 ac 1
iprobe 0 NG dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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

* voltage injection
ac dec 100 0.1 1g

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 0.1 1g

* loop gain, positive at low frequency for negative feedback
let tian = 2 * (ac1.i(vprobe) * v(ng) - ac1.v(ng) * i(vprobe)) + ac1.v(ng) + i(vprobe)
let loop_gain = tian / (1 - tian)

* Write the closed-loop impedance at NG too, so that the margin can be
* checked against the count of right-half-plane poles.
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
let node_re = real(v(ng))
let node_im = imag(v(ng))
wrdata loop_gain.txt loop_re loop_im node_re node_im
.endc
.end
