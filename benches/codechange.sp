Alcren trim code changes
.include spice/alcren.spice
.include benches/vref_load.spice

* supply ramp with its source resistance
vdd SUP 0 pwl(0 0 10u {vdd})
rsup SUP VDD 10

* change times and the register's input edge
.param first=100u second=200u third=300u edge=2n

* trim register output stage
*
* Each pin is driven by an inverter from VDD, because a register's own
* output resistance and edge set the charge that the switch gates kick
* into the string, and its shoot-through current flows in the same supply
* resistance.
.subckt codechange_driver IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends codechange_driver

* inverted register state, code 16 from power-up, then 31, 0 and 16
vlow LOW 0 pwl(0 0 10u {vdd} {first} {vdd} {first + edge} 0 {second} 0 {second + edge} {vdd})
vhigh HIGH 0 pwl(0 0 {second} 0 {second + edge} {vdd} {third} {vdd} {third + edge} 0)
xdrive0 LOW TRIM0 VDD 0 codechange_driver
xdrive1 LOW TRIM1 VDD 0 codechange_driver
xdrive2 LOW TRIM2 VDD 0 codechange_driver
xdrive3 LOW TRIM3 VDD 0 codechange_driver
xdrive4 HIGH TRIM4 VDD 0 codechange_driver

* device and next stage
xdut VDD 0 VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 alcren
vbuf VBUF 0 pwl(0 0 10u {vdd})
xload VREF 0 VBUF alcren_vref_load

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

* power-up and three changes, 100 us apart
tran 50n 400u 0 0.1u uic
wrdata codechange.txt v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
