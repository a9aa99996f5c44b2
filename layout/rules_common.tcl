# Layout rule helpers

namespace eval rules {}

# Geometry is a list of rectangles {x1 y1 x2 y2} in integer nanometres. A
# region is also held as bands, a list of {bottom top intervals} sorted by
# bottom, where intervals is a flat sorted list a1 b1 a2 b2 ... of the
# disjoint x ranges covered between bottom and top.

# Merge x ranges, each a pair, into a flat sorted list of disjoint ranges
proc rules::union_intervals {pairs} {
    set result {}
    set start {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair low high
        if {$high <= $low} {
            continue
        }
        if {$start eq {}} {
            set start $low
            set end $high
        } elseif {$low <= $end} {
            if {$high > $end} {
                set end $high
            }
        } else {
            lappend result $start $end
            set start $low
            set end $high
        }
    }
    if {$start ne {}} {
        lappend result $start $end
    }
    return $result
}

# Remove the ranges of second from those of first, both flat and sorted
proc rules::subtract_intervals {first second} {
    set result {}
    set count [llength $second]
    set skip 0
    foreach {start end} $first {
        while {$skip < $count && [lindex $second $skip+1] <= $start} {
            incr skip 2
        }
        set cursor $start
        for {set index $skip} {$index < $count} {incr index 2} {
            set low [lindex $second $index]
            if {$low >= $end} {
                break
            }
            set high [lindex $second $index+1]
            if {$low > $cursor} {
                lappend result $cursor $low
            }
            if {$high > $cursor} {
                set cursor $high
            }
            if {$cursor >= $end} {
                break
            }
        }
        if {$cursor < $end} {
            lappend result $cursor $end
        }
    }
    return $result
}

# Sweep two rectangle sets into the bands of their or, not or and
proc rules::sweep {first second operation} {
    if {$operation ni {or not and}} {
        error "unknown operation $operation"
    }
    set items {}
    set levels {}
    foreach tag {0 1} rects [list $first $second] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x2 > $x1 && $y2 > $y1} {
                lappend items [list $y1 $y2 $x1 $x2 $tag]
                lappend levels $y1 $y2
            }
        }
    }
    set levels [lsort -real -unique $levels]
    set items [lsort -real -index 0 $items]
    set count [llength $items]
    set next 0
    set active {}
    set bands {}
    set last_top {}
    set last_intervals {}
    for {set level 0} {$level < [llength $levels] - 1} {incr level} {
        set bottom [lindex $levels $level]
        set top [lindex $levels $level+1]

        # Update the rectangles spanning the band
        set kept {}
        foreach item $active {
            if {[lindex $item 1] > $bottom} {
                lappend kept $item
            }
        }
        set active $kept
        while {$next < $count && [lindex $items $next 0] <= $bottom} {
            lappend active [lindex $items $next]
            incr next
        }
        if {![llength $active]} {
            continue
        }

        # Combine the two sets' x ranges
        set ranges(0) {}
        set ranges(1) {}
        foreach item $active {
            lappend ranges([lindex $item 4]) [lrange $item 2 3]
        }
        if {$operation eq "or"} {
            set intervals [union_intervals [concat $ranges(0) $ranges(1)]]
        } else {
            set kept [union_intervals $ranges(0)]
            set removed [union_intervals $ranges(1)]
            if {$operation eq "and"} {
                set removed [subtract_intervals $kept $removed]
            }
            set intervals [subtract_intervals $kept $removed]
        }
        if {![llength $intervals]} {
            continue
        }

        # Join a band to an identical one below
        if {$last_top == $bottom && $intervals eq $last_intervals} {
            lset bands end 1 $top
        } else {
            lappend bands [list $bottom $top $intervals]
        }
        set last_top $top
        set last_intervals $intervals
    }
    return $bands
}

# Merge rectangles into bands
proc rules::merge {rects} {
    return [sweep $rects {} or]
}

# Split bands into rectangles
proc rules::band_rects {bands} {
    set rects {}
    foreach band $bands {
        lassign $band bottom top intervals
        foreach {low high} $intervals {
            lappend rects [list $low $bottom $high $top]
        }
    }
    return $rects
}

# Swap x and y
proc rules::transpose {rects} {
    return [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }]
}

# Grow rectangles on every side
proc rules::grow {rects amount} {
    return [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]
    }]
}

