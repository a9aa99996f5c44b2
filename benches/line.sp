Alcren line regulation
.include spice/alcren.spice
.include benches/vref_load.spice

.param code=16 start=3.6

* Hint the live state at the sweep's first point, because the operating
* point often fails from scratch at ss_cold and ff_hot. The hint is released
* before the solution converges.
.nodeset v(xdut.ng)=0.6 v(xdut.pg)={start-1.15} v(xdut.d2)={start-1.15}
.nodeset v(xdut.xstartup.kg)={start} v(vref)=1.0 v(xdut.s0)=0.7

* supply with its source resistance
vdd SUP 0 {vdd}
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
vbuf VBUF 0 {vdd}
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1
let guard_budget = 6e-6
let delta_mv = 0

foreach code 0 16 31
  alterparam code = $code

  * sweep down, then up, each from its own operating point
  alterparam start = 3.6
  reset
  save v(vref) v(vdd) i(vdd)
  dc vdd 3.6 2.4 -0.02
  set down = $curplot
  alterparam start = 2.4
  reset
  save v(vref) v(vdd) i(vdd) @n.xdut.xcore.xmn1.nsg13_hv_nmos[ids]
  dc vdd 2.4 3.6 0.02
  let last = length(v(vref)) - 1
  let idd = -i(vdd)
  let core = @n.xdut.xcore.xmn1.nsg13_hv_nmos[ids]
  let down_vref = {$down}.v(vref)
  let down_idd = -{$down}.vdd#branch

  * An operating point that ngspice could not solve comes back as a
  * transient one, with capacitor currents in IDD. Compare each fresh end
  * with the other sweep's continuation, so such a point voids the run.
  let mismatch_vref = max(abs(v(vref)[0] - down_vref[last]), abs(v(vref)[last] - down_vref[0]))
  let mismatch_idd = max(abs(idd[0] - down_idd[last]), abs(idd[last] - down_idd[0]))
  if (mismatch_vref > 0.5e-3) | (mismatch_idd > 0.01 * guard_budget)
    echo "guard failed: code $code, the sweeps disagree at an end by $&mismatch_vref V and $&mismatch_idd A"
    quit 1
  end
  echo "code $code: the sweeps agree at both ends within $&mismatch_vref V and $&mismatch_idd A"

  * guard both ends of the sweep
  foreach point 0 $&last
    let guard_vdd = v(vdd)[$point]
    let guard_idd = idd[$point]
    let guard_core = core[$point]
    let guard_vref = v(vref)[$point]
    echo "code $code at $&guard_vdd V: IDD $&guard_idd A, core $&guard_core A, VREF $&guard_vref V"
    if (guard_idd > 0.5 * guard_budget) & (guard_idd < 2 * guard_budget) & (guard_vref > 0.85) & (guard_vref < 1.15)
      echo "guard passed"
    else
      echo "guard failed: code $code at $&guard_vdd V"
      quit 1
    end
  end

  * take the peak-to-peak of VREF over both sweeps, not just the ends
  let swing = max(vecmax(v(vref)), vecmax(down_vref)) - min(vecmin(v(vref)), vecmin(down_vref))
  let swing_mv = swing * 1e3
  echo "delta_mv_code$code = $&swing_mv"
  if swing_mv > delta_mv
    let delta_mv = swing_mv
  end
end

print delta_mv
.endc
.end
