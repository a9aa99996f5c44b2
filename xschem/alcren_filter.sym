v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 40 -60 40 -60 -20 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDDF dir=inout}
T {VDDF} 55 -6 0 1 0.15 0.15 {}
