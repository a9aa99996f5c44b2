Alcren drawn top, VREF from a supply ramp
.include benches/vref_load.spice

* supply ramp with its source resistance
vdd SUP 0 pwl(0 0 10u {vdd})
rsup SUP VDD 10

* trim code 16, TRIM4 ramps with the supply
vtrim TRIMHI 0 pwl(0 0 10u {vdd})
rt0 T0 0 1k
rt1 T1 0 1k
rt2 T2 0 1k
rt3 T3 0 1k
rt4 T4 TRIMHI 1k

* device and next stage
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
vbuf VBUF 0 pwl(0 0 10u {vdd})
xload VREF 0 VBUF alcren_vref_load

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vref) i(vdd)

* start from all-zero
echo "top_leaf: ramping the supply, 200 us"
tran 50n 200u 0 0.2u uic

* read the end of the run
meas tran vref_end find v(vref) at=200u
meas tran idd_end avg i(vdd) from=190u to=200u
let vref_v = vref_end
let idd = -idd_end * 1e6
echo "top_leaf: supply current $&idd uA"
print vref_v
.endc
.end
