# Supply event measures

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval events {
    variable columns {time v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)}
    variable step 5e-3
    variable hold 100e-6
    variable trip_level 2.3
    variable modes {
        supply {
            {fall.txt fall_mv fall}
            {rise.txt rise_mv rise}
            {fall_fast.txt fall_fast_mv fall}
        }
        brownout {
            {brownout_fall.txt trip_error_mv trip}
            {brownout_rise.txt false_us false_trips}
        }
        vddmin {
            {vddmin.txt vdd_min_v vdd_min}
        }
        ramps {
            {ramp_1u.txt {} peak}
            {ramp_10u.txt {} peak}
            {ramp_1m.txt {} peak}
        }
    }
}


# Read one supply run into time, VDD, VREF, IDD and the D2 to PG offset
proc events::load {path} {
    variable columns
    set data [settle::read_columns $path $columns]
    return [dict create \
        time [dict get $data time] \
        vdd [dict get $data v(vdd)] \
        vref [dict get $data v(vref)] \
        idd [lmap value [dict get $data i(vdd)] {expr {-$value}}] \
        offset [lmap pg [dict get $data v(xdut.pg)] d2 [dict get $data v(xdut.d2)] {
            expr {$d2 - $pg}
        }]]
}

# Mean, minimum and maximum of a waveform between two times
proc events::stats {time values from to} {
    set times [list $from]
    set samples [list [settle::value_at $time $values $from]]
    foreach t $time value $values {
        if {$t > $from && $t < $to} {
            lappend times $t
            lappend samples $value
        }
    }
    lappend times $to
    lappend samples [settle::value_at $time $values $to]
    return [settle::window_stats $times $samples $from]
}

# Check that the part is settled and live between two times
#
# Returns the mean VREF, or raises an error that names every failed guard.
# VREF is held to the window of code 16 unless a window {low high} is given.
proc events::settled {wave from to where {window {}}} {
    if {[llength $window] == 0} {
        set window [list $settle::vref_min $settle::vref_max]
    }
    lassign $window vref_low vref_high
    set time [dict get $wave time]
    lassign [stats $time [dict get $wave vref] $from $to] vref low high
    lassign [stats $time [dict get $wave idd] $from $to] idd
    lassign [stats $time [dict get $wave offset] $from $to] - offset_low offset_high
    set offset [expr {max(abs($offset_low), abs($offset_high))}]

    # collect every failure
    set reasons {}
    lassign [guard::current_window] idd_low idd_high
    if {$idd < $idd_low || $idd > $idd_high} {
        lappend reasons [format "IDD %.3f uA, outside %.2f to %.2f uA" \
            [expr {$idd * 1e6}] [expr {$idd_low * 1e6}] [expr {$idd_high * 1e6}]]
    }
    if {$vref < $vref_low || $vref > $vref_high} {
        lappend reasons [format "VREF %.4f V, outside %g to %g V" $vref $vref_low $vref_high]
    }
    if {$high - $low > $settle::flatness} {
        lappend reasons [format "VREF moves %.2f mV, more than %.0f mV" \
            [expr {($high - $low) * 1e3}] [expr {$settle::flatness * 1e3}]]
    }
    if {$offset > $guard::balance} {
        lappend reasons [format "D2 is up to %.1f mV from PG, more than %.0f mV" \
            [expr {$offset * 1e3}] [expr {$guard::balance * 1e3}]]
    }
    if {[llength $reasons] > 0} {
        error [format "guard failed %s (%.1f to %.1f us): %s" $where \
            [expr {$from * 1e6}] [expr {$to * 1e6}] [join $reasons {; }]]
    }
    return $vref
}

