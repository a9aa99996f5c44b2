# Latch-up rule LU.b

source [file join [file dirname [file normalize [info script]]] rules_common.tcl]

# LU.b, section 7.2 of the kit's layout rules: the max. space from any
# portion of N+Activ inside PWell to a pSD-PWell tie is 20 um. The kit's
# deck only flags an N+ area that nowhere comes within 20 um of a tie. The
# distance here is taken from every point of the area, so an area whose
# far end is out of reach fails.
namespace eval latchup {
    variable limit_microns 20.0
}

# Measure from a point to a rectangle, zero inside
proc latchup::distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    return [expr {hypot($dx, $dy)}]
}

# Measure between two rectangles, zero if they touch
proc latchup::gap {first second} {
    lassign $first x1 y1 x2 y2
    lassign $second u1 v1 u2 v2
    set dx [expr {max(0, $u1 - $x2, $x1 - $u2)}]
    set dy [expr {max(0, $v1 - $y2, $y1 - $v2)}]
    return [expr {hypot($dx, $dy)}]
}

# Measure the farthest corner of a rectangle from a tie
proc latchup::reach {rect tie} {
    lassign $rect x1 y1 x2 y2
    set farthest 0.0
    foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        set farthest [expr {max($farthest, [distance $x $y $tie])}]
    }
    return $farthest
}

# Find a rectangle's root in the parent array
proc latchup::root {name index} {
    upvar 1 $name parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Group rectangles that overlap or share an edge
proc latchup::areas {rects bin} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rects $index] x1 y1 x2 y2
        for {set i [expr {int(floor($x1 / $bin))}]} {$i <= int(floor($x2 / $bin))} {incr i} {
            for {set j [expr {int(floor($y1 / $bin))}]} {$j <= int(floor($y2 / $bin))} {incr j} {
                if {[info exists cell($i,$j)]} {
                    foreach other $cell($i,$j) {
                        lassign [lindex $rects $other] u1 v1 u2 v2
                        set overlap_x [expr {min($x2, $u2) - max($x1, $u1)}]
                        set overlap_y [expr {min($y2, $v2) - max($y1, $v1)}]
                        if {$overlap_x >= 0 && $overlap_y >= 0 && $overlap_x + $overlap_y > 0} {
                            set parent([root parent $index]) [root parent $other]
                        }
                    }
                }
                lappend cell($i,$j) $index
            }
        }
    }
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [root parent $index] $index
    }
    return [dict values $groups]
}

# Find the point of a rectangle farthest from its nearest tie
# The rectangle is split into boxes until no box can beat the best point
# by more than tolerance. A box's bound is the smallest, over the ties, of
# its farthest corner from that tie, which holds because the distance to
# one rectangle is convex. Returns {distance x y}, or nothing when no point
# is farther than floor.
proc latchup::farthest {rect ties floor tolerance} {
    set best -1.0
    set best_point {}
    set boxes [list $rect]
    while {[llength $boxes]} {
        set box [lindex $boxes end]
        set boxes [lreplace $boxes end end]
        lassign $box x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set points [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $cx $cy]

        # Measure corners and centre
        set nearest {Inf Inf Inf Inf Inf}
        set upper Inf
        foreach tie $ties {
            lassign $tie u1 v1 u2 v2
            set reach 0.0
            set index 0
            foreach {x y} $points {
                set dx [expr {$x < $u1 ? $u1 - $x : ($x > $u2 ? $x - $u2 : 0)}]
                set dy [expr {$y < $v1 ? $v1 - $y : ($y > $v2 ? $y - $v2 : 0)}]
                set d [expr {hypot($dx, $dy)}]
                if {$d < [lindex $nearest $index]} {
                    lset nearest $index $d
                }
                if {$index < 4 && $d > $reach} {
                    set reach $d
                }
                incr index
            }
            if {$reach < $upper} {
                set upper $reach
            }
        }
        set index 0
        foreach {x y} $points {
            set d [lindex $nearest $index]
            if {$d > $best} {
                set best $d
                set best_point [list $x $y]
            }
            incr index
        }

        # Split a box that may hold a farther point
        set half_diagonal [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        set upper [expr {min($upper, [lindex $nearest 4] + $half_diagonal)}]
        if {$upper <= $floor || $upper <= $best + $tolerance} {
            continue
        }
        if {max($x2 - $x1, $y2 - $y1) <= $tolerance} {
            continue
        }
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend boxes [list $x1 $y1 $cx $y2] [list $cx $y1 $x2 $y2]
        } else {
            lappend boxes [list $x1 $y1 $x2 $cy] [list $x1 $cy $x2 $y2]
        }
    }
    if {$best > $floor} {
        return [list $best {*}$best_point]
    }
    return {}
}

