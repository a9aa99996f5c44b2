* resistor with a temperature coefficient
.param rval=1k
v1 a 0 1
r1 a 0 {rval} tc1=0.01
.end
