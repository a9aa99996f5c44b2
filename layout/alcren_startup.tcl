# Start-up leaf layout

source layout/common.tcl

drc off
load alcren_startup
puts "alcren_startup: placing devices"

# Place one generated device with its channel centre at x y
proc device {name type x y orientation args} {
    place_generated alcren_startup $name $type $x $y $orientation {*}$args
}

# Link two strips at y1 and y2 through a Metal1 riser at x_outside
proc link {x_strip x_outside y1 y2} {
    set left [expr {min($x_strip, $x_outside) - 0.15}]
    set right [expr {max($x_strip, $x_outside) + 0.15}]
    rect metal1 $left [expr {$y1 - 0.1}] $right [expr {$y1 + 0.1}]
    rect metal1 $left [expr {$y2 - 0.1}] $right [expr {$y2 + 0.1}]
    rect metal1 [expr {$x_outside - 0.15}] [expr {min($y1, $y2) - 0.1}] \
        [expr {$x_outside + 0.15}] [expr {max($y1, $y2) + 0.1}]
}

# Set the rows, bottom to top
set rail_height 0.8
set stack_pitch 1.4
set stack_y1 [expr {$rail_height + 1.0 + 3 * $stack_pitch}]
set kg_bus [list [expr {$stack_y1 + 1.0}] [expr {$stack_y1 + 1.4}]]
set well_bottom [expr {[lindex $kg_bus 1] + 1.2}]
set kick_y [expr {$well_bottom + 1.7}]
set sense_y [expr {$well_bottom + 5.0}]
set pg_bus [list [expr {$sense_y + 4.7}] [expr {$sense_y + 5.1}]]
set vdd_rail [list [expr {[lindex $pg_bus 1] + 0.6}] [expr {[lindex $pg_bus 1] + 1.8}]]
lassign $vdd_rail vdd_bottom vdd_top

# Set the columns
set sense_x 6.0
set sense_w 4.0
set sense_l 8.0
set sense_strip [expr {$sense_l / 2.0 + 0.19}]
set kick_x 19.5
set stack_x 28.0
set stack_end 25.19
set width [expr {$stack_x + $stack_end + 1.2}]

# Set the floor's rows and columns
set floor_x 20.0
set floor_y [expr {$sense_y + 2.9}]
set floor_bus [list [expr {$floor_y - 1.35}] [expr {$floor_y - 0.95}]]
set row_y [expr {$kick_y + 1.9}]
set tie_bus [list [expr {$row_y + 1.4}] [expr {$row_y + 2.6}]]
set mdn_x 30.0
set mrd_x 34.0
set mr_x 42.0

# Place the sense and kick devices, the kick mirrored so its drain faces NG.
# The narrow devices get no Metal2 on their strips, because such islands
# would fall below the minimum area.
device MS sg13_hv_pmos $sense_x $sense_y 0 w $sense_w l $sense_l nf 1 botc 0 viagate 0
device MK sg13_hv_pmos $kick_x $kick_y h w 0.5 l 10 nf 1 topc 0 viadrn 0

# Place the pull-down stack, every other device mirrored so the chain folds
for {set index 1} {$index <= 4} {incr index} {
    set y [expr {$stack_y1 - ($index - 1) * $stack_pitch}]
    set stack_y($index) $y
    set orientation [expr {$index % 2 ? 0 : "h"}]
    device MPD$index sg13_hv_nmos $stack_x $y $orientation w 0.3 l 50 nf 1 botc 0 viasrc 0 viadrn 0
}

# Place the floor: MDP in the well, the three NMOS in one row right of it.
# MR lies on its side so its drain faces the NG wire below it. The
# generator's source is the right strip of an unmirrored device, so the
# strips that drop to FLOOR on Metal2 keep their vias and the others lose
# them.
device MDP sg13_hv_pmos $floor_x $floor_y 0 w 0.5 l 4 nf 1 botc 0 viagate 0
device MDN sg13_hv_nmos $mdn_x $row_y 0 w 1 l 1 nf 1 topc 0 viadrn 0
device MRD sg13_hv_nmos $mrd_x $row_y 0 w 1 l 2 nf 1 topc 0 viadrn 0
device MR sg13_hv_nmos $mr_x $row_y 90 w 8 l 2 nf 1 viasrc 0 viadrn 0

puts "alcren_startup: wiring"

# Draw the supply rails and tie the substrate and the well
rect metal1 0 0 $width $rail_height
rect hvpsd 0.3 0.3 [expr {$width - 0.3}] 0.6
rect hvpsc 0.4 0.37 [expr {$width - 0.4}] 0.53
set well_right [expr {$kick_x + 6.2}]
rect nwell 0.4 $well_bottom $well_right $vdd_top
rect hvnsd 1.1 [expr {$vdd_bottom + 0.2}] [expr {$well_right - 0.7}] [expr {$vdd_bottom + 0.5}]
rect hvnsc 1.2 [expr {$vdd_bottom + 0.27}] [expr {$well_right - 0.8}] [expr {$vdd_bottom + 0.43}]
rect metal1 0 $vdd_bottom $width $vdd_top

# Run KG from the sense drain to the kick gate and the top of the stack
set left_end [expr {$stack_x - $stack_end}]
set right_end [expr {$stack_x + $stack_end}]
rect metal1 1.4 [lindex $kg_bus 0] [expr {$kick_x + 0.3}] [lindex $kg_bus 1]
drop [expr {$sense_x - $sense_strip}] $sense_y {*}$kg_bus
rect metal1 [expr {$kick_x - 0.3}] [lindex $kg_bus 0] [expr {$kick_x + 0.3}] [expr {$kick_y - 0.4}]

