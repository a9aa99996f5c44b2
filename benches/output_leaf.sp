Alcren output branch at code 0

* The bench mirrors a PTAT current, as the core does, and leaves every tap
* open. The figure is the number of unit steps from VREF down to 1.000 V,
* which is the trim code that the part would need.
.include benches/vref_load.spice

* supply with its source resistance
vdd SUP 0 {vdd}
rsup SUP VDD 10

* Core current, the PTAT drop across an RS of ten units. The 0.19 mV/K
* slope is 1 to 2% above the core's drop at every corner.
bptat PTAT 0 v = 0.19m * (temper + 273.15)
vsense PTAT R0 0
xrs1 R0 R1 0 rppd w=1u l=12u m=1 b=0
xrs2 R1 R2 0 rppd w=1u l=12u m=1 b=0
xrs3 R2 R3 0 rppd w=1u l=12u m=1 b=0
xrs4 R3 R4 0 rppd w=1u l=12u m=1 b=0
xrs5 R4 R5 0 rppd w=1u l=12u m=1 b=0
xrs6 R5 R6 0 rppd w=1u l=12u m=1 b=0
xrs7 R6 R7 0 rppd w=1u l=12u m=1 b=0
xrs8 R7 R8 0 rppd w=1u l=12u m=1 b=0
xrs9 R8 R9 0 rppd w=1u l=12u m=1 b=0
xrs10 R9 0 0 rppd w=1u l=12u m=1 b=0

* PG from a diode-connected copy of MP1 that sinks the core current
xmp1 PG PG VDD VDD sg13_hv_pmos w=4u l=8u ng=1 m=1
fcore PG 0 vsense 1

* device and next stage
xdut VDD 0 PG VREF S0 S1 S2 S3 S4 S5 alcren_output
vbuf VBUF 0 {vdd}
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1
save v(vref) v(pg) v(s0) v(s1) i(vsense)
op

* guard the bias
let core = i(vsense)
let unit = v(s1) - v(s0)
echo "core current $&core A, PG at $&v(pg) V, S0 at $&v(s0) V, VREF at $&v(vref) V, unit drop $&unit V"
if (core < 0.5u) | (core > 4u) | (v(s0) < 0.4) | (unit < 1m)
  echo "output_leaf: bias out of range"
  quit 1
end

let code_for_1v = (v(vref) - 1.0) / unit
print code_for_1v
.endc
.end
