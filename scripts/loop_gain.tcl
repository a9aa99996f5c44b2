# Phase margin from a loop-gain table

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] run_input.tcl]

namespace eval loop_gain {
    variable columns {frequency loop_re loop_im node_re node_im}
}

# Read the sweep written by the stability bench
proc loop_gain::read_table {path} {
    variable columns
    if {![file isfile $path]} {
        error "no loop-gain table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {$words eq $columns} {
            continue
        }
        if {[llength $words] != [llength $columns]} {
            error "$path line $lineNumber: expected [llength $columns] columns ($columns): $line"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                error "$path line $lineNumber: not a finite number: $word"
            }
        }
        lappend rows [lmap word $words {expr {double($word)}}]
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] points, too few for a sweep"
    }
    return $rows
}

# Unwrap a list of phases in degrees
proc loop_gain::unwrap {phases} {
    set result {}
    foreach phase $phases {
        if {[llength $result]} {
            set previous [lindex $result end]
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend result $phase
    }
    return $result
}

proc loop_gain::phase_deg {real imaginary} {
    return [expr {atan2($imaginary, $real) * 45.0 / atan(1.0)}]
}

# Count right-half-plane poles of the closed-loop impedance at the probe
proc loop_gain::unstable_poles {rows} {
    set gains {}
    set phases {}
    foreach row $rows {
        lassign [lrange $row 3 4] real imaginary
        lappend gains [expr {20.0 * log10(hypot($real, $imaginary))}]
        lappend phases [phase_deg $real $imaginary]
    }
    set phases [unwrap $phases]

    # The last decade sets the relative degree
    set topFrequency [lindex $rows end 0]
    set index [expr {[llength $rows] - 1}]
    while {$index > 0 && [lindex $rows $index 0] > $topFrequency / 10.0} {
        incr index -1
    }
    set decades [expr {log10($topFrequency / [lindex $rows $index 0])}]
    if {$decades < 0.5} {
        error "the sweep is too short to read the slope of the probe impedance"
    }
    set slope [expr {([lindex $gains end] - [lindex $gains $index]) / $decades / 20.0}]
    set degree [expr {round($slope)}]
    if {abs($slope - $degree) > 0.25} {
        error [format "probe impedance slope is %.2f decades per decade at %g Hz, not a whole order yet" \
            $slope $topFrequency]
    }

    # Each such pole turns the phase half a turn the wrong way
    set swing [expr {[lindex $phases end] - [lindex $phases 0]}]
    set count [expr {($swing - 90.0 * $degree) / 180.0}]
    if {abs($count - round($count)) > 0.25 || round($count) < 0} {
        error [format "cannot count closed-loop poles: phase swing %.1f deg for relative degree %d" \
            $swing $degree]
    }
    return [expr {round($count)}]
}

# Measure the low-frequency gain and the worst crossing of unity
proc loop_gain::measure {rows} {
    set previousFrequency 0.0
    foreach row $rows {
        lassign $row frequency real imaginary nodeReal nodeImaginary
        if {$frequency <= $previousFrequency} {
            error "frequencies must be positive and rising, found $frequency after $previousFrequency"
        }
        if {($real == 0.0 && $imaginary == 0.0) || ($nodeReal == 0.0 && $nodeImaginary == 0.0)} {
            error "zero response at $frequency Hz"
        }
        set previousFrequency $frequency
    }

    lassign [lindex $rows 0] lowFrequency lowReal lowImaginary
    set result [dict create low_hz $lowFrequency \
        low_db [expr {20.0 * log10(hypot($lowReal, $lowImaginary))}] \
        negative [expr {$lowReal <= 0.0}]]
    if {[dict get $result negative]} {
        return $result
    }
    dict set result unstable [unstable_poles $rows]

    # Unwrap the phase from the low-frequency end
    set gains {}
    set phases {}
    foreach row $rows {
        lassign $row frequency real imaginary
        lappend gains [expr {20.0 * log10(hypot($real, $imaginary))}]
        lappend phases [phase_deg $real $imaginary]
    }
    set phases [unwrap $phases]

    # Interpolate every downward crossing of 0 dB
    set crossings {}
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set before [expr {$index - 1}]
        set gainBefore [lindex $gains $before]
        set gainAfter [lindex $gains $index]
        if {$gainBefore >= 0.0 && $gainAfter < 0.0} {
            set share [expr {$gainBefore / ($gainBefore - $gainAfter)}]
            set logBefore [expr {log10([lindex $rows $before 0])}]
            set logAfter [expr {log10([lindex $rows $index 0])}]
            set frequency [expr {10.0 ** ($logBefore + $share * ($logAfter - $logBefore))}]
            set phase [expr {[lindex $phases $before] +
                $share * ([lindex $phases $index] - [lindex $phases $before])}]

            # Wrap into (-180, 180], since a pair of open-loop poles in the
            # right half plane adds a whole turn of phase lead
            set margin [expr {180.0 + $phase}]
            set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
            lappend crossings [list $frequency $margin]
        }
    }
    if {![llength $crossings]} {
        error "loop gain never falls through 0 dB between $lowFrequency and $previousFrequency Hz"
    }
    if {[lindex $gains end] >= 0.0} {
        error "loop gain is still above 0 dB at $previousFrequency Hz"
    }

    # Keep the crossing with the least margin
    set worst [lindex [lsort -real -index 1 $crossings] 0]
    dict set result ugf_hz [lindex $worst 0]
    dict set result pm_deg [lindex $worst 1]
    dict set result crossings [llength $crossings]
    return $result
}

# Print the figures, with a failing margin for a wrong sign or an unstable loop
proc loop_gain::report {result} {
    set lines {}
    lappend lines [format "loop_gain_db = %.6g" [dict get $result low_db]]
    if {[dict get $result negative]} {
        lappend lines [format "loop gain at %g Hz is negative, so the loop is positive feedback" \
            [dict get $result low_hz]]
        lappend lines "pm_deg = 0"
        return $lines
    }
    set margin [dict get $result pm_deg]
    if {[dict get $result crossings] > 1} {
        lappend lines "loop gain crosses 0 dB [dict get $result crossings] times, worst margin kept"
    }
    lappend lines "rhp_poles = [dict get $result unstable]"
    if {[dict get $result unstable] > 0} {
        lappend lines "closed loop has poles in the right half plane, so the margin is not positive"
        set margin [expr {min($margin, 0.0)}]
    }
    lappend lines [format "ugf_hz = %.6g" [dict get $result ugf_hz]]
    lappend lines [format "pm_deg = %.6g" $margin]
    return $lines
}

proc loop_gain::main {arguments} {
    set path [run_input $arguments loop_gain.txt]
    puts "loop_gain: reading $path"
    foreach line [report [measure [read_table $path]]] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop_gain::main $argv} message]} {
        puts stderr "loop_gain: $message"
        exit 1
    }
}
