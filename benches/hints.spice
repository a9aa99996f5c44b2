* Operating-point hints

* zero until a power-up transient sets them
.param hint_ng=0 hint_pg=0 hint_d2=0 hint_vref=0 hint_s0=0 hint_tail=0 hint_bias=0
.param hint_s1=0 hint_s2=0 hint_s3=0 hint_s4=0 hint_s5=0
.param hint_kg=0 hint_cs=0 hint_xa=0 hint_sr=0
.nodeset v(xdut.ng)={hint_ng} v(xdut.pg)={hint_pg} v(xdut.d2)={hint_d2}
.nodeset v(vref)={hint_vref} v(xdut.s0)={hint_s0}
.nodeset v(xload.tail)={hint_tail} v(xload.bias)={hint_bias}
.nodeset v(xdut.s1)={hint_s1} v(xdut.s2)={hint_s2} v(xdut.s3)={hint_s3} v(xdut.s4)={hint_s4} v(xdut.s5)={hint_s5}
.nodeset v(xdut.xstartup.kg)={hint_kg} v(xdut.xota.cs)={hint_cs} v(xdut.xota.xa)={hint_xa} v(xdut.xcore.sr)={hint_sr}