# Find the last change of VDD
#
# The change ends at the first sample after which VDD stays within 5 mV of
# its final level. With held set, the change starts at the last sample that
# ends 50 us of VDD within 5 mV of its own value, and the level it starts
# from is VDD at the beginning of those 50 us.
proc events::find_event {wave held} {
    variable step
    set time [dict get $wave time]
    set vdd [dict get $wave vdd]
    set final [lindex $vdd end]

    # find the last sample away from the final level
    set last [expr {[llength $vdd] - 1}]
    while {$last >= 0 && abs([lindex $vdd $last] - $final) <= $step} {
        incr last -1
    }
    if {$last < 0} {
        error [format "VDD never leaves %.3f V by more than %.0f mV" $final [expr {$step * 1e3}]]
    }
    set end [expr {$last + 1}]

    # walk back to the end of the hold before the change
    set start 0
    set from [lindex $vdd 0]
    if {$held} {
        set start -1
        for {set index $last} {$index >= 0} {incr index -1} {
            if {[holds $time $vdd $index]} {
                set start $index
                break
            }
        }
        if {$start < 0} {
            error [format "VDD does not hold a level for %.0f us before the change that ends at %.1f us" \
                [expr {$settle::window * 1e6}] [expr {[lindex $time $end] * 1e6}]]
        }
        set from [settle::value_at $time $vdd [expr {[lindex $time $start] - $settle::window}]]
    }

    return [dict create start $start end $end \
        start_time [lindex $time $start] end_time [lindex $time $end] \
        from $from to $final]
}

# Whether VDD stays within 5 mV of its value at a sample over the 50 us before it
proc events::holds {time vdd index} {
    variable step
    set t [lindex $time $index]
    set level [lindex $vdd $index]
    set from [expr {$t - $settle::window * (1 + 1e-9)}]
    if {[lindex $time 0] > $from} {
        return 0
    }
    for {set earlier $index} {$earlier >= 0 && [lindex $time $earlier] >= $from} {incr earlier -1} {
        if {abs([lindex $vdd $earlier] - $level) > $step} {
            return 0
        }
    }
    return 1
}

# Check the direction of the change
proc events::direction {event sense} {
    set from [dict get $event from]
    set to [dict get $event to]
    if {$sense eq "fall" && $to >= $from} {
        error [format "VDD does not fall, it goes from %.3f to %.3f V" $from $to]
    }
    if {$sense eq "rise" && $to <= $from} {
        error [format "VDD does not rise, it goes from %.3f to %.3f V" $from $to]
    }
    return
}

# Check the run lasts long enough after the change
proc events::check_hold {wave event} {
    variable hold
    set end [lindex [dict get $wave time] end]
    set after [expr {$end - [dict get $event end_time]}]
    if {$after < $hold * (1 - 1e-9)} {
        error [format "the run ends %.1f us after the change, short of %.0f us" \
            [expr {$after * 1e6}] [expr {$hold * 1e6}]]
    }
    return
}

# Settled VREF over the window before the change
proc events::before {wave event} {
    set start [dict get $event start_time]
    return [settled $wave [expr {$start - $settle::window}] $start "before the change"]
}

# Settled VREF over the last window of the run
proc events::after {wave} {
    set end [lindex [dict get $wave time] end]
    return [settled $wave [expr {$end - $settle::window}] $end "at the end"]
}

# Lowest and highest VREF from the start of the change to the end
proc events::extremes {wave event} {
    set vref [lrange [dict get $wave vref] [dict get $event start] end]
    return [list [tcl::mathfunc::min {*}$vref] [tcl::mathfunc::max {*}$vref]]
}

# Largest drop of VREF below the lower settled value, in mV
proc events::fall {wave} {
    set event [find_event $wave 1]
    direction $event fall
    check_hold $wave $event
    set before [before $wave $event]
    set after [after $wave]

    lassign [extremes $wave $event] low
    set floor [expr {min($before, $after)}]
    set drop [expr {max(0.0, $floor - $low)}]
    return [dict merge $event [dict create before $before after $after figure [expr {$drop * 1e3}]]]
}

