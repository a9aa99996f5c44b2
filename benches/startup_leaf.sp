Alcren start-up kick current

* The core is off, so PG sits at VDD and the sense device is dark. The
* pull-down holds KG low and the kick drives NG, which is held at the core's
* gate voltage.

* supply with its source resistance
vdd SUP 0 {vdd}
rsup SUP VDD 10

* PG at VDD through MP1's small-signal resistance
rpg VDD PG 75k

* NG held near the core's gate voltage
vng NG 0 0.6

xdut VDD 0 PG NG alcren_startup

.control
set num_threads=1
op

* check that the sense device is off before the figure
let pg = v(pg)
let kick = i(vng)
echo "startup_leaf: PG at $&pg V, kick into NG $&kick A"
if (pg < v(vdd) - 0.01)
  echo "startup_leaf: PG not at the supply"
  quit 1
end

let kick_ua = kick * 1e6
print kick_ua
.endc
.end
