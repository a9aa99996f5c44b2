Alcren output branch flat point

.include spice/alcren.spice
.include benches/vref_load.spice

.param code=16
.nodeset v(xdut.ng)=0.6 v(xdut.pg)=2.15 v(xdut.d2)=2.15
.nodeset v(xdut.xstartup.kg)=3.3 v(vref)=1.0 v(xdut.s0)=0.7

vdd VDD 0 3.3
vbuf VBUF 0 3.3
vtrim0 T0 0 0
vtrim1 T1 0 0
vtrim2 T2 0 0
vtrim3 T3 0 0
vtrim4 T4 0 3.3
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1

* sweep the temperature at 3.3 V and code 16
dc temp -40 125 1
let diode = v(xdut.s0)
let ptat = v(vref) - v(xdut.s0)

* scale the PTAT term to cancel the diode's slope end to end
let last = length(diode) - 1
let scale = -(diode[last] - diode[0]) / (ptat[last] - ptat[0])
let flat = diode + scale * ptat

* index 67 is 27 C
let flat_v = flat[67]
let box_mv = (vecmax(flat) - vecmin(flat)) * 1000
let diode_v = diode[67]
let ptat_v = ptat[67]
print flat_v box_mv scale diode_v ptat_v
.endc
.end