# Largest excursion of VREF outside the two settled values, in mV
proc events::rise {wave} {
    set event [find_event $wave 1]
    direction $event rise
    check_hold $wave $event
    set before [before $wave $event]
    set after [after $wave]

    lassign [extremes $wave $event] low high
    set excursion [expr {max(0.0, min($before, $after) - $low, $high - max($before, $after))}]
    return [dict merge $event [dict create before $before after $after figure [expr {$excursion * 1e3}]]]
}

# Margin of an ideal comparator set to trip at 2.3 V on the settled VREF
#
# The comparator reads a brown-out wherever the margin is negative.
proc events::margins {wave reference} {
    variable trip_level
    set divider [expr {$trip_level / $reference}]
    return [lmap vdd [dict get $wave vdd] vref [dict get $wave vref] {
        expr {$vdd / $divider - $vref}
    }]
}

# Distance of the comparator's trip from 2.3 V on a falling supply, in mV
#
# VDD ends below the operating range, so only the window before the
# change is guarded and the run need not hold after it.
proc events::trip {wave} {
    variable trip_level
    set event [find_event $wave 1]
    direction $event fall
    set before [before $wave $event]
    set time [dict get $wave time]
    set margins [margins $wave $before]

    # refuse a comparator that reads a brown-out before the change
    set start [dict get $event start]
    set window_start [expr {[lindex $time $start] - $settle::window * (1 + 1e-9)}]
    for {set index $start} {$index >= 0 && [lindex $time $index] >= $window_start} {incr index -1} {
        if {[lindex $margins $index] < 0} {
            error [format "the comparator reads a brown-out at %.2f us, before the change" \
                [expr {[lindex $time $index] * 1e6}]]
        }
    }

    # find the first trip after the start of the change
    set count [llength $margins]
    for {set index [expr {$start + 1}]} {$index < $count} {incr index} {
        if {[lindex $margins $index] < 0} {
            break
        }
    }
    if {$index == $count} {
        error [format "the comparator never trips, VDD ends at %.3f V" [dict get $event to]]
    }

    # interpolate the crossing
    set m0 [lindex $margins $index-1]
    set m1 [lindex $margins $index]
    set t0 [lindex $time $index-1]
    set t1 [lindex $time $index]
    set crossing [expr {$t0 + $m0 / ($m0 - $m1) * ($t1 - $t0)}]
    set vdd [settle::value_at $time [dict get $wave vdd] $crossing]
    return [dict merge $event [dict create before $before trip_time $crossing trip_vdd $vdd \
        figure [expr {abs($vdd - $trip_level) * 1e3}]]]
}

