# OTA leaf layout

# Set the count of 4/8 um tail units
set tail_units 3

# Keep room right of the Miller capacitor for a shunt capacitor from INN to
# VSS, which may be added later without moving the ports
set shunt_room 40.0

# Hold the capacitor field at 38.9 um square, although the capacitor fills
# only its lower left corner, because the top places the cell by its outline
set cap_field 38.9

source layout/common.tcl

drc off
load alcren_ota
puts "alcren_ota: placing devices"

# Place one generated device with its channel centre at x y
proc device {name type x y args} {
    place_generated alcren_ota $name $type $x $y {} {*}$args
}

# Stack vias from Metal1 up to Metal5 at x y
proc stack {x y half} {
    set pad [expr {$half + 0.05}]
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    foreach layer {via1 via2 via3 via4} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc bus {x1 x2 span} {
    rect metal1 $x1 [lindex $span 0] $x2 [lindex $span 1]
}

# Set the rows, bottom to top
set rail_height 0.8
set load_y 3.6
set xa_bus {6.5 6.9}
set out_bus {7.4 7.8}
set pair_cs_bus {8.7 9.2}
set pair_y 15.0
set inn_bus {20.8 21.2}
set inp_bus {21.7 22.1}
set cap_bottom 1.2
set cap_side 10.0
set cap_plate [expr {$cap_side + 1.2}]
set cap_top [expr {$cap_bottom + $cap_field}]
set vdd_rail [list [expr {$cap_top + 0.3}] [expr {$cap_top + 1.5}]]
set bias_bus [list [expr {[lindex $vdd_rail 0] - 0.9}] [expr {[lindex $vdd_rail 0] - 0.5}]]
set tail_y [expr {[lindex $bias_bus 0] - 2.7}]
set tail_cs_bus [list [expr {$tail_y - 3.0}] [expr {$tail_y - 2.6}]]
set strap_x 1.0

# Set the columns
set pair_pitch 2.4
set pair_x0 3.0
set tail_pitch 9.6
set tail_x0 6.8
set tail_right [expr {$tail_x0 + ($tail_units - 1) * $tail_pitch + 4.96}]
set cap_x0 [expr {max($tail_right + 2.0, 28.0)}]
set cap_right [expr {$cap_x0 + $cap_field}]
set width [expr {$cap_right + 1.0 + $shunt_room}]
set out_stack_x 24.0
set inn_stack_x 20.0

# Place the input pair in common centroid between end dummies
set pair_order {MDUM1 MPA1 MPB1 MPB2 MPA2 MDUM2}
set index 0
foreach name $pair_order {
    set x [expr {$pair_x0 + $index * $pair_pitch}]
    set pair_x($name) $x
    device $name sg13_hv_pmos $x $pair_y w 10 l 1 nf 1 botc 0
    incr index
}

# Place the mirror load
set load_x(MNA) 5.0
set load_x(MNB) 11.0
foreach name {MNA MNB} {
    device $name sg13_hv_nmos $load_x($name) $load_y w 4 l 4 nf 1 botc 0 viagate 0
}

# Place the tail units
for {set unit 1} {$unit <= $tail_units} {incr unit} {
    set x [expr {$tail_x0 + ($unit - 1) * $tail_pitch}]
    set tail_x($unit) $x
    device MPT$unit sg13_hv_pmos $x $tail_y w 4 l 8 nf 1 botc 0 viagate 0
}

# Place the Miller capacitor in the field's lower left corner
set cap_x [expr {$cap_x0 + $cap_plate / 2.0}]
set cap_y [expr {$cap_bottom + $cap_plate / 2.0}]
device CC1 cap_cmim $cap_x $cap_y w $cap_side l $cap_side

puts "alcren_ota: wiring"

# Draw the VSS rail over its substrate tie
rect metal1 0 0 $width $rail_height
rect hvpsd 0.3 0.3 [expr {$width - 0.3}] 0.6
rect hvpsc 0.4 0.37 [expr {$width - 0.4}] 0.53
set vdd_bottom [lindex $vdd_rail 0]
set vdd_top [lindex $vdd_rail 1]

# Draw the signal buses
bus 2.5 [expr {$pair_x(MPA2) - 0.4}] $xa_bus
bus 0 [expr {$out_stack_x + 0.6}] $out_bus
bus [expr {$strap_x - 0.2}] [expr {$pair_x(MDUM2) + 1.0}] $pair_cs_bus
bus 0 [expr {$inn_stack_x + 0.6}] $inn_bus
bus 0 [expr {$pair_x(MPA2) + 0.4}] $inp_bus
bus 0 [expr {$tail_x($tail_units) + 0.6}] $bias_bus
bus [expr {$strap_x - 0.2}] [expr {$tail_x($tail_units)}] $tail_cs_bus

# Tie the pair well to CS
set pair_well_left [expr {$pair_x0 - 1.46}]
set pair_well_right [expr {$pair_x(MDUM2) + 1.46}]
rect nwell $pair_well_left 7.9 $pair_well_right [expr {$pair_y + 5.5}]
rect hvnsd [expr {$pair_well_left + 0.7}] 8.75 [expr {$pair_well_right - 0.7}] 9.15
rect hvnsc [expr {$pair_well_left + 0.8}] 8.82 [expr {$pair_well_right - 0.8}] 9.08

# Wire the pair sources, drains and gates, with each dummy gate on its source
set strip_offset 0.69
foreach name $pair_order {
    set x $pair_x($name)
    set drain_x [expr {$x - $strip_offset}]
    set source_x [expr {$x + $strip_offset}]
    drop $source_x $pair_y {*}$pair_cs_bus
    switch -glob $name {
        MPA* { drop $drain_x $pair_y {*}$xa_bus }
        MPB* { drop $drain_x $pair_y {*}$out_bus }
        MDUM* {
            drop $drain_x $pair_y {*}$pair_cs_bus
            rect metal1 [expr {$x + 0.3}] [expr {$pair_y + 4.8}] [expr {$source_x + 0.15}] [expr {$pair_y + 5.325}]
        }
    }
    set pad_top [expr {$pair_y + 5.2}]
    switch -glob $name {
        MPA* {
            rect metal2 [expr {$x - 0.2}] $pad_top [expr {$x + 0.2}] [lindex $inp_bus 1]
            via12 $x [expr {([lindex $inp_bus 0] + [lindex $inp_bus 1]) / 2.0}]
        }
        MPB* {
            rect metal1 [expr {$x - 0.3}] $pad_top [expr {$x + 0.3}] [lindex $inn_bus 1]
        }
    }
}

# Wire the load drains, gates and sources
set load_offset [expr {2.0 + 0.19}]
foreach name {MNA MNB} {
    set x $load_x($name)
    set drain_bus [expr {$name eq "MNA" ? $xa_bus : $out_bus}]
    drop [expr {$x - $load_offset}] $load_y {*}$drain_bus
    drop [expr {$x + $load_offset}] $load_y 0 $rail_height
    rect metal1 [expr {$x - 0.3}] [expr {$load_y + 2.2}] [expr {$x + 0.3}] [lindex $xa_bus 1]
}

# Tie the tail well to VDD under the VDD rail
set tail_well_left [expr {$tail_x0 - 4.96}]
rect nwell $tail_well_left [expr {$tail_y - 2.7}] $tail_right $vdd_top
rect hvnsd [expr {$tail_well_left + 0.7}] [expr {$vdd_bottom + 0.2}] [expr {$tail_right - 0.7}] [expr {$vdd_bottom + 0.5}]
rect hvnsc [expr {$tail_well_left + 0.8}] [expr {$vdd_bottom + 0.27}] [expr {$tail_right - 0.8}] [expr {$vdd_bottom + 0.43}]
rect metal1 0 $vdd_bottom $width $vdd_top

# Wire the tail drains, sources and gates
set tail_offset [expr {4.0 + 0.19}]
for {set unit 1} {$unit <= $tail_units} {incr unit} {
    set x $tail_x($unit)
    drop [expr {$x - $tail_offset}] $tail_y {*}$tail_cs_bus
    drop [expr {$x + $tail_offset}] $tail_y $vdd_bottom $vdd_top
    rect metal1 [expr {$x - 0.5}] [expr {$tail_y + 2.2}] [expr {$x + 0.5}] [lindex $bias_bus 1]
}

# Strap the tail drains down to the pair sources
rect metal2 [expr {$strap_x - 0.2}] [lindex $pair_cs_bus 0] [expr {$strap_x + 0.2}] [lindex $tail_cs_bus 1]
via12 $strap_x [expr {([lindex $pair_cs_bus 0] + [lindex $pair_cs_bus 1]) / 2.0}]
via12 $strap_x [expr {([lindex $tail_cs_bus 0] + [lindex $tail_cs_bus 1]) / 2.0}]

# Bring the bottom plate on Metal5 over to INN
set inn_y [expr {([lindex $inn_bus 0] + [lindex $inn_bus 1]) / 2.0}]
set plate_top [expr {$cap_bottom + $cap_plate}]
stack $inn_stack_x $inn_y 0.35
rect metal5 [expr {$inn_stack_x - 0.4}] [expr {$inn_y - 0.4}] [expr {$cap_x0 + 0.8}] [expr {$inn_y + 0.4}]
rect metal5 $cap_x0 [expr {$plate_top - 0.4}] [expr {$cap_x0 + 0.8}] [expr {$inn_y + 0.4}]

# Bring the top plate on TopMetal1 down to OUT
set left_contact [expr {$cap_x - $cap_side / 2.0 + 0.2}]
set out_y [expr {([lindex $out_bus 0] + [lindex $out_bus 1]) / 2.0}]
stack $out_stack_x $out_y 0.5
rect metal5 [expr {$out_stack_x - 1.2}] [expr {$out_y - 1.2}] [expr {$out_stack_x + 1.2}] [expr {$out_y + 1.2}]
rect via5 [expr {$out_stack_x - 1.0}] [expr {$out_y - 1.0}] [expr {$out_stack_x + 1.0}] [expr {$out_y + 1.0}]
rect metal6 [expr {$out_stack_x - 1.4}] [expr {$out_y - 1.4}] [expr {$left_contact + 1.0}] [expr {$out_y + 1.4}]

puts "alcren_ota: ports"

# Label the ports in the schematic's order
set edge 0.4
label_port VDD [expr {$width / 2.0 - 1}] $vdd_bottom [expr {$width / 2.0 + 1}] $vdd_top metal1
label_port VSS [expr {$width / 2.0 - 1}] 0 [expr {$width / 2.0 + 1}] $rail_height metal1
label_port INP 0 [lindex $inp_bus 0] $edge [lindex $inp_bus 1] metal1
label_port INN 0 [lindex $inn_bus 0] $edge [lindex $inn_bus 1] metal1
label_port BIAS 0 [lindex $bias_bus 0] $edge [lindex $bias_bus 1] metal1
label_port OUT 0 [lindex $out_bus 0] $edge [lindex $out_bus 1] metal1

finish alcren_ota
