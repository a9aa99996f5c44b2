Alcren OTA output current at start-up

* The pair is fully steered towards OUT, as while the core is still
* starting, and OUT is held at the core's gate voltage. The figure is the
* current that OUT then sources, over the current of the bias diode (MP1).

* supply with its source resistance
vdd SUP 0 {vdd}
rsup SUP VDD 10

* PG from a diode-connected MP1 at the core's branch current
xmp1 PG PG VDD VDD sg13_hv_pmos w=4u l=8u ng=1 m=1
ibias PG 0 1.9u

* INN 100 mV below PG, through the impedance of D2
einn INNSRC 0 PG 0 1
vstep INNSRC INNSTEP 0.1
rinn INNSTEP INN 30meg

* OUT held near the core's gate voltage
vout OUT 0 0.6

xdut VDD 0 PG INN PG OUT alcren_ota

.control
set num_threads=1
op

* check the bias before the figure
let pg = v(pg)
let source = i(vout)
let diode = 1.9u
echo "ota_leaf: PG at $&pg V, OUT sources $&source A"
if (pg < 0.5) | (pg > v(vdd) - 0.3)
  echo "ota_leaf: bias diode off"
  quit 1
end

let source_ratio = source / diode
print source_ratio
.endc
.end
