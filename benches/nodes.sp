Alcren loop node table

.include spice/alcren.spice
.include benches/vref_load.spice

* The hints are the end of a power-up transient at the same corner, code
* and supply, so that no corner depends on values tuned to another.
* Gear integration: the trapezoidal rule leaves the kit's MOS internal
* nodes ringing from step to step, and an operating point from such
* hints can fail. The tighter tolerance keeps the power-up from stalling
* on the core's SR node in some mismatch samples.
.option method=gear reltol=1e-4
.include benches/hints.spice

* The supplies ramp in the hinting transient, because a step from rest
* can stall it on the core's SR node with the supply filter.
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vbuf VBUF 0 dc {vdd} pwl(0 0 10u {vdd})
vtrim0 T0 0 0
vtrim1 T1 0 0
vtrim2 T2 0 0
vtrim3 T3 0 0
vtrim4 T4 0 {vdd}
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1

* power up from 0 V and hint the operating point with the end
save v(xdut.ng) v(xdut.pg) v(xdut.d2) v(vref) v(xdut.s0) v(xload.tail) v(xload.bias) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.xstartup.kg) v(xdut.xota.cs) v(xdut.xota.xa) v(xdut.xcore.sr)
tran 0.1u 100u 0 0.2u uic
.include benches/hints.control
reset

* operating point, judged by the post script's guard
save all
op
let idd = -i(vdd)
let supply = v(vdd)
echo "guard code=16 vdd=$&supply idd=$&idd vref=$&v(vref) pg=$&v(xdut.pg) d2=$&v(xdut.d2)"

* sum the MN2 units and RS
let gm2 = @n.xdut.xcore.xmn2_1.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_2.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_3.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_4.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_5.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_6.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_7.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_8.nsg13_hv_nmos[gm]
let gds2 = @n.xdut.xcore.xmn2_1.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_2.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_3.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_4.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_5.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_6.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_7.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_8.nsg13_hv_nmos[gds]
let cdd2 = @n.xdut.xcore.xmn2_1.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_2.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_3.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_4.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_5.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_6.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_7.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_8.nsg13_hv_nmos[cdd]
let cgg2 = @n.xdut.xcore.xmn2_1.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_2.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_3.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_4.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_5.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_6.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_7.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_8.nsg13_hv_nmos[cgg]
let rs = @n.xdut.xcore.xrrs1.nr1[r_dc] + @n.xdut.xcore.xrrs2.nr1[r_dc] + @n.xdut.xcore.xrrs3.nr1[r_dc] + @n.xdut.xcore.xrrs4.nr1[r_dc] + @n.xdut.xcore.xrrs5.nr1[r_dc] + @n.xdut.xcore.xrrs6.nr1[r_dc] + @n.xdut.xcore.xrrs7.nr1[r_dc] + @n.xdut.xcore.xrrs8.nr1[r_dc] + @n.xdut.xcore.xrrs9.nr1[r_dc] + @n.xdut.xcore.xrrs10.nr1[r_dc]
let rg = @n.xdut.xcore.xrg1.nr1[r_dc] + @n.xdut.xcore.xrg2.nr1[r_dc]
let cc = @c.xdut.xota.xcc1.c1[capacitance]

* NG: OTA output against MN1's gate, the start-up's kick and floor devices
* and the Miller capacitor taken to ground; MN2's gates hang behind RG
let ng_r = 1 / (@n.xdut.xota.xmpb.nsg13_hv_pmos[gds] + @n.xdut.xota.xmnb.nsg13_hv_nmos[gds])
let ng_c = @n.xdut.xota.xmpb.nsg13_hv_pmos[cdd] + @n.xdut.xota.xmnb.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn1.nsg13_hv_nmos[cgg] + @n.xdut.xstartup.xmk.nsg13_hv_pmos[cdd] + @n.xdut.xstartup.xmr.nsg13_hv_nmos[cdd] + cc

* NGF: the gate resistor RG1 + RG2 into the gates of the eight MN2 units
let ngf_pole_mhz = 1 / (2 * pi * rg * cgg2) / 1e6

* D2: MP2 against the degenerated MN2
let mn2_r = (1 + gm2 * rs) / gds2 + rs
let d2_r = 1 / (@n.xdut.xcore.xmp2.nsg13_hv_pmos[gds] + 1 / mn2_r)
let d2_c = @n.xdut.xcore.xmp2.nsg13_hv_pmos[cdd] + cdd2 + @n.xdut.xota.xmpb.nsg13_hv_pmos[cgg] + cc

* PG: diode MP1 and every PMOS gate on it
let pg_r = 1 / (@n.xdut.xcore.xmp1.nsg13_hv_pmos[gm] + @n.xdut.xcore.xmp1.nsg13_hv_pmos[gds] + @n.xdut.xcore.xmn1.nsg13_hv_nmos[gds])
let pg_c = @n.xdut.xcore.xmp1.nsg13_hv_pmos[cgg] + @n.xdut.xcore.xmp2.nsg13_hv_pmos[cgg] + @n.xdut.xoutput.xmp3.nsg13_hv_pmos[cgg] + @n.xdut.xstartup.xms.nsg13_hv_pmos[cgg] + @n.xdut.xota.xmpt.nsg13_hv_pmos[cgg] + @n.xdut.xota.xmpa.nsg13_hv_pmos[cgg] + @n.xdut.xstartup.xmdp.nsg13_hv_pmos[cgg] + @n.xdut.xstartup.xmdn.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn1.nsg13_hv_nmos[cdd]

* print resistance, capacitance and pole of each node
let ng_mohm = ng_r / 1e6
let ng_pf = ng_c * 1e12
let ng_pole_khz = 1 / (2 * pi * ng_r * ng_c) / 1e3
let d2_mohm = d2_r / 1e6
let d2_pf = d2_c * 1e12
let d2_pole_khz = 1 / (2 * pi * d2_r * d2_c) / 1e3
let pg_kohm = pg_r / 1e3
let pg_pf = pg_c * 1e12
let pg_pole_khz = 1 / (2 * pi * pg_r * pg_c) / 1e3
let rg_kohm = rg / 1e3
let ngf_pf = cgg2 * 1e12
print ng_mohm ng_pf ng_pole_khz rg_kohm ngf_pf ngf_pole_mhz d2_mohm d2_pf d2_pole_khz pg_kohm pg_pf pg_pole_khz
.endc
.end