# Find the bounding box
proc rules::bbox {rects} {
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Shrink every x range of the bands at both ends
# A range no longer than twice the amount is dropped, which makes "wider
# than" strict as in the kit's decks.
proc rules::shrink_x {bands amount} {
    set rects {}
    foreach band $bands {
        lassign $band bottom top intervals
        foreach {low high} $intervals {
            set low [expr {$low + $amount}]
            set high [expr {$high - $amount}]
            if {$high > $low} {
                lappend rects [list $low $bottom $high $top]
            }
        }
    }
    return $rects
}

# Find the parts of a region wider than width in both directions
# The region is shrunk by half the width along x, then along y, and grown
# back. For an odd width the coordinates are doubled first to stay on
# integers.
proc rules::wide_part {rects width} {
    set scale [expr {$width % 2 ? 2 : 1}]
    set half [expr {$width * $scale / 2}]
    if {$scale > 1} {
        set rects [lmap rect $rects {lmap value $rect {expr {$value * 2}}}]
    }
    set narrowed [shrink_x [merge $rects] $half]
    set eroded [transpose [shrink_x [merge [transpose $narrowed]] $half]]
    set wide [band_rects [merge [grow $eroded $half]]]
    if {$scale > 1} {
        set wide [lmap rect $wide {lmap value $rect {expr {$value / 2}}}]
    }
    return $wide
}

# List the left and right edges of bands, joined along y
proc rules::vertical_edges {bands} {
    set edges(left) {}
    set edges(right) {}
    foreach band $bands {
        lassign $band bottom top intervals
        foreach {low high} $intervals {
            foreach side {left right} x [list $low $high] {
                set key $side,$x
                if {[info exists open($key)] && [lindex $open($key) 1] == $bottom} {
                    lset open($key) 1 $top
                } else {
                    if {[info exists open($key)]} {
                        lappend edges($side) [list $x {*}$open($key)]
                    }
                    set open($key) [list $bottom $top]
                }
            }
        }
    }
    foreach key [array names open] {
        lassign [split $key ,] side x
        lappend edges($side) [list $x {*}$open($key)]
    }
    return [list $edges(left) $edges(right)]
}

# Find the unshielded spans of a parallel run
# These are the spans of low to high along which the open box from left
# to right holds no metal of the region.
proc rules::free_spans {bands bottoms left right low high} {
    set blocked {}
    set index [lsearch -sorted -real -bisect $bottoms $low]
    if {$index < 0} {
        set index 0
    }
    for {} {$index < [llength $bands]} {incr index} {
        lassign [lindex $bands $index] bottom top intervals
        if {$bottom >= $high} {
            break
        }
        if {$top <= $low} {
            continue
        }
        foreach {start end} $intervals {
            if {$start >= $right} {
                break
            }
            if {$end > $left} {
                lappend blocked [list [expr {max($bottom, $low)}] [expr {min($top, $high)}]]
                break
            }
        }
    }
    return [subtract_intervals [list $low $high] [union_intervals $blocked]]
}

# Find the gaps across x between the wide part and the region
# Each violation is {gap run x1 y1 x2 y2}, the last four giving the gap box.
# Two wide lines facing each other are checked as well. KLayout's shielded
# separation check, as the kit's decks run it, misses that case because a
# wide line shields its own edge.
proc rules::facing_x {region wide space run} {
    lassign [vertical_edges $region] region_left region_right
    lassign [vertical_edges $wide] wide_left wide_right
    set bottoms [lmap band $region {lindex $band 0}]

    # Index the region's edges by x
    set bin [expr {max($space, 1)}]
    foreach side {left right} {
        foreach edge [set region_$side] {
            lappend index($side,[expr {int(floor([lindex $edge 0] / double($bin)))}]) $edge
        }
    }

    set found [dict create]
    foreach {side facing direction} {right left 1 left right -1} {
        foreach edge [set wide_$side] {
            lassign $edge x0 y1 y2
            set far [expr {$x0 + $direction * $space}]
            set first [expr {int(floor(min($x0, $far) / double($bin)))}]
            set last [expr {int(floor(max($x0, $far) / double($bin)))}]
            for {set key $first} {$key <= $last} {incr key} {
                if {![info exists index($facing,$key)]} {
                    continue
                }
                foreach other $index($facing,$key) {
                    lassign $other x1 other_y1 other_y2
                    set gap [expr {($x1 - $x0) * $direction}]
                    if {$gap <= 0 || $gap >= $space} {
                        continue
                    }
                    set low [expr {max($y1, $other_y1)}]
                    set high [expr {min($y2, $other_y2)}]
                    if {$high - $low <= $run} {
                        continue
                    }
                    set left [expr {min($x0, $x1)}]
                    set right [expr {max($x0, $x1)}]
                    foreach {start end} [free_spans $region $bottoms $left $right $low $high] {
                        if {$end - $start > $run} {
                            dict set found [list $left $start $right $end] \
                                [list $gap [expr {$end - $start}] $left $start $right $end]
                        }
                    }
                }
            }
        }
    }
    return [dict values $found]
}

# Check the space beside wide lines across x and across y
proc rules::wide_spacing {rects width space run} {
    set wide [wide_part $rects $width]
    if {![llength $wide]} {
        return {}
    }
    set region [merge $rects]
    set found [facing_x $region [merge $wide] $space $run]

    set turned [transpose [band_rects $region]]
    foreach violation [facing_x [merge $turned] [merge [transpose $wide]] $space $run] {
        lassign $violation gap length y1 x1 y2 x2
        lappend found [list $gap $length $x1 $y1 $x2 $y2]
    }
    return $found
}

# Pick the smallest gap, then the longest run
proc rules::worst_gap {violations} {
    return [lindex [lsort -real -index 0 [lsort -real -decreasing -index 1 $violations]] 0]
}

# List the cells of a GDS stream after checking its records
# Magic reads a truncated stream without complaint, so a stream that stops
# before its ENDLIB record is rejected here first.
proc rules::gds_cells {path} {
    if {![file isfile $path]} {
        error "no GDS file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set cells {}
    while {1} {
        if {$offset + 4 > $size} {
            error "$path is not a complete GDS stream (no ENDLIB record)"
        }
        binary scan $data @${offset}Sucu length type
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            error "$path is not a readable GDS stream (bad record at byte $offset)"
        }
        if {$offset == 0 && $type != 0} {
            error "$path is not a GDS stream (no HEADER record)"
        }
        if {$type == 6} {
            lappend cells [string trimright [string range $data $offset+4 [expr {$offset + $length - 1}]] "\0"]
        }
        if {$type == 4} {
            break
        }
        incr offset $length
    }
    return $cells
}

# Read the paint of a saved cell into a dict of type to rectangles
# Magic saves in lambda when every coordinate allows it, and in a fraction
# of lambda given by the magscale line otherwise.
proc rules::parse_mag {text nanometres_per_lambda} {
    set scale 1.0
    set layers [dict create]
    set type {}
    foreach line [split $text "\n"] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set scale [expr {double($numerator) / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> type]} {
            continue
        } elseif {[string match "rect *" $line]} {
            if {[llength $line] != 5} {
                error "unparsed line in the flattened cell: $line"
            }
            if {$type in {{} checkpaint} || [string match error_* $type]} {
                continue
            }
            set rect {}
            foreach value [lrange $line 1 4] {
                set nanometres [expr {$value * $scale * $nanometres_per_lambda}]
                if {abs($nanometres - round($nanometres)) > 1e-6} {
                    error "coordinate $value of $type is off the nanometre grid"
                }
                lappend rect [expr {round($nanometres)}]
            }
            dict lappend layers $type $rect
        }
    }
    return $layers
}

