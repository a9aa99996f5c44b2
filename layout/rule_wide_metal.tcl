# Wide-metal spacing rules

source [file join [file dirname [file normalize [info script]]] rules_common.tcl]

# A line is wide where it is strictly wider than the rule's width in both
# directions, and the rule applies where such a part faces metal of the
# same layer, unshielded, over a parallel run strictly longer than the
# rule's run. A space equal to the rule passes. These follow the statements
# in sections 5.16, 5.17 and 5.25 of the kit's layout rules and their decks.
namespace eval wide_metal {
    # Magic types of each drawing layer, as Magic writes them to GDS
    variable layers {
        Metal1 {allm1 sealv1}
        Metal2 {allm2 sealv2}
        Metal3 {allm3 sealv3}
        Metal4 {allm4 sealv4}
        Metal5 {allm5 m5fill sealv5 mimcap mimcc}
        TopMetal2 {allm7 m7fill}
    }

    # Rule, layer, width, parallel run and space in um
    # TM2.bR is a recommended rule and does not apply inside IND regions.
    # Magic drops IND when it reads GDS, so every TopMetal2 line is checked.
    variable checks {
        M1.e Metal1 0.3 1.0 0.22
        M1.f Metal1 10.0 10.0 0.6
        M2.e Metal2 0.39 1.0 0.24
        M2.f Metal2 10.0 10.0 0.6
        M3.e Metal3 0.39 1.0 0.24
        M3.f Metal3 10.0 10.0 0.6
        M4.e Metal4 0.39 1.0 0.24
        M4.f Metal4 10.0 10.0 0.6
        M5.e Metal5 0.39 1.0 0.24
        M5.f Metal5 10.0 10.0 0.6
        TM2.bR TopMetal2 5.0 50.0 5.0
    }
}

# Check one rule on one layer, in nanometres, the smallest gap first
proc wide_metal::check {rects width run space} {
    return [lsort -real -index 0 [rules::wide_spacing $rects $width $space $run]]
}

# Describe a violation
proc wide_metal::describe {violation} {
    lassign $violation gap run x1 y1 x2 y2
    return "space [rules::microns $gap] um over a run of [rules::microns $run] um at\
        [rules::point [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]"
}

# Check the cell in RULES_GDS and RULES_CELL
proc wide_metal::run {} {
    variable layers
    variable checks
    lassign [rules::arguments] path cell
    puts "wide_metal: reading $cell from $path"
    set paint [rules::read_layout $path $cell]

    # Collect each metal layer
    foreach {layer aliases} $layers {
        set metal($layer) [rules::gather $paint {*}$aliases]
        puts "wide_metal: $layer has [llength $metal($layer)] rectangles"
    }

    # Check each rule
    set total 0
    set worst {}
    foreach {rule layer width run space} $checks {
        set found [check $metal($layer) [rules::nanometres $width] [rules::nanometres $run] \
            [rules::nanometres $space]]
        set count [llength $found]
        incr total $count
        set line "wide_metal: $rule, $layer wider than $width um over a run above $run um\
            needs $space um: [rules::count $count violation]"
        if {$count} {
            append line ", worst [describe [lindex $found 0]]"
            set shortfall [expr {[rules::nanometres $space] - [lindex $found 0 0]}]
            if {$worst eq {} || $shortfall > [lindex $worst 0]} {
                set worst [list $shortfall $rule [lindex $found 0]]
            }
        }
        puts $line
        set number 0
        foreach violation $found {
            puts "wide_metal: $rule violation [incr number], [describe $violation]"
        }
    }
    puts "wide_metal: [rules::count $total violation] in all"
    if {$worst ne {}} {
        lassign $worst shortfall rule violation
        puts "wide_metal: worst $rule [describe $violation], [rules::microns $shortfall] um short"
    }
    return $total
}

if {[rules::in_magic]} {
    rules::main wide_metal wide_metal::run
}
