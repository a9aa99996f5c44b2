Alcren core balance current

* The bench stands in for the OTA. D2 follows PG through a unity VCVS, so
* the two core PMOS devices see equal voltages, and NG is swept until the
* VCVS carries no current. There MN2 and its RS draw exactly what MP2
* gives, and the supply feeds two equal branches.

* supply with its source resistance
vdd SUP 0 {vdd}
rsup SUP VDD 10

* gate drive, standing in for the OTA output
vng NGS 0 0.8
rng NGS NG 1k

* D2 held at the PG voltage through a sense source
ed2 D2S 0 PG 0 1
vsense D2S D2X 0
rd2 D2X D2 1k

xdut VDD 0 NG PG D2 alcren_core

.control
set num_threads=1
save i(vsense) i(vdd) v(ng) v(pg)

* Sweep NG upwards from below threshold. The zero-current state also
* gives no VCVS current, so only the last crossing counts: below it MN2
* outdraws MP2 and the VCVS feeds D2, above it RS throttles MN2.
dc vng 0.3 1.8 1m
meas dc ng_balance when i(vsense)=0 fall=last
let idd = -i(vdd)
meas dc idd_balance find idd at=ng_balance
meas dc pg_balance find v(pg) at=ng_balance
let core = idd_balance / 2 * 1e6
echo "balance: NG $&ng_balance V, PG $&pg_balance V"
echo "core_ua = $&core"
.endc
.end
