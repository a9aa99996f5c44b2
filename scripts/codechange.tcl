# Trim code change measure

source [file join [file dirname [file normalize [info script]]] events.tcl]

namespace eval codechange {
    variable pins {v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)}
    variable codes {16 31 0 16}
    variable level 0.1
    variable rest 0.01
    variable transition 1e-6
}

# Read one run into the supply event waveforms and the five trim pins
proc codechange::load {path} {
    variable pins
    set wave [events::load $path]
    set data [settle::read_columns $path [list time {*}$pins]]
    dict set wave pins [lmap pin $pins {dict get $data $pin}]
    return $wave
}

# Trim code at every sample, each pin read against half of VDD
proc codechange::sample_codes {wave} {
    set pins [dict get $wave pins]
    set codes {}
    set index 0
    foreach vdd [dict get $wave vdd] {
        set code 0
        set bit 0
        foreach pin $pins {
            if {[lindex $pin $index] > 0.5 * $vdd} {
                incr code [expr {1 << $bit}]
            }
            incr bit
        }
        lappend codes $code
        incr index
    }
    return $codes
}

# Codes held after the supply ramp, each as {code first last} sample indices
#
# The codes are read once VDD is within 10% of its final level, because
# the register's outputs follow the ramp. A code held for less than 1 us
# is a register output on its way, so it belongs to the change around it.
proc codechange::holds {wave} {
    variable level
    variable transition
    set time [dict get $wave time]
    set vdd [dict get $wave vdd]
    set codes [sample_codes $wave]

    # skip the supply ramp
    set floor [expr {(1 - $level) * [lindex $vdd end]}]
    set start 0
    while {$start < [llength $vdd] - 1 && [lindex $vdd $start] < $floor} {
        incr start
    }

    # split the samples into runs of one code
    set runs {}
    set first $start
    for {set index [expr {$start + 1}]} {$index <= [llength $codes]} {incr index} {
        if {$index == [llength $codes] || [lindex $codes $index] != [lindex $codes $first]} {
            lappend runs [list [lindex $codes $first] $first [expr {$index - 1}]]
            set first $index
        }
    }

    # keep the runs that last
    set holds {}
    foreach run $runs {
        lassign $run code first last
        set span [expr {[lindex $time $last] - [lindex $time $first]}]
        if {$span >= $transition || $last == [llength $codes] - 1} {
            lappend holds $run
        }
    }
    return $holds
}

# Time of the change after a sample, where the first pin crosses half of VDD
proc codechange::change_time {wave index} {
    set time [dict get $wave time]
    set vdd [dict get $wave vdd]
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set crossings {}
    foreach pin [dict get $wave pins] {
        set m0 [expr {[lindex $pin $index] - 0.5 * [lindex $vdd $index]}]
        set m1 [expr {[lindex $pin $index+1] - 0.5 * [lindex $vdd $index+1]}]
        if {($m0 > 0) != ($m1 > 0)} {
            lappend crossings [expr {$t0 + $m0 / ($m0 - $m1) * ($t1 - $t0)}]
        }
    }
    return [tcl::mathfunc::min {*}$crossings]
}

# Time of the last sample before a change at which no pin has moved yet
#
# Each pin is taken as resting at its value 1 us before the change and
# as moving once it is 1% of VDD away from it, because VREF already
# follows the switch gates while a pin is a few percent off its rail.
proc codechange::edge_start {wave index crossing} {
    variable rest
    variable transition
    set time [dict get $wave time]
    set vdd [dict get $wave vdd]
    set pins [dict get $wave pins]
    set levels [lmap pin $pins {settle::value_at $time $pin [expr {$crossing - $transition}]}]
    for {} {$index > 0} {incr index -1} {
        set limit [expr {$rest * [lindex $vdd $index]}]
        set moving 0
        foreach pin $pins resting $levels {
            if {abs([lindex $pin $index] - $resting) > $limit} {
                set moving 1
            }
        }
        if {!$moving} {
            break
        }
    }
    return [lindex $time $index]
}

# Check every pin sits at its rail over a window
proc codechange::check_levels {wave code from to} {
    variable level
    set time [dict get $wave time]
    lassign [events::stats $time [dict get $wave vdd] $from $to] vdd
    set reasons {}
    set bit 0
    foreach pin [dict get $wave pins] {
        lassign [events::stats $time $pin $from $to] - low high
        if {$code & (1 << $bit)} {
            if {$low < (1 - $level) * $vdd} {
                lappend reasons [format "TRIM%d falls to %.3f V while high" $bit $low]
            }
        } elseif {$high > $level * $vdd} {
            lappend reasons [format "TRIM%d rises to %.3f V while low" $bit $high]
        }
        incr bit
    }
    if {[llength $reasons] > 0} {
        error [format "trim pins off their rails at code %d (%.1f to %.1f us, VDD %.3f V): %s" \
            $code [expr {$from * 1e6}] [expr {$to * 1e6}] $vdd [join $reasons {; }]]
    }
    return
}

