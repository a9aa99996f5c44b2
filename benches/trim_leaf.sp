Alcren trim switch on-resistance

* Code 16 closes MSW4 alone, which puts the highest source voltage on any
* closed switch. The bench rebuilds the string below S5 so that S4 sits at
* its real tap voltage at every corner.

* trim pins, TRIM4 from the supply
vdd SUP 0 {vdd}
rt4 SUP T4 1k
rt0 T0 0 1k
rt1 T1 0 1k
rt2 T2 0 1k
rt3 T3 0 1k

* String current, the core's PTAT drop across an RS of ten units. The
* 0.19 mV/K slope is 1 to 2% above the core's drop at every corner.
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
fstring 0 S5 vsense 1

* Segments 0 to 3 on the diode. The 16-unit segment is left out, so the
* switch carries the whole string current.
xb0_1 S1 S0 0 rppd w=1u l=12u m=1 b=0
xb1_1 S2 B1_1 0 rppd w=1u l=12u m=1 b=0
xb1_2 B1_1 S1 0 rppd w=1u l=12u m=1 b=0
xb2_1 S3 B2_1 0 rppd w=1u l=12u m=1 b=0
xb2_2 B2_1 B2_2 0 rppd w=1u l=12u m=1 b=0
xb2_3 B2_2 B2_3 0 rppd w=1u l=12u m=1 b=0
xb2_4 B2_3 S2 0 rppd w=1u l=12u m=1 b=0
xb3_1 S4 B3_1 0 rppd w=1u l=12u m=1 b=0
xb3_2 B3_1 B3_2 0 rppd w=1u l=12u m=1 b=0
xb3_3 B3_2 B3_3 0 rppd w=1u l=12u m=1 b=0
xb3_4 B3_3 B3_4 0 rppd w=1u l=12u m=1 b=0
xb3_5 B3_4 B3_5 0 rppd w=1u l=12u m=1 b=0
xb3_6 B3_5 B3_6 0 rppd w=1u l=12u m=1 b=0
xb3_7 B3_6 B3_7 0 rppd w=1u l=12u m=1 b=0
xb3_8 B3_7 S3 0 rppd w=1u l=12u m=1 b=0
xmd 0 0 S0 S0 sg13_hv_pmos w=33.6u l=2.8u ng=1 m=1

xdut 0 T0 T1 T2 T3 T4 S0 S1 S2 S3 S4 S5 alcren_trim

.control
set num_threads=1
save v(s0) v(s4) v(s5) i(vsense)
op

* guard the bias
let string = i(vsense)
let source = v(s4)
echo "string current $&string A, S0 at $&v(s0) V, S4 at $&source V"
if (string < 0.5u) | (string > 4u) | (source < 0.5) | (source > 1.1)
  echo "trim_leaf: bias out of range"
  quit 1
end

let ron_ohm = (v(s5) - v(s4)) / string
print ron_ohm
.endc
.end
