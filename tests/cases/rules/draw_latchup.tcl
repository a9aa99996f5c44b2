# Latch-up test layouts

drc off
snap internal
units microns

source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] layout common.tcl]

# Draw a 1 um tie and N+ strips level with it
# Every distance to the tie is then along x.
proc tie {x} {
    rect psubdiff $x 0 [expr {$x + 1}] 1
}

proc nplus {x1 x2} {
    rect ndiff $x1 0 $x2 1
}

# Draw one cell and write it to RULES_CASES/CELL.gds
proc draw {name commands} {
    cellname create $name
    load $name
    eval $commands
    gds write [file join $::env(RULES_CASES) $name.gds]
    puts "draw_latchup: wrote $name"
}

# Far end 19.9 um and 20.1 um from the tie
draw lu_pass {
    tie 0
    nplus 10 20.9
}
draw lu_fail {
    tie 0
    nplus 10 21.1
}

# Near end 1 um from the tie, far end 20.1 um
draw lu_far_end {
    tie 0
    nplus 2 21.1
}

# Middle of a strip between two ties 42.2 um apart is 21.1 um from both
draw lu_middle {
    tie 0
    tie 43.2
    nplus 2 42.2
}

# N+ in an n-well 30 um from the tie, and the same strip with no n-well
draw lu_nwell {
    tie 0
    nplus 3 6
    rect nwell 20 -3 35 4
    nplus 25 31
}
draw lu_bare {
    tie 0
    nplus 3 6
    nplus 25 31
}

# Two areas 20.6 um and 21.2 um from the tie, the farther on the right and
# then on the left
draw lu_two_right {
    tie 0
    nplus -20.6 -10
    nplus 10 22.2
}
draw lu_two_left {
    tie 0
    nplus -21.2 -10
    nplus 10 21.6
}

# N+ with no tie anywhere
draw lu_no_tie {
    nplus 0 5
}

# A cell with no paint at all
draw lu_empty {}

quit -noprompt