# Time the comparator reads a brown-out on a rising supply, in us
proc events::false_trips {wave} {
    set event [find_event $wave 1]
    direction $event rise
    check_hold $wave $event
    set before [before $wave $event]
    set after [after $wave]
    set time [dict get $wave time]
    set margins [margins $wave $before]

    # add up the time below zero, segment by segment
    set from [expr {[dict get $event start_time] - $settle::window}]
    set t0 $from
    set m0 [settle::value_at $time $margins $from]
    set below 0.0
    foreach t1 $time m1 $margins {
        if {$t1 <= $from} {
            continue
        }
        if {$m0 < 0 && $m1 < 0} {
            set below [expr {$below + $t1 - $t0}]
        } elseif {$m0 < 0} {
            set below [expr {$below + $m0 / ($m0 - $m1) * ($t1 - $t0)}]
        } elseif {$m1 < 0} {
            set below [expr {$below + $m1 / ($m1 - $m0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set m0 $m1
    }
    return [dict merge $event [dict create before $before after $after figure [expr {$below * 1e6}]]]
}

# Lowest VDD from which VREF stays within 1% of its final value, in V
#
# The slow ramp from 0 V is the change itself, so there is no window
# before it.
proc events::vdd_min {wave} {
    set event [find_event $wave 0]
    direction $event rise
    check_hold $wave $event
    set after [after $wave]
    set time [dict get $wave time]
    set vref [dict get $wave vref]

    # find the last sample outside the band
    set upper [expr {$after * (1 + $settle::band)}]
    set lower [expr {$after * (1 - $settle::band)}]
    set last [expr {[llength $vref] - 1}]
    while {$last >= 0 && [lindex $vref $last] >= $lower && [lindex $vref $last] <= $upper} {
        incr last -1
    }
    if {$last == [llength $vref] - 1} {
        error "VREF ends outside the band"
    }

    # interpolate the crossing of the band edge
    if {$last < 0} {
        set crossing [lindex $time 0]
    } else {
        set v0 [lindex $vref $last]
        set v1 [lindex $vref $last+1]
        set t0 [lindex $time $last]
        set t1 [lindex $time $last+1]
        set edge [expr {$v0 > $upper ? $upper : $lower}]
        set crossing [expr {$t0 + ($edge - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
    }
    set vdd [settle::value_at $time [dict get $wave vdd] $crossing]
    return [dict merge $event [dict create after $after crossing $crossing figure $vdd]]
}

# Highest VREF of a power-up ramp, in V
proc events::peak {wave} {
    set event [find_event $wave 0]
    direction $event rise
    check_hold $wave $event
    set after [after $wave]

    set peak [lindex [dict get $wave vref] 0]
    set peak_time [lindex [dict get $wave time] 0]
    foreach t [dict get $wave time] value [dict get $wave vref] {
        if {$value > $peak} {
            set peak $value
            set peak_time $t
        }
    }
    return [dict merge $event [dict create after $after peak_time $peak_time figure $peak]]
}

# Progress lines for one measured run
proc events::report {result} {
    puts [format "  change %.2f to %.2f us, VDD %.3f to %.3f V" \
        [expr {[dict get $result start_time] * 1e6}] [expr {[dict get $result end_time] * 1e6}] \
        [dict get $result from] [dict get $result to]]
    foreach key {before after} {
        if {[dict exists $result $key]} {
            puts [format "  settled VREF %s: %.5f V" $key [dict get $result $key]]
        }
    }
    if {[dict exists $result trip_time]} {
        puts [format "  trips at %.3f us, VDD %.4f V" \
            [expr {[dict get $result trip_time] * 1e6}] [dict get $result trip_vdd]]
    }
    if {[dict exists $result peak_time]} {
        puts [format "  peak VREF %.4f V at %.2f us" \
            [dict get $result figure] [expr {[dict get $result peak_time] * 1e6}]]
    }
    return
}

# Files of a mode, from the arguments or the run folder
proc events::inputs {mode files} {
    variable modes
    set names [lmap entry [dict get $modes $mode] {lindex $entry 0}]
    if {[llength $files] == 0} {
        return [lmap name $names {run_input {} $name}]
    }
    if {[llength $files] != [llength $names]} {
        error "$mode takes [llength $names] files ([join $names {, }]), got [llength $files]"
    }
    return $files
}

proc events::main {arguments} {
    variable modes
    set mode [lindex $arguments 0]
    if {![dict exists $modes $mode]} {
        puts stderr "events failed: give a mode, one of [join [dict keys $modes] {, }]"
        return 1
    }
    if {[catch {inputs $mode [lrange $arguments 1 end]} paths]} {
        puts stderr "events failed: $paths"
        return 1
    }

    # Measure every file even after a failure, so that one run shows every fault
    set status 0
    set peaks {}
    foreach entry [dict get $modes $mode] path $paths {
        lassign $entry - figure measure
        puts "reading $path"
        if {[catch {$measure [load $path]} result]} {
            puts stderr "events failed: $path: $result"
            set status 1
            continue
        }
        report $result
        if {$figure eq ""} {
            lappend peaks [dict get $result figure]
        } else {
            puts [format "%s = %.4f" $figure [dict get $result figure]]
        }
    }

    # combine the ramps
    if {$mode eq "ramps" && $status == 0} {
        puts [format "peak_v = %.4f" [tcl::mathfunc::max {*}$peaks]]
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [events::main $::argv]
}