# Find the nearest tie point to a point, as {distance x y}
proc latchup::nearest_tie {x y ties} {
    set best {}
    foreach tie $ties {
        set d [distance $x $y $tie]
        if {$best eq {} || $d < [lindex $best 0]} {
            lassign $tie x1 y1 x2 y2
            set best [list $d [expr {min(max($x, $x1), $x2)}] [expr {min(max($y, $y1), $y2)}]]
        }
    }
    return $best
}

# Measure LU.b on N+ and tie rectangles in one unit
# The result holds the count of N+ areas, the violations as {distance x y
# tie_x tie_y bbox} with the worst first, and the worst point of the cell
# in the same form. With no tie every area violates at a distance of Inf.
# The distances are found to within limit / 10000 (2 nm for LU.b).
proc latchup::measure {nplus ties limit} {
    set nplus [rules::band_rects [rules::merge $nplus]]
    set ties [rules::band_rects [rules::merge $ties]]
    set tolerance [expr {$limit * 1e-4}]
    set result [dict create areas 0 violations {} worst {}]
    if {![llength $nplus]} {
        return $result
    }
    set bin [expr {$limit / 2.0}]
    set groups [areas $nplus $bin]
    dict set result areas [llength $groups]

    if {![llength $ties]} {
        set violations {}
        foreach group $groups {
            set rects [lmap index $group {lindex $nplus $index}]
            lassign [lindex $rects 0] x y
            lappend violations [list Inf $x $y {} {} [rules::bbox $rects]]
        }
        dict set result violations $violations
        dict set result worst [lindex $violations 0]
        return $result
    }

    # Index the ties on a grid
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        for {set i [expr {int(floor($x1 / $bin))}]} {$i <= int(floor($x2 / $bin))} {incr i} {
            for {set j [expr {int(floor($y1 / $bin))}]} {$j <= int(floor($y2 / $bin))} {incr j} {
                lappend grid($i,$j) $tie
            }
        }
    }
    lassign [rules::bbox [concat $ties $nplus]] left bottom right top
    set rings [expr {int(ceil(max($right - $left, $top - $bottom) / $bin)) + 2}]

    # Bound every N+ rectangle and list its candidate ties
    # The first ring of grid cells holding a tie gives a bound, and a tie
    # farther than the bound from the rectangle cannot be nearest to any of
    # its points.
    set bounds {}
    set candidates {}
    foreach rect $nplus {
        lassign $rect x1 y1 x2 y2
        set i1 [expr {int(floor($x1 / $bin))}]
        set i2 [expr {int(floor($x2 / $bin))}]
        set j1 [expr {int(floor($y1 / $bin))}]
        set j2 [expr {int(floor($y2 / $bin))}]
        set bound Inf
        for {set ring 0} {$ring <= $rings && $bound == Inf} {incr ring} {
            for {set i [expr {$i1 - $ring}]} {$i <= $i2 + $ring} {incr i} {
                for {set j [expr {$j1 - $ring}]} {$j <= $j2 + $ring} {incr j} {
                    if {$i > $i1 - $ring && $i < $i2 + $ring && $j > $j1 - $ring && $j < $j2 + $ring} {
                        continue
                    }
                    if {[info exists grid($i,$j)]} {
                        foreach tie $grid($i,$j) {
                            set bound [expr {min($bound, [reach $rect $tie])}]
                        }
                    }
                }
            }
        }
        set near [dict create]
        for {set i [expr {int(floor(($x1 - $bound) / $bin))}]} {$i <= int(floor(($x2 + $bound) / $bin))} {incr i} {
            for {set j [expr {int(floor(($y1 - $bound) / $bin))}]} {$j <= int(floor(($y2 + $bound) / $bin))} {incr j} {
                if {[info exists grid($i,$j)]} {
                    foreach tie $grid($i,$j) {
                        if {[gap $rect $tie] <= $bound} {
                            dict set near $tie 1
                            set bound [expr {min($bound, [reach $rect $tie])}]
                        }
                    }
                }
            }
        }
        set near [lmap tie [dict keys $near] {
            if {[gap $rect $tie] > $bound} continue
            set tie
        }]
        lappend bounds $bound
        lappend candidates $near
    }

    # Measure rectangles that may break the limit
    set violations {}
    foreach group $groups {
        set area_worst {}
        foreach index $group {
            if {[lindex $bounds $index] <= $limit} {
                continue
            }
            set found [farthest [lindex $nplus $index] [lindex $candidates $index] $limit $tolerance]
            if {$found ne {} && ($area_worst eq {} || [lindex $found 0] > [lindex $area_worst 0])} {
                set area_worst $found
                set area_ties [lindex $candidates $index]
            }
        }
        if {$area_worst ne {}} {
            lassign $area_worst d x y
            lassign [nearest_tie $x $y $area_ties] - tie_x tie_y
            set rects [lmap index $group {lindex $nplus $index}]
            lappend violations [list $d $x $y $tie_x $tie_y [rules::bbox $rects]]
        }
    }
    set violations [lsort -real -decreasing -index 0 $violations]
    dict set result violations $violations
    if {[llength $violations]} {
        dict set result worst [lindex $violations 0]
        return $result
    }

    # Find the worst point when nothing breaks the limit
    set order [lsort -real -decreasing -indices $bounds]
    set worst {}
    set best -1.0
    foreach index $order {
        if {[lindex $bounds $index] <= $best + $tolerance} {
            break
        }
        set found [farthest [lindex $nplus $index] [lindex $candidates $index] $best $tolerance]
        if {$found ne {}} {
            set best [lindex $found 0]
            set worst $found
            set worst_ties [lindex $candidates $index]
            set worst_rect [lindex $nplus $index]
        }
    }
    if {$worst ne {}} {
        lassign $worst d x y
        lassign [nearest_tie $x $y $worst_ties] - tie_x tie_y
        dict set result worst [list $d $x $y $tie_x $tie_y $worst_rect]
    }
    return $result
}

