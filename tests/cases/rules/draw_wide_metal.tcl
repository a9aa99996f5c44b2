# Wide-metal test layouts

drc off
snap internal
units microns

source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] layout common.tcl]

# Draw a line and a narrow one beside it
# The line runs from offset to offset + run + 4 and the narrow line from
# offset + 2 to offset + run + 2, above it when along x and to its right
# when along y.
proc pair {layer width space run narrow {along x} {offset 0}} {
    set length [expr {$run + 4}]
    set near [expr {$width + $space}]
    set far [expr {$near + $narrow}]
    set start [expr {$offset + 2}]
    set end [expr {$offset + 2 + $run}]
    if {$along eq "x"} {
        rect $layer $offset 0 [expr {$offset + $length}] $width
        rect $layer $start $near $end $far
    } else {
        rect $layer 0 $offset $width [expr {$offset + $length}]
        rect $layer $near $start $far $end
    }
}

# Draw one cell and write it to RULES_CASES/CELL.gds
proc draw {name commands} {
    cellname create $name
    load $name
    eval $commands
    gds write [file join $::env(RULES_CASES) $name.gds]
    puts "draw_wide_metal: wrote $name"
}

# Name, layer, width, space, run and narrow width of the single pairs
set cases {
    m1_space_under  metal1 0.4 0.215 2 0.2
    m1_space_at     metal1 0.4 0.22 2 0.2
    m1_space_over   metal1 0.4 0.225 2 0.2
    m1_width_under  metal1 0.295 0.2 2 0.2
    m1_width_at     metal1 0.3 0.2 2 0.2
    m1_width_over   metal1 0.305 0.2 2 0.2
    m1_run_under    metal1 0.4 0.2 0.995 0.2
    m1_run_at       metal1 0.4 0.2 1.0 0.2
    m1_run_over     metal1 0.4 0.2 1.005 0.2
    m3_space_under  metal3 0.5 0.235 2 0.2
    m3_space_at     metal3 0.5 0.24 2 0.2
    m3_space_over   metal3 0.5 0.245 2 0.2
    m3_width_under  metal3 0.385 0.2 2 0.2
    m3_width_at     metal3 0.39 0.2 2 0.2
    m3_width_over   metal3 0.395 0.2 2 0.2
    m3_run_under    metal3 0.5 0.2 0.995 0.2
    m3_run_at       metal3 0.5 0.2 1.0 0.2
    m3_run_over     metal3 0.5 0.2 1.005 0.2
    tm2_space_under metal7 6 4.995 60 2
    tm2_space_at    metal7 6 5.0 60 2
    tm2_space_over  metal7 6 5.005 60 2
    tm2_width_under metal7 4.995 4 60 2
    tm2_width_at    metal7 5.0 4 60 2
    tm2_width_over  metal7 5.005 4 60 2
    tm2_run_under   metal7 6 4 49.995 2
    tm2_run_at      metal7 6 4 50.0 2
    tm2_run_over    metal7 6 4 50.005 2
    m1f_space_under metal1 12 0.595 12 0.2
    m1f_space_at    metal1 12 0.6 12 0.2
    m1f_width_at    metal1 10.0 0.5 12 0.2
    m1f_width_over  metal1 10.005 0.5 12 0.2
    m1f_run_at      metal1 12 0.5 10.0 0.2
    m1f_run_over    metal1 12 0.5 10.005 0.2
    m4f_space_under metal4 12 0.595 12 0.2
    m4f_space_at    metal4 12 0.6 12 0.2
}
foreach {name layer width space run narrow} $cases {
    draw $name [list pair $layer $width $space $run $narrow]
}

# The 10 um pairs again along y, with the narrow line on the other side
foreach {name space} {m1f_side_under 0.595 m1f_side_at 0.6} {
    draw $name [list pair metal1 12 $space 12 0.2 y]
}

# Two Metal1 pairs with spaces of 0.19 um and 0.2 um, the closer one first
# and then second along x
draw m1_two_first {
    pair metal1 0.4 0.19 2 0.2 x 0
    pair metal1 0.4 0.2 2 0.2 x 10
}
draw m1_two_second {
    pair metal1 0.4 0.2 2 0.2 x 0
    pair metal1 0.4 0.19 2 0.2 x 10
}

quit -noprompt
