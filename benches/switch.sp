Alcren trim switch resistance
.include spice/alcren.spice
.include benches/vref_load.spice

.param code=17

* Hint the live state, because the operating point often fails from
* scratch at ss_cold and ff_hot. The hint is released before convergence.
* PG and D2 sit one core PMOS source-gate voltage below VDD: 1.09 V at tt
* and 1.27 V at ss MOS, 125 C and 2.4 V, where a hint of 1.15 V left the
* operating point unsolved at every code. 1.25 V serves every corner and
* crossing that has been run.
.nodeset v(xdut.ng)=0.6 v(xdut.pg)={vdd-1.25} v(xdut.d2)={vdd-1.25}
.nodeset v(xdut.xstartup.kg)={vdd} v(vref)=1.0 v(xdut.s0)=0.7

* supply with its source resistance
vdd SUP 0 {vdd}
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
vbuf VBUF 0 {vdd}
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1
let guard_budget = 6e-6
let ron_ratio = 0

* Close one switch at a time with every lower segment in the string, so
* that the closed switch sits at its own tap voltage. Switches 0 to 3 are
* closed together with switch 4, the top segment: the taps of a switch
* depend only on MD and the segments below it, and bypassing the top
* segment keeps VREF inside the guard's 0.85 to 1.15 V at every code
* (code 1 gives 1.151 V at ss MOS, bcs rppd, 2.4 V and 125 C).
foreach bit 0 1 2 3 4
  let units = 2^$bit
  let code = units + 16
  if $bit = 4
    let code = 16
  end
  let top = $bit + 1
  alterparam code = $&code
  reset
  save v(vref) i(vdd) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s$bit) v(xdut.s$&top) @n.xdut.xcore.xmn1.nsg13_hv_nmos[ids]

  * Solve at the corner's supply, then take one 20 mV step towards 3 V.
  * An operating point that ngspice could not solve comes back as a
  * transient one, with capacitor currents in IDD, and the step exposes it.
  let supply = @vdd[dc]
  let step = 0.02
  if supply > 3.0
    let step = -0.02
  end
  let next = supply + step
  dc vdd $&supply $&next $&step
  let idd = -i(vdd)
  let mismatch_vref = abs(v(vref)[0] - v(vref)[1])
  let mismatch_idd = abs(idd[0] - idd[1])
  if (mismatch_vref > 0.5e-3) | (mismatch_idd > 0.01 * guard_budget)
    echo "guard failed: code $&code, a 20 mV supply step moves VREF by $&mismatch_vref V and IDD by $&mismatch_idd A"
    quit 1
  end

  * guard the operating point
  let guard_idd = idd[0]
  let guard_vref = v(vref)[0]
  let core = @n.xdut.xcore.xmn1.nsg13_hv_nmos[ids]
  let guard_core = core[0]
  echo "code $&code: IDD $&guard_idd A, core $&guard_core A, VREF $&guard_vref V"
  if (guard_idd > 0.5 * guard_budget) & (guard_idd < 2 * guard_budget) & (guard_vref > 0.85) & (guard_vref < 1.15)
    echo "guard passed"
  else
    echo "guard failed: code $&code"
    quit 1
  end

  * One unit's drop is the string current times the unit resistance. Take
  * it from the one-unit segment, or from the two-unit one when switch 0
  * is the closed one.
  let unit = v(xdut.s1)[0] - v(xdut.s0)[0]
  if $bit = 0
    let unit = (v(xdut.s2)[0] - v(xdut.s1)[0]) / 2
  end

  * The closed switch carries the string current less its segment's share
  let drop = v(xdut.s$&top)[0] - v(xdut.s$bit)[0]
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
