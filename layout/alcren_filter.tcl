# Supply filter

set cell alcren_filter
source layout/common.tcl
puts "layout: drawing $cell"
drc off
load $cell
units microns
snap internal

# Floor plan
# The cell is an inverted L for the empty room of the top: MC1 in a low
# bank right of the OTA's Miller capacitor, MC2 and RF in a tower above its
# right end, beside the core's gate resistors. The gap between the banks is
# where the top runs the OTA's supply rail, so it holds only Metal2, and
# the VDDF port is labelled across it for the top to place the cell by.
set finger 35.5
set length 10
set strip_pitch [expr {$length + 0.38}]
set low_fingers 8
set tower_fingers 3
set tower_bottom 40.5
set resistor_length 19.7
set head 0.43

# Draw one gate capacitor in its own tap ring from the ring's lower left
# corner, and return the ring's right and top edges, the centre lines of
# its bottom and top taps and the height of its gate bus
# The gate contacts run along the top only, so every source and drain
# strip drops straight onto the bottom tap on Metal1. The gate bus on
# Metal2 lies over the gate contacts and leaves the ring on the right.
proc capacitor {name fingers left bottom} {
    global cell finger length strip_pitch
    set half [expr {($fingers * $length + ($fingers - 1) * 0.38 + 0.68) / 2.0}]
    set x [expr {$left + $half + 0.9}]
    set y [expr {$bottom + $finger / 2.0 + 0.93}]
    place_generated $cell $name sg13_hv_nmos $x $y {} w $finger l $length nf $fingers \
        guard 0 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set right [expr {$x + $half + 0.9}]
    set tap_bottom [expr {$bottom + 0.2}]
    set tap_top [expr {$y + $finger / 2.0 + 0.92}]
    set top [expr {$tap_top + 0.2}]

    # Draw the ring
    # The top and bottom strips reach out to the side strips' outer edge,
    # so the contacts at each corner close into a square.
    tap p [expr {$left + 0.12}] $tap_bottom [expr {$right - 0.12}] $tap_bottom
    tap p [expr {$left + 0.12}] $tap_top [expr {$right - 0.12}] $tap_top
    tap p [expr {$left + 0.2}] [expr {$tap_bottom - 0.08}] [expr {$left + 0.2}] [expr {$tap_top + 0.08}]
    tap p [expr {$right - 0.2}] [expr {$tap_bottom - 0.08}] [expr {$right - 0.2}] [expr {$tap_top + 0.08}]

    # Drop the strips onto the bottom tap
    set strip_bottom [expr {$y - $finger / 2.0 + 0.2}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$x - $half + 0.15 + $strip * $strip_pitch}]
        rect metal1 [expr {$strip_x - 0.13}] $tap_bottom [expr {$strip_x + 0.13}] $strip_bottom
    }

    # Lay the gate bus, one via over each finger
    set gate_y [expr {$y + $finger / 2.0 + 0.22}]
    for {set index 0} {$index < $fingers} {incr index} {
        via12 [expr {$x - $half + 0.15 + ($index + 0.5) * $strip_pitch}] $gate_y
    }
    rect metal2 [expr {$x - $half}] [expr {$gate_y - 0.2}] $right [expr {$gate_y + 0.2}]
    puts "layout: $name, $fingers fingers, ring [format %.2f $left] [format %.2f $bottom] [format %.2f $right] [format %.2f $top]"
    return [list $right $top $tap_bottom $tap_top $gate_y]
}

# Place the capacitors
lassign [capacitor MC1 $low_fingers 0 0] right low_top low_tap_bottom low_tap_top low_gate_y
set tower_width [expr {$tower_fingers * $length + ($tower_fingers - 1) * 0.38 + 0.68 + 1.8}]
set tower_left [expr {$right - $tower_width}]
lassign [capacitor MC2 $tower_fingers $tower_left $tower_bottom] - tower_top tower_tap_bottom - tower_gate_y

# Widen MC1's bottom tap into the VSS rail
rect metal1 0 0 $right 0.5

# Join the two rings across the gap on Metal2
set link_x [expr {$tower_left + 3.0}]
via12 $link_x $low_tap_top
via12 $link_x $tower_tap_bottom
rect metal2 [expr {$link_x - 0.2}] $low_tap_top [expr {$link_x + 0.2}] $tower_tap_bottom

# Join the two gate buses on a riser over the rings' right side
set riser_left [expr {$right - 0.4}]
rect metal2 $riser_left [expr {$low_gate_y - 0.2}] $right [expr {$tower_gate_y + 0.2}]

# Place RF above the tower, lying along it
# The generator draws the body upright with a contact head at each end,
# so it is turned and moved to lie from resistor_left, its VDD end on the
# right, where the top takes VDD up to the pin.
set resistor_y [expr {$tower_top + 1.45}]
set resistor_span [expr {$resistor_length + 2 * $head}]
set resistor_left [expr {$right - 1.0 - $resistor_span}]
box $resistor_left $resistor_y $resistor_left $resistor_y
magic::gencell sg13g2::rppd RF w 0.5 l $resistor_length bar 0 guard 0
select cell RF
rotate 90
move to $resistor_left [expr {$resistor_y - 0.25}]
puts "layout: RF at [box values]"
select clear
set vddf_head [expr {$resistor_left + 0.19}]
set vdd_head [expr {$resistor_left + $resistor_span - 0.19}]

# Take the VDDF end down to MC2's gate bus and the VDD end out to the edge
rect metal2 [expr {$vddf_head - 0.2}] [expr {$tower_gate_y - 0.2}] [expr {$vddf_head + 0.2}] [expr {$resistor_y + 0.2}]
rect metal2 [expr {$vdd_head - 0.2}] [expr {$resistor_y - 0.2}] $right [expr {$resistor_y + 0.2}]

# Label the ports
pin VDD metal2 [expr {$right - 0.4}] [expr {$resistor_y - 0.2}] $right [expr {$resistor_y + 0.2}]
pin VSS metal1 0 0 2.0 0.5
pin VDDF metal2 $riser_left $low_top $right $tower_bottom

# Write the GDS
finish $cell