# Last exit of VREF from the band around its new value, from the change on
#
# Returns the time of the last exit, or the change time if VREF never
# leaves the band.
proc codechange::last_exit {time vref from to final} {
    set upper [expr {$final * (1 + $settle::band)}]
    set lower [expr {$final * (1 - $settle::band)}]
    set times [list $from]
    set values [list [settle::value_at $time $vref $from]]
    foreach t $time value $vref {
        if {$t > $from && $t <= $to} {
            lappend times $t
            lappend values $value
        }
    }

    # find the last sample outside the band
    set last [expr {[llength $values] - 1}]
    while {$last >= 0 && [lindex $values $last] >= $lower && [lindex $values $last] <= $upper} {
        incr last -1
    }
    if {$last < 0} {
        return $from
    }
    if {$last == [llength $values] - 1} {
        error [format "VREF never re-enters the band of %.4f V +-%g%% by %.2f us" \
            $final [expr {$settle::band * 100}] [expr {$to * 1e6}]]
    }

    # interpolate the crossing of the band edge
    set v0 [lindex $values $last]
    set v1 [lindex $values $last+1]
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set band_edge [expr {$v0 > $upper ? $upper : $lower}]
    return [expr {$t0 + ($band_edge - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
}

# Settling, excursion and kick of every change of the trim code
proc codechange::measure {wave} {
    variable codes
    set time [dict get $wave time]
    set vref [dict get $wave vref]
    set holds [holds $wave]

    # check the sequence of codes
    set found [lmap hold $holds {lindex $hold 0}]
    if {[llength $found] == 1} {
        error "the trim code never changes, it stays at [lindex $found 0]"
    }
    if {$found ne $codes} {
        error "the trim code goes [join $found { to }], expected [join $codes { to }]"
    }

    # bound each hold by the edges around it
    set starts [list [lindex $time [lindex $holds 0 1]]]
    set ends {}
    set edges {}
    foreach hold [lrange $holds 0 end-1] {
        set last [lindex $hold 2]
        set crossing [change_time $wave $last]
        lappend edges [edge_start $wave $last $crossing]
        lappend ends [lindex $edges end]
        lappend starts $crossing
    }
    lappend ends [lindex $time end]

    # guard the settled window at the end of each hold
    set settled {}
    foreach hold $holds start $starts end $ends {
        set code [lindex $hold 0]
        if {$end - $start < $settle::window * (1 - 1e-9)} {
            error [format "code %d is held %.1f us from %.1f us, short of %.0f us" $code \
                [expr {($end - $start) * 1e6}] [expr {$start * 1e6}] [expr {$settle::window * 1e6}]]
        }
        set from [expr {$end - $settle::window}]
        check_levels $wave $code $from $end
        lappend settled [events::settled $wave $from $end "at code $code" [guard::window $code]]
    }

    # measure each change against the value it settles to
    set changes {}
    for {set index 1} {$index < [llength $holds]} {incr index} {
        set old_code [lindex $codes $index-1]
        set new_code [lindex $codes $index]
        set before [lindex $settled $index-1]
        set after [lindex $settled $index]
        set start [lindex $starts $index]
        set end [lindex $ends $index]

        # a higher code bypasses more of the string
        set sense [expr {$new_code > $old_code ? -1 : 1}]
        if {($after - $before) * $sense <= 0} {
            error [format "VREF does not %s as the code goes from %d to %d, it goes from %.4f to %.4f V" \
                [expr {$sense < 0 ? "fall" : "rise"}] $old_code $new_code $before $after]
        }

        lassign [events::stats $time $vref [lindex $edges $index-1] $end] - low high
        if {$sense < 0} {
            set excursion [expr {max(0.0, $after - $low)}]
            set kick [expr {max(0.0, $high - $before)}]
        } else {
            set excursion [expr {max(0.0, $high - $after)}]
            set kick [expr {max(0.0, $before - $low)}]
        }
        set settle [expr {[last_exit $time $vref $start $end $after] - $start}]
        lappend changes [dict create time $start from $old_code to $new_code \
            before $before after $after settle $settle excursion $excursion kick $kick]
    }
    return $changes
}

# Progress lines for one change
proc codechange::report {change} {
    puts [format "  change at %.3f us, code %d to %d, VREF %.5f to %.5f V" \
        [expr {[dict get $change time] * 1e6}] [dict get $change from] [dict get $change to] \
        [dict get $change before] [dict get $change after]]
    puts [format "  settles in %.3f us, excursion %.3f mV, kick against the change %.3f mV" \
        [expr {[dict get $change settle] * 1e6}] [expr {[dict get $change excursion] * 1e3}] \
        [expr {[dict get $change kick] * 1e3}]]
    return
}

proc codechange::main {arguments} {
    if {[catch {run_input $arguments codechange.txt} path]} {
        puts stderr "codechange failed: $path"
        return 1
    }

    puts "reading $path"
    if {[catch {measure [load $path]} changes]} {
        puts stderr "codechange failed: $changes"
        return 1
    }
    foreach change $changes {
        report $change
    }

    set settle [tcl::mathfunc::max {*}[lmap change $changes {dict get $change settle}]]
    set excursion [tcl::mathfunc::max {*}[lmap change $changes {dict get $change excursion}]]
    set kick [tcl::mathfunc::max {*}[lmap change $changes {dict get $change kick}]]
    puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
    puts [format "excursion_mv = %.3f" [expr {$excursion * 1e3}]]
    puts [format "kick_mv = %.3f" [expr {$kick * 1e3}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [codechange::main $::argv]
}
