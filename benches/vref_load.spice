* VREF next stage

* The buffer's input pair sees VREF on one gate and its own output, held
* at 1.0 V here, on the other. Tail bias and drains come from the bench.
.subckt alcren_vref_load VREF VSS VBUF
xin_ref VBUF VREF TAIL VSS sg13_hv_nmos w=10u l=1u ng=1
xin_fb VBUF FB TAIL VSS sg13_hv_nmos w=10u l=1u ng=1
xtail TAIL BIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
xbias BIAS BIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
xsample VREF VSS cap_cmim w=36.5u l=36.5u
vfb FB VSS 1.0
ibias VBUF BIAS 2u

* A bleed gives BIAS a DC path before its diode conducts, because an
* operating point from a floating BIAS left Newton unsolved at every corner.
rbleed BIAS VSS 10meg
.ends alcren_vref_load
