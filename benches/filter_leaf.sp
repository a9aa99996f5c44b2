Alcren supply filter loss at 5 MHz

* supply with a unit AC ripple
vdd VDD 0 {vdd} ac 1

* the reference's own current
iload VDDF 0 12u

xdut VDD 0 VDDF alcren_filter

.control
set num_threads=1
save v(vdd) v(vddf)
op

* report the DC drop
let drop_mv = (v(vdd) - v(vddf)) * 1000
echo "VDD at $&v(vdd) V, VDDF at $&v(vddf) V, load 12 uA"
if (drop_mv < 50) | (drop_mv > 400)
  echo "filter_leaf: drop out of range"
  quit 1
end
print drop_mv

* loss at 5 MHz
ac lin 1 5meg 5meg
let loss_5meg_db = 20 * log10(abs(v(vdd) / v(vddf)))
print loss_5meg_db
.endc
.end