# Describe a worst point
proc latchup::describe {entry} {
    lassign $entry d x y tie_x tie_y
    if {$d == Inf} {
        return "N+ at [rules::point $x $y] has no substrate tie"
    }
    return "N+ at [rules::point $x $y] is [rules::microns $d] um from the tie at [rules::point $tie_x $tie_y]"
}

# Check the cell in RULES_GDS and RULES_CELL
proc latchup::run {} {
    variable limit_microns
    lassign [rules::arguments] path cell
    puts "latchup: reading $cell from $path"
    set layers [rules::read_layout $path $cell]

    # Collect N+ and ties outside NWell and PWell:block
    # Magic already reads N+ in an n-well as an n-tap. The wells are taken
    # away again for paint that a script placed against Magic's own rules.
    set wells [rules::gather $layers nwell pblock]
    set nplus [rules::gather $layers allnactivenontap]
    set ties [rules::gather $layers allpactivetap]
    puts "latchup: [llength $nplus] N+, [llength $ties] tie and [llength $wells] well rectangles"
    set nplus [rules::band_rects [rules::sweep $nplus $wells not]]
    set ties [rules::band_rects [rules::sweep $ties $wells not]]

    set limit [rules::nanometres $limit_microns]
    puts "latchup: LU.b, every N+ point within [rules::microns $limit] um of a substrate tie"
    set result [measure $nplus $ties $limit]
    set violations [dict get $result violations]
    puts "latchup: [rules::count [dict get $result areas] {N+ area}], [rules::count [llength $violations] violation]"
    set number 0
    foreach violation $violations {
        lassign [lindex $violation 5] x1 y1 x2 y2
        puts "latchup: violation [incr number], [describe $violation], area [rules::point $x1 $y1] to [rules::point $x2 $y2]"
    }
    if {[dict get $result worst] ne {}} {
        puts "latchup: worst [describe [dict get $result worst]]"
    } else {
        puts "latchup: no N+ area in $cell"
    }
    return [llength $violations]
}

if {[rules::in_magic]} {
    rules::main latchup latchup::run
}