# Convert units
proc rules::nanometres {microns} {
    return [expr {round($microns * 1000)}]
}

proc rules::microns {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

# Format counts and points
proc rules::count {number noun} {
    return "$number $noun[expr {$number == 1 ? {} : {s}}]"
}

proc rules::point {x y} {
    return "([microns $x], [microns $y]) um"
}

# Read the layout and cell from RULES_GDS and RULES_CELL
proc rules::arguments {} {
    global env
    foreach name {RULES_GDS RULES_CELL} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "set $name to the GDS file and cell to check"
        }
    }
    return [list $env(RULES_GDS) $env(RULES_CELL)]
}

# Tell Magic from a plain tclsh
proc rules::in_magic {} {
    return [namespace exists ::magic]
}

# Read a cell in Magic, flatten it and return its paint by type
# Magic has no command that lists its tiles, so the flattened copy is
# saved to a scratch .mag file and read back. Types are keyed by the name
# that "tech layers" gives them.
proc rules::read_layout {path cell} {
    global env

    # Read the stream read-only and flatten the cell
    set cells [gds_cells $path]
    if {$cell ni $cells} {
        error "cell $cell is not in $path"
    }
    gds readonly true
    gds read $path
    if {[cellname list exists $cell] eq "0"} {
        error "Magic did not read cell $cell from $path"
    }
    load $cell
    set flat rules_flat_[pid]
    flatten -nolabels $flat
    load $flat

    # Measure lambda
    units microns
    box 0 0 1 1
    units lambda
    set lambda_per_micron [lindex [box values] 2]
    units microns

    # Save the flattened copy and read it back
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules_[pid]]
    file mkdir $folder
    try {
        save [file join $folder $flat]
        set channel [open [file join $folder $flat.mag]]
        set text [read $channel]
        close $channel
    } finally {
        file delete -force $folder
    }

    # Key the paint by Magic's type names
    set paint [parse_mag $text [expr {1000.0 / $lambda_per_micron}]]
    if {![dict size $paint]} {
        error "cell $cell in $path is empty"
    }
    set layers [dict create]
    dict for {type rects} $paint {
        set name [tech layers $type]
        if {$name eq {}} {
            error "type $type of the flattened cell is unknown to the technology"
        }
        dict lappend layers $name {*}$rects
    }
    return $layers
}

# Collect the rectangles of Magic aliases or types
proc rules::gather {layers args} {
    set rects {}
    foreach alias $args {
        set types [tech layers $alias]
        if {$types eq {}} {
            error "Magic's technology has no type or alias $alias"
        }
        foreach type $types {
            if {[dict exists $layers $type]} {
                lappend rects {*}[dict get $layers $type]
            }
        }
    }
    return $rects
}

# Run a check, exiting 1 on a violation and 2 when it could not measure
proc rules::main {name command} {
    if {[catch {uplevel #0 $command} violations]} {
        puts "$name: FAILED, $violations"
        exit 2
    }
    if {$violations > 0} {
        puts "$name: FAILED with [count $violations violation]"
        exit 1
    }
    puts "$name: passed"
    exit 0
}