# Wire the sense source and gate
drop [expr {$sense_x + $sense_strip}] $sense_y $vdd_bottom $vdd_top
rect metal1 [expr {$sense_x - 0.5}] [expr {$sense_y + $sense_w / 2.0 + 0.2}] [expr {$sense_x + 0.5}] [lindex $pg_bus 1]
rect metal1 0 [lindex $pg_bus 0] [expr {$mdn_x + 0.2}] [lindex $pg_bus 1]

# Wire the kick source up to VDD and its drain out to NG
drop [expr {$kick_x - 5.19}] $kick_y $vdd_bottom $vdd_top
set ng_wire [list [expr {$kick_y - 0.15}] [expr {$kick_y + 0.15}]]
rect metal1 [expr {$kick_x + 5.04}] [lindex $ng_wire 0] $width [lindex $ng_wire 1]

# Link the stack's strips from outside the rows, because the gate contacts
# run the full length of each channel and leave no room beside a strip
set left_outside [expr {$left_end - 0.7}]
set right_outside [expr {$right_end + 0.7}]
link $left_end $left_outside $stack_y(1) [lindex $kg_bus 0]
link $right_end $right_outside $stack_y(1) $stack_y(2)
link $left_end $left_outside $stack_y(2) $stack_y(3)
link $right_end $right_outside $stack_y(3) $stack_y(4)
link $left_end $left_outside $stack_y(4) [expr {$rail_height / 2.0}]

# Tie the stack gates to VDD
rect metal2 [expr {$stack_x - 0.2}] [expr {$stack_y(4) + 0.2}] [expr {$stack_x + 0.2}] $vdd_top
via12 $stack_x [expr {($vdd_bottom + $vdd_top) / 2.0}]

# Tie the substrate under the floor row and join the tie to the VSS rail
# The stack's gate contacts carry Metal2 along their whole length, so the
# join runs down the right edge, outside the stack.
set tie_left [expr {$mdn_x - 1.0}]
set tie_right [expr {$mr_x + 4.0}]
set tie_y [expr {[lindex $tie_bus 1] - 0.45}]
set vss_x [expr {$width - 0.35}]
rect metal1 $tie_left [lindex $tie_bus 0] [expr {$vss_x + 0.2}] [lindex $tie_bus 1]
rect hvpsd $tie_left [expr {$tie_y - 0.15}] $tie_right [expr {$tie_y + 0.15}]
rect hvpsc [expr {$tie_left + 0.1}] [expr {$tie_y - 0.08}] [expr {$tie_right - 0.1}] [expr {$tie_y + 0.08}]
rect metal2 [expr {$vss_x - 0.2}] [expr {$rail_height / 2.0}] [expr {$vss_x + 0.2}] $tie_y
via12 $vss_x [expr {$rail_height / 2.0}]
via12 $vss_x $tie_y

# Wire MDP: source to VDD, gate up to PG, drain down to FLOOR
drop [expr {$floor_x - 2.19}] $floor_y $vdd_bottom $vdd_top
rect metal1 [expr {$floor_x - 0.3}] [expr {$floor_y + 0.4}] [expr {$floor_x + 0.3}] [lindex $pg_bus 1]
drop [expr {$floor_x + 2.19}] $floor_y {*}$floor_bus
rect metal1 [expr {$floor_x + 1.99}] [lindex $floor_bus 0] [expr {$mr_x - 4.02}] [lindex $floor_bus 1]

# Run the NMOS sources up to the tie bus
foreach {x l} [list $mdn_x 1.0 $mrd_x 2.0] {
    set strip [expr {$x - $l / 2.0 - 0.19}]
    rect metal1 [expr {$strip - 0.15}] $row_y [expr {$strip + 0.15}] [expr {[lindex $tie_bus 0] + 0.1}]
    drop [expr {$x + $l / 2.0 + 0.19}] $row_y {*}$floor_bus
}
rect metal1 [expr {$mr_x - 3.97}] [expr {$row_y + 1.1}] [expr {$mr_x + 3.97}] [expr {[lindex $tie_bus 0] + 0.1}]

# Tie the MRD gate to its drain, and the MR gate up to FLOOR
rect metal2 [expr {$mrd_x + 0.7}] [expr {$row_y - 0.865}] [expr {$mrd_x + 1.29}] [expr {$row_y - 0.3}]
drop [expr {$mr_x - 4.22}] $row_y {*}$floor_bus

# Join the MR drain to the NG wire below it
rect metal1 [expr {$mr_x - 3.0}] [lindex $ng_wire 0] [expr {$mr_x + 3.0}] [expr {$row_y - 1.1}]

# Take PG down to the MDN gate
set pg_middle [expr {([lindex $pg_bus 0] + [lindex $pg_bus 1]) / 2.0}]
rect metal2 [expr {$mdn_x - 0.15}] [expr {$row_y - 0.865}] [expr {$mdn_x + 0.15}] $pg_middle
via12 $mdn_x $pg_middle

puts "alcren_startup: ports"

# Label the ports in the schematic's order
set edge 0.4
label_port VDD [expr {$width / 2.0 - 1}] $vdd_bottom [expr {$width / 2.0 + 1}] $vdd_top metal1
label_port VSS [expr {$width / 2.0 - 1}] 0 [expr {$width / 2.0 + 1}] $rail_height metal1
label_port PG 0 [lindex $pg_bus 0] $edge [lindex $pg_bus 1] metal1
label_port NG [expr {$width - $edge}] [lindex $ng_wire 0] $width [lindex $ng_wire 1] metal1

finish alcren_startup
