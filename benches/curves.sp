Alcren VREF against temperature at the trimmed code

.include spice/alcren.spice
.include benches/vref_load.spice

.param code=16
.nodeset v(xdut.ng)=0.6 v(xdut.pg)={vdd-1.15} v(xdut.d2)={vdd-1.15}
.nodeset v(xdut.xstartup.kg)={vdd} v(vref)=1.0 v(xdut.s0)=0.7

* supply, and trim pins that follow it
vdd VDD 0 {vdd}
vbuf VBUF 0 {vdd}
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

* pick the code nearest 1.000 V at 27 C and 3.3 V by a plain scan, for the plot only
let corner_supply = @vdd[dc]
let best = 16
let best_error = 1
let code = 0
while code < 32
  alterparam code = $&code
  reset
  alter vdd dc=3.3
  option temp=27
  op
  let error = abs(v(vref) - 1.0)
  if error < best_error
    let best_error = error
    let best = code
  end
  let code = code + 1
end
alterparam code = $&best
reset
alter vdd dc=$&corner_supply

* Sweep the temperature at that code and the corner's supply, out from
* 27 C both ways. A sweep started at -40 C stopped at its first point in
* an unstable balance of the loop (VREF 0.80 V and IDD 2.1 uA at tt, which
* a transient leaves for 0.991 V within 10 us); from 27 C each point
* starts from the live one beside it.
option reltol=1e-4 gmin=1e-14
dc temp 27 125 1
set hot = $curplot
dc temp 27 -40 -1
set cold = $curplot

* both sweeps start from the same operating point at 27 C
let start_gap = abs(v(vref)[0] - {$hot}.v(vref)[0])
if start_gap > 0.5e-3
  echo "guard failed: the two sweeps start $&start_gap V apart at 27 C"
  quit 1
end

* guard every point of both sweeps, as the DC benches do at their ends,
* with IDD from half to twice the 6 uA budget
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
