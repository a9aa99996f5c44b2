Alcren loop node table

.include spice/alcren.spice
.include benches/vref_load.spice

.nodeset v(xdut.ng)=0.6 v(xdut.pg)={vdd-1.15} v(xdut.d2)={vdd-1.15}
.nodeset v(xdut.xstartup.kg)={vdd} v(vref)=1.0 v(xdut.s0)=0.7

vdd VDD 0 {vdd}
vbuf VBUF 0 {vdd}
vtrim0 T0 0 0
vtrim1 T1 0 0
vtrim2 T2 0 0
vtrim3 T3 0 0
vtrim4 T4 0 {vdd}
xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren
xload VREF 0 VBUF alcren_vref_load

.control
set num_threads=1
op

* guard the operating point
let idd = -i(vdd)
let vref = v(vref)
if (idd > 3u) & (idd < 12u) & (vref > 0.85) & (vref < 1.15)
  echo "guard passed"
else
  echo "guard failed: IDD $&idd A, VREF $&vref V"
  quit 1
end

* sum the MN2 units and RS
let gm2 = @n.xdut.xcore.xmn2_1.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_2.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_3.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_4.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_5.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_6.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_7.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn2_8.nsg13_hv_nmos[gm]
let gds2 = @n.xdut.xcore.xmn2_1.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_2.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_3.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_4.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_5.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_6.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_7.nsg13_hv_nmos[gds] + @n.xdut.xcore.xmn2_8.nsg13_hv_nmos[gds]
let cdd2 = @n.xdut.xcore.xmn2_1.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_2.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_3.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_4.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_5.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_6.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_7.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn2_8.nsg13_hv_nmos[cdd]
let cgg2 = @n.xdut.xcore.xmn2_1.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_2.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_3.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_4.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_5.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_6.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_7.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xmn2_8.nsg13_hv_nmos[cgg]
let rs = @n.xdut.xcore.xrrs1.nr1[r_dc] + @n.xdut.xcore.xrrs2.nr1[r_dc] + @n.xdut.xcore.xrrs3.nr1[r_dc] + @n.xdut.xcore.xrrs4.nr1[r_dc] + @n.xdut.xcore.xrrs5.nr1[r_dc] + @n.xdut.xcore.xrrs6.nr1[r_dc] + @n.xdut.xcore.xrrs7.nr1[r_dc] + @n.xdut.xcore.xrrs8.nr1[r_dc] + @n.xdut.xcore.xrrs9.nr1[r_dc] + @n.xdut.xcore.xrrs10.nr1[r_dc] + @n.xdut.xcore.xrrs11.nr1[r_dc] + @n.xdut.xcore.xrrs12.nr1[r_dc]

* NG: OTA output against the core gates, the Miller cap taken to ground
let ng_r = 1 / (@n.xdut.xota.xmpb.nsg13_hv_pmos[gds] + @n.xdut.xota.xmnb.nsg13_hv_nmos[gds])
let ng_c = @n.xdut.xota.xmpb.nsg13_hv_pmos[cdd] + @n.xdut.xota.xmnb.nsg13_hv_nmos[cdd] + @n.xdut.xcore.xmn1.nsg13_hv_nmos[cgg] + cgg2 + @n.xdut.xstartup.xmk.nsg13_hv_pmos[cdd] + @c.xdut.xota.xcc.c1[capacitance] + @c.xdut.xwire_ng.c1[capacitance]

* D2: MP2 against the degenerated MN2
let mn2_r = (1 + gm2 * rs) / gds2 + rs
let d2_r = 1 / (@n.xdut.xcore.xmp2.nsg13_hv_pmos[gds] + 1 / mn2_r)
let d2_c = @n.xdut.xcore.xmp2.nsg13_hv_pmos[cdd] + cdd2 + @n.xdut.xota.xmpb.nsg13_hv_pmos[cgg] + @n.xdut.xota.xmptb.nsg13_hv_pmos[cgg] + @c.xdut.xota.xcc.c1[capacitance] + @c.xdut.xwire_d2.c1[capacitance]

* PG: diode MP1 and every PMOS gate on it
let pg_r = 1 / (@n.xdut.xcore.xmp1.nsg13_hv_pmos[gm] + @n.xdut.xcore.xmp1.nsg13_hv_pmos[gds] + @n.xdut.xcore.xmn1.nsg13_hv_nmos[gds])
let pg_c = @n.xdut.xcore.xmp1.nsg13_hv_pmos[cgg] + @n.xdut.xcore.xmp2.nsg13_hv_pmos[cgg] + @n.xdut.xoutput.xmp3.nsg13_hv_pmos[cgg] + @n.xdut.xstartup.xms.nsg13_hv_pmos[cgg] + @n.xdut.xota.xmpt.nsg13_hv_pmos[cgg] + @n.xdut.xota.xmpa.nsg13_hv_pmos[cgg] + @n.xdut.xcore.xmn1.nsg13_hv_nmos[cdd] + @c.xdut.xwire_pg.c1[capacitance]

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
print ng_mohm ng_pf ng_pole_khz d2_mohm d2_pf d2_pole_khz pg_kohm pg_pf pg_pole_khz
.endc
.end
